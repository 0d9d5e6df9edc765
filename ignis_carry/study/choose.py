"""Extraction margin, predicted ratio to the kit, and the choice of each cell's sizing"""
from dataclasses import dataclass, field

from . import TARGET, StudyError


@dataclass
class Row:
    """One sizing point of one cell."""
    cell: str
    point: str
    fingers: int
    nmos: float
    pmos: float
    total_um: float
    columns: int
    sites: int
    area_um2: float
    pin: str = ""
    cin_ff: float = None
    qcrit: dict = field(default_factory=dict)      # corner -> schematic worst-node fC
    node: dict = field(default_factory=dict)       # corner -> "node under vector"
    checks: dict = field(default_factory=dict)     # corner -> failed bench checks, 0 when clean
    vs_kit: dict = field(default_factory=dict)     # corner -> predicted ratio to the kit
    transients: dict = field(default_factory=dict) # corner -> transients of the bench run
    seconds: dict = field(default_factory=dict)    # corner -> wall seconds of the bench run

    def least_vs_kit(self, corners):
        return min(self.vs_kit[corner] for corner in corners)


def margins(pairs, corners):
    """Least extracted over schematic worst-node charge at each corner.

    PAIRS: {cell: {corner: (schematic fC, extracted fC)}}."""
    if not pairs:
        raise StudyError("no drawn cell to take the extraction margin from")
    found = {}
    for corner in corners:
        ratios = []
        for cell, values in pairs.items():
            if corner not in values:
                raise StudyError(f"{cell}: no extraction margin at {corner}")
            schematic, extracted = values[corner]
            if not schematic or not extracted or schematic <= 0 or extracted <= 0:
                raise StudyError(f"{cell}: no critical charge for the margin at {corner}")
            ratios.append(extracted / schematic)
        found[corner] = min(ratios)
    return found


def predict(rows, margin, anchor, corners):
    """Each row's worst-node charge times the margin over the kit's extracted worst node."""
    for row in rows:
        for corner in corners:
            if corner not in anchor or anchor[corner] <= 0:
                raise StudyError(f"no kit anchor at {corner}")
            value = row.qcrit.get(corner)
            if value is None:
                raise StudyError(f"{row.cell} {row.point}: no critical charge at {corner}")
            row.vs_kit[corner] = value * margin[corner] / anchor[corner]


def choose(rows, corners, target=TARGET):
    """The least-area point that meets TARGET at every corner, fewest sites first and then
    least device width; None when no point meets it."""
    if not rows:
        raise StudyError("no sizing points to choose from")
    passing = []
    for row in rows:
        if any(corner not in row.vs_kit for corner in corners):
            raise StudyError(f"{row.cell} {row.point}: no predicted ratio at every corner")
        if any(row.checks.get(corner, 1) for corner in corners):
            continue
        if row.least_vs_kit(corners) >= target:
            passing.append(row)
    if not passing:
        return None
    return min(passing, key=lambda row: (row.sites, row.total_um, row.point))
