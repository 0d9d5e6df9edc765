"""Sizing points of a schematic: finger width, finger count and estimated width"""
import math
from dataclasses import dataclass

from .. import cells, kit
from . import COLUMN_PITCH_UM, EDGE_UM, StudyError

# Layout grid of a finger width, um
GRID_UM = 0.005


@dataclass(frozen=True)
class Point:
    name: str
    fingers: int      # fingers of each device, counted as the schematic counts them
    nmos: float       # finger widths, um
    pmos: float


def row_diffusion(kit_name=kit.KIT):
    """Heights of the NMOS and PMOS diffusions of the kit's reference cell, in um."""
    paths = kit.kit_paths(kit_name)
    layout = kit.read_gds(paths.gds)
    cell = layout.cell(kit.REFERENCE_CELL)
    if cell is None:
        raise StudyError(f"no {kit.REFERENCE_CELL} in {paths.gds}")
    shapes = kit.CellShapes(layout, cell, kit.layer_numbers(kit_name))
    row = kit.row_geometry(kit_name)
    rails = [value * (1 / layout.dbu) for value in row["rail_centres"]]
    inner = [box for box in shapes.boxes("Activ")
             if not any(box.bottom <= rail <= box.top for rail in rails)]
    if len(inner) != 2:
        raise StudyError(f"{kit.REFERENCE_CELL}: expected two device diffusions, found {len(inner)}")
    low, high = sorted(inner, key=lambda box: box.bottom)
    return {"nmos": round(low.height() * layout.dbu, 4), "pmos": round(high.height() * layout.dbu, 4)}


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def make_point(fingers, nmos, limits):
    """A point with the PMOS finger at the row's PMOS over NMOS ratio."""
    pmos = snap(round(nmos * limits["pmos"] / limits["nmos"], 2))
    return Point(f"f{fingers}_n{nmos:.2f}", fingers, snap(nmos), pmos)


def _params(fields, path, line):
    params = {}
    for field in fields:
        if "=" not in field:
            raise StudyError(f"{path}: garbled device line {line!r}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("m", "w", "l", "ng"):
        if key not in params:
            raise StudyError(f"{path}: device line {line!r} lacks {key}")
    return params


def _number(text, path, line):
    try:
        return cells.spice_number(text)
    except cells.CellError:
        raise StudyError(f"{path}: garbled number {text!r} in {line!r}") from None


def scale_cdl(text, point, written_fingers, limits, groups=None, path="schematic"):
    """The schematic at POINT: every device gets POINT's finger width for its type and
    its finger count times POINT.fingers over WRITTEN_FINGERS. GROUPS maps device names
    to their own finger count and overrides POINT.fingers for them. m and l are kept."""
    groups = groups or {}
    for kind in ("nmos", "pmos"):
        if getattr(point, kind) > limits[kind] + 1e-9:
            raise StudyError(f"point {point.name}: {kind} finger {getattr(point, kind):g} um is wider "
                             f"than the row's {kind} diffusion of {limits[kind]:g} um")
        if getattr(point, kind) <= 0:
            raise StudyError(f"point {point.name}: {kind} finger width must be positive")
    out, seen = [], set()
    for raw in text.splitlines():
        line = raw.strip()
        if not line.upper().startswith("M"):
            out.append(raw)
            continue
        fields = line.split()
        if len(fields) < 7:
            raise StudyError(f"{path}: garbled device line {line!r}")
        model = fields[5].lower()
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos" if model == "sg13_lv_pmos" else None
        if kind is None:
            raise StudyError(f"{path}: device {fields[0]} has model {fields[5]}, not a kit LV MOS")
        params = _params(fields[6:], path, line)
        _number(params["w"], path, line)
        try:
            ng = int(params["ng"])
        except ValueError:
            raise StudyError(f"{path}: garbled ng in {line!r}") from None
        fingers = groups.get(fields[0], point.fingers)
        count = ng * fingers / written_fingers
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise StudyError(f"{path}: {fields[0]} has {ng} of {written_fingers} fingers, so {fingers} "
                             f"fingers give it {count:g}")
        count = round(count)
        width = count * getattr(point, kind)
        params["w"] = f"{width * 1000:.2f}n"
        params["ng"] = str(count)
        seen.add(fields[0])
        tail = " ".join(f"{key}={value}" for key, value in params.items())
        out.append(" ".join(fields[:6]) + " " + tail)
    unknown = set(groups) - seen
    if unknown:
        raise StudyError(f"{path}: sizing groups name unknown devices {sorted(unknown)}")
    return "\n".join(out) + "\n"


def devices(text, path="schematic"):
    """(name, kind, gate, ng, w in um) of every device line."""
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line.upper().startswith("M"):
            continue
        fields = line.split()
        if len(fields) < 7:
            raise StudyError(f"{path}: garbled device line {line!r}")
        params = _params(fields[6:], path, line)
        kind = "nmos" if "nmos" in fields[5].lower() else "pmos"
        found.append((fields[0], kind, fields[2], int(params["ng"]), _number(params["w"], path, line) * 1e6))
    if not found:
        raise StudyError(f"{path}: no device lines")
    return found


def gate_columns(found):
    """Columns of one PMOS and one NMOS finger on the same gate net."""
    counts = {}
    for _, kind, gate, ng, _ in found:
        counts.setdefault(gate, {"nmos": 0, "pmos": 0})[kind] += ng
    return sum(max(side.values()) for side in counts.values())


def estimated_sites(columns, site_width):
    if columns < 1:
        raise StudyError("a cell needs at least one gate column")
    return math.ceil((columns * COLUMN_PITCH_UM + EDGE_UM) / site_width - 1e-9)


def total_width(found):
    return round(sum(width for *_, width in found), 4)
