"""Characteriser points against a single edge from the settled state"""
import shutil
import subprocess
from pathlib import Path

import pytest

from ignis_carry import cells, kit
from ignis_carry.characterise import DONE_LINE, LOADS_PF, SLEWS_NS, decks, measure, run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# Cell, arc, output, output edge and grid point, on both input edges. A stack node of
# ig_fa_1 (between MP5 to MP7 and MP8) and of ig_xor2_1 (between MP2, MP4 and MP3)
# floats in the state before the falling input edge, so that edge's delay depends on
# where the node starts.
CASES = [
    ("ig_fa_1", "CI_A1B1", "S", "rise", (0, 0)),
    ("ig_fa_1", "CI_A1B1", "S", "fall", (0, 0)),
    ("ig_xor2_1", "B_A1", "X", "fall", (3, 0)),
    ("ig_xor2_1", "B_A1", "X", "rise", (3, 0)),
]


def single_edge(cell, arc, output, direction, point, corner, folder):
    """Delay and 10/90 transition of one input edge from the DC operating point of the
    vector before it, in a deck of its own, with every output loaded as in the table."""
    paths = kit.kit_paths()
    netlist = EXTRACTED / f"{cell['name']}.spice"
    ports = decks.subckt_ports(netlist, cell["name"])
    vdd, slew, load = corner.vdd, SLEWS_NS[point[0]] * 1e-9, LOADS_PF[point[1]] * 1e-12
    sense = dict(arc.outputs)[output]
    rising_input = (direction == "rise") == (sense == "positive")
    start, stop = (0.0, vdd) if rising_input else (vdd, 0.0)
    ramp = slew / 0.8
    nodes = ["0" if port == "VSS" else port.lower() for port in ports]
    lines = [
        f"* {cell['name']} {arc.name}, {output} {direction}, single edge at {corner.name}",
        f".lib {paths.root / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f"vsupply vdd 0 {vdd:g}",
        f"vinput {arc.pin.lower()} 0 pwl(0 {start:g} 200p {start:g} {200e-12 + ramp:.6g} {stop:g})",
        *(f"vside{name.lower()} {name.lower()} 0 {vdd * value:g}" for name, value in arc.side),
        f"xcell {' '.join(nodes)} {cell['name']}",
        *(f"cload{name.lower()} {name.lower()} 0 {load:.6g}" for name in cell["outputs"]),
        ".control",
        f"tran 0.2p {200e-12 + ramp + 1e-9:.6g}",
        f"meas tran edge_delay trig v({arc.pin.lower()}) val={vdd / 2:g} {'rise' if rising_input else 'fall'}=1 "
        f"targ v({output.lower()}) val={vdd / 2:g} {direction}=1",
        f"meas tran edge_slew trig v({output.lower()}) val={(0.1 if direction == 'rise' else 0.9) * vdd:g} "
        f"{direction}=1 targ v({output.lower()}) val={(0.9 if direction == 'rise' else 0.1) * vdd:g} {direction}=1",
        'echo "edge $&edge_delay $&edge_slew"',
        f'echo "{DONE_LINE}"',
        "quit",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "edge.cir").write_text("\n".join(lines) + "\n")
    shutil.copy(paths.spiceinit, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "edge.cir"], cwd=folder, capture_output=True, text=True,
                            env=run.ngspice_env())
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited with {result.returncode} on {folder / 'edge.cir'}"
    (delay, transition), = measure.read_log(result.stdout + result.stderr, "edge", 2)
    return delay, transition


def characterised(cell, arc, output, direction, point, corner, folder):
    """Delay and transition of the same point through the characteriser's own deck, run with
    the point before it in the grid's order, which sizes its step and window as in the table."""
    netlist = EXTRACTED / f"{cell['name']}.spice"
    i, j = point
    before = (i, j - 1) if j else (i - 1, 0)
    job = run.Job(cell, corner, netlist, folder, arc, (before, point) if i or j else (point, (0, 1)))
    run.Runner(count=1, log=print).run([job])
    figures = job.result["points"][point]["outputs"][output][direction]
    return figures["delay"], figures["slew"]


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name, arc_name, output, direction, point", CASES)
def test_point_matches_a_single_edge_from_the_settled_state(tmp_path, name, arc_name, output, direction,
                                                            point, corner_name):
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.is_file(), f"no extracted netlist {netlist}: run make extract first"
    cell = cells.load(name)
    arc, = [arc for arc in decks.arcs(cell) if arc.name == arc_name]
    corner = decks.find_corner(corner_name)
    reference = single_edge(cell, arc, output, direction, point, corner, tmp_path / "edge")
    table = characterised(cell, arc, output, direction, point, corner, tmp_path / "deck")
    print(f"{name} {arc_name} {output} {direction} at {corner_name}, point {point}: "
          f"delay {table[0] * 1e12:.1f} ps against {reference[0] * 1e12:.1f} ps, "
          f"transition {table[1] * 1e12:.1f} ps against {reference[1] * 1e12:.1f} ps")
    assert table[0] == pytest.approx(reference[0], rel=0.05, abs=2e-12)
    assert table[1] == pytest.approx(reference[1], rel=0.05, abs=2e-12)


def test_single_edge_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "EXTRACTED", tmp_path)
    cell = cells.load("ig_xor2_1")
    arc, = [arc for arc in decks.arcs(cell) if arc.name == "B_A1"]
    with pytest.raises(Exception, match="no netlist"):
        single_edge(cell, arc, "X", "rise", (3, 0), decks.find_corner("typ_1p20V_25C"), tmp_path / "edge")
