"""ngspice decks for characterisation"""
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from . import DONE_LINE, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, STEP_MAX_S, STEP_SHARE, CharacteriseError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ignis.limits.toml"
GROUND_NAMES = ("VSS", "VGND", "GND")

# Transient windows
EDGE_START_S = 100e-12
WINDOW_MARGIN_S = 100e-12
BOOTSTRAP_REACH_S = 200e-12
INTRINSIC_LOAD_F = 5e-15

# Neighbour's slew scaled by load, as if the cell drove this much more
SLEW_LOAD_F = 15e-15

# Largest factor that a load ratio scales a neighbour's slew or settling by. Adjacent loads of
# the grid differ by at most 4.7 times in settling, but a screen that jumps from 1 fF to 300 fF
# would scale by 51 and run a 100 ns window, so a short guess is left to the reruns instead.
LOAD_SCALE_MAX = 5.0

# Reruns of a point: settled means within this share of the supply from the rail
SETTLED = 0.02
RUNS_MAX = 4


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Arc:
    """One input edge pair under one side state, and the outputs it moves."""
    pin: str
    side: tuple      # ((pin, value), ...) in the cell's input order
    outputs: tuple   # ((output, "positive" or "negative"), ...)

    @property
    def name(self):
        state = "".join(f"{pin}{value}" for pin, value in self.side)
        return f"{self.pin}_{state}" if state else self.pin


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no limits file {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise CharacteriseError(f"{path}: corner {entry.get('name', '?')} lacks {missing}") from None
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


def find_corner(name, path=LIMITS):
    for corner in load_corners(path):
        if corner.name == name:
            return corner
    raise CharacteriseError(f"corner {name} is not in {path}")


def _kit_paths():
    try:
        return kit.kit_paths()
    except kit.KitError as error:
        raise CharacteriseError(str(error)) from None


def models(corner):
    library = _kit_paths().root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise CharacteriseError(f"no corner library {library}")
    return library, f"mos_{corner.process}"


def spiceinit():
    path = _kit_paths().spiceinit
    if not path.is_file():
        raise CharacteriseError(f"no kit .spiceinit at {path}")
    return path


# Arcs and conditions

def arcs(cell):
    """Arcs of a combinational cell from its truth table."""
    inputs = cell["inputs"]
    table = {tuple(values[pin] for pin in inputs): outputs for values, outputs in cells.truth_table(cell)}
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for index in range(2 ** len(others)):
            side = tuple((name, (index >> (len(others) - 1 - bit)) & 1) for bit, name in enumerate(others))
            state = dict(side)
            low = table[tuple(0 if name == pin else state[name] for name in inputs)]
            high = table[tuple(1 if name == pin else state[name] for name in inputs)]
            moved = tuple((output, "positive" if high[output] else "negative")
                          for output in cell["outputs"] if low[output] != high[output])
            if moved:
                found.append(Arc(pin, side, moved))
    if not found:
        raise CharacteriseError(f"{cell['name']}: no input moves any output")
    return found


def when(side):
    """Liberty condition of a side state, as the kit writes it."""
    terms = [name if value else f"!{name}" for name, value in side]
    if not terms:
        return None
    if len(terms) == 1:
        return terms[0]
    return "(" + " * ".join(terms) + ")"


def sdf_cond(side):
    """SDF and specify condition of a side state, as the kit writes it."""
    terms = [f"{name} == 1'b{value}" for name, value in side]
    if not terms:
        return None
    return "(" + " && ".join(terms) + ")"


def state_when(inputs, values):
    """Liberty condition of a whole input state, for leakage."""
    return "&".join(name if values[name] else f"!{name}" for name in inputs)


# Netlists

def subckt_ports(path, name):
    """Port order of a subcircuit in a SPICE or CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise CharacteriseError(f"{path}: no .subckt {name}")


def supply_levels(cell, corner):
    supplies = cell.get("supplies")
    if not supplies:
        raise CharacteriseError(f"{cell['name']}: no supplies listed")
    levels = {name: 0.0 if name.upper() in GROUND_NAMES else corner.vdd for name in supplies}
    if 0.0 not in levels.values() or corner.vdd not in levels.values():
        raise CharacteriseError(f"{cell['name']}: supplies {supplies} need one power and one ground")
    return levels


def _node(name):
    return name.lower()


def _header(title, corner, netlist):
    library, section = models(corner)
    return [
        f"* {title}",
        "* models, cell netlist and temperature",
        f".lib {library} {section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
    ]


def _instance(cell, ports, corner):
    known = set(cell["inputs"]) | set(cell["outputs"]) | set(cell["supplies"])
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharacteriseError(f"{cell['name']}: netlist ports {unknown} are not in the cell description")
    missing = known - set(ports)
    if missing:
        raise CharacteriseError(f"{cell['name']}: netlist lacks ports {sorted(missing)}")
    levels = supply_levels(cell, corner)
    nodes = ["0" if levels.get(port) == 0.0 else _node(port) for port in ports]
    return f"xdut {' '.join(nodes)} {cell['name']}"


def _supplies(cell, corner):
    # Ground ports go straight to node 0: a 0 V source there let the
    # trapezoidal rule ring on its branch current and stop a run with
    # "timestep too small" at the end of an input ramp.
    levels = supply_levels(cell, corner)
    return [f"v_{_node(name)} {_node(name)} 0 {level:g}" for name, level in levels.items() if level > 0]


def power_columns(cell, corner):
    """Supply current columns whose source delivers power, with their level."""
    levels = supply_levels(cell, corner)
    return [(f"i(v_{_node(name)})", level) for name, level in levels.items() if level > 0]


def wave_columns(cell, corner, arc):
    names = [f"v({_node(arc.pin)})"]
    names += [f"v({_node(output)})" for output, _ in arc.outputs]
    names += [column for column, _ in power_columns(cell, corner)]
    names.append(f"i(vin_{_node(arc.pin)})")
    return names


# Input edges in deck order: 1 rises from the operating point with the input low,
# 2 falls from the one with the input high
EDGES = ((1, "rise"), (2, "fall"))


def _output_rises(sense, edge):
    return (sense == "positive") == (edge == 1)


def _settling(arc, vdd, edge):
    """Control lines that set m_settled to 0 unless every moved output ends the edge's window near its rail."""
    lines = []
    for index, (output, sense) in enumerate(arc.outputs):
        node = _node(output)
        name = f"m_v{index}e{edge}"
        lines.append(f"meas tran {name} find v({node}) at=$&m_end")
        if _output_rises(sense, edge):
            lines += [f"if {name} < {(1 - SETTLED) * vdd:g}", "let m_settled = 0", "end"]
        else:
            lines += [f"if {name} > {SETTLED * vdd:g}", "let m_settled = 0", "end"]
    return lines


def _measurements(arc, vdd, edge):
    """Control lines that measure each moved output's slew and settling time on one edge, and keep
    the smallest slew in m_slewnow and the longest settling in m_reachnow."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = []
    for index, (output, sense) in enumerate(arc.outputs):
        node = _node(output)
        slew, reach = f"m_s{index}e{edge}", f"m_q{index}e{edge}"
        if _output_rises(sense, edge):
            lines.append(f"meas tran {slew} trig v({node}) val={low:g} rise=1 targ v({node}) val={high:g} rise=1")
            lines.append(f"meas tran {reach} when v({node})={high:g} rise=1")
        else:
            lines.append(f"meas tran {slew} trig v({node}) val={high:g} fall=1 targ v({node}) val={low:g} fall=1")
            lines.append(f"meas tran {reach} when v({node})={low:g} fall=1")
        lines.append(f"let {reach} = {reach} - (m_td + m_r / 2)")
        lines += [f"if {slew} < m_slewnow", f"let m_slewnow = {slew}", "end"]
        lines += [f"if {reach} > m_reachnow", f"let m_reachnow = {reach}", "end"]
    return lines


def _edge(cell, corner, arc, edge, direction, profile):
    """Control lines of one input edge: its own transient from the DC operating point of the
    vector before it, the settling check, and the measurements and waveform once it counts."""
    vdd = corner.vdd
    pin = _node(arc.pin)
    before, after = (0, vdd) if direction == "rise" else (vdd, 0)
    level = "low" if direction == "rise" else "high"
    lines = [
        f"* {'rising' if direction == 'rise' else 'falling'} input edge from the operating point with the input {level}",
        f"alter @vin_{pin}[pulse] = [ {before:g} {after:g} $&m_td $&m_r $&m_r $&m_pw $&m_per ]",
        "tran $&m_step $&m_tstop 0 $&m_step",
        "let m_trans = m_trans + 1",
    ]
    if profile:
        lines += ["rusage accept rejected", f'echo "profile $&m_i $&m_j $&m_runs {edge} $&m_step $&m_w $&m_tstop"']
    lines += _settling(arc, vdd, edge)
    lines += [
        "* run the point again with a longer window when an output has not settled",
        "if m_settled = 0",
        f"if m_runs < {RUNS_MAX - 1}",
        "let m_again = 1",
        "end",
        "end",
        "if m_again = 0",
        *_measurements(arc, vdd, edge),
        "wrdata wave_{$m_si}_{$m_sj}_" + direction + ".txt " + " ".join(wave_columns(cell, corner, arc)),
        "end",
        "destroy all",
    ]
    return lines


def grid_points(slews=SLEWS_NS, loads=LOADS_PF):
    """Every point of the grid, row by row."""
    return [(i, j) for i in range(len(slews)) for j in range(len(loads))]


def _distance(first, second):
    return abs(math.log(first / second))


def neighbour(points, index, slews=SLEWS_NS, loads=LOADS_PF):
    """The earlier point whose output slew and settling size this point's step and window, or None.

    A point at the same input slew is taken first, the nearest in load, and the deck
    scales its figures by the load. Else the point nearest in load, then in input
    slew, is taken as it is. On the whole grid run row by row, this is the previous
    load of the row, or the first point of the previous row.
    """
    i, j = points[index]
    earlier = list(enumerate(points[:index]))
    if not earlier:
        return None
    same = [(k, point) for k, point in earlier if point[0] == i]
    if same:
        return min(same, key=lambda item: (_distance(loads[item[1][1]], loads[j]), -item[0]))[0]
    return min(earlier, key=lambda item: (_distance(loads[item[1][1]], loads[j]),
                                          _distance(slews[item[1][0]], slews[i]), -item[0]))[0]


STATE = ("m_r", "m_c", "m_slew", "m_reach", "m_step", "m_limit", "m_w", "m_pw", "m_per", "m_tstop",
         "m_end", "m_settled", "m_slewnow", "m_reachnow", "m_runs", "m_trans", "m_again", "m_n", "m_cn")


def arc_deck(cell, arc, corner, netlist, points=None, slews=SLEWS_NS, loads=LOADS_PF, profile=False):
    """Deck that runs the given grid points of one arc (by default the whole grid, row
    by row), both input edges each, every edge in a transient of its own that starts
    from the DC operating point of the vector before it.

    Each point's time step is an eighth of the smallest output slew at an earlier
    point (neighbour), scaled by the load ratio, capped at STEP_MAX_S, and its window
    after each edge is sized from how long that point took to settle. A point runs
    both edges again with four times the window when an output has not settled, or
    with its own slew when that needs a finer step, up to RUNS_MAX runs in all. With
    PROFILE, each transient also prints ngspice's running count of accepted and
    rejected time points.
    """
    name = cell["name"]
    vdd = corner.vdd
    points = grid_points(slews, loads) if points is None else list(points)
    if not points or len(set(points)) != len(points):
        raise CharacteriseError(f"{name} arc {arc.name}: the deck needs distinct grid points, not {points}")
    for i, j in points:
        if not (0 <= i < len(slews) and 0 <= j < len(loads)):
            raise CharacteriseError(f"{name} arc {arc.name}: point {i},{j} lies off the grid")
    sources = [neighbour(points, k, slews, loads) for k in range(len(points))]
    ports = subckt_ports(netlist, name)
    lines = _header(f"{name} arc {arc.name}, corner {corner.name}", corner, netlist)
    lines += ["* supplies"] + _supplies(cell, corner)
    pin = _node(arc.pin)
    lines += ["* input ramp", f"vin_{pin} {pin} 0 pulse(0 {vdd:g} {EDGE_START_S:g} 10p 10p 1n 100n)"]
    if arc.side:
        lines.append("* side inputs")
    for side, value in arc.side:
        lines.append(f"vside_{_node(side)} {_node(side)} 0 {vdd * value:g}")
    lines += ["* device under test", _instance(cell, ports, corner)]
    lines.append("* loads")
    for output in cell["outputs"]:
        lines.append(f"cload_{_node(output)} {_node(output)} 0 {loads[0]}p")

    # Solve with KLU, which gave the drawn cells' tables within 1% or 0.5 ps of the
    # default solver in 0.74 to 0.94 of its processor time
    lines += ["* solver", ".option klu"]

    # Keep the loop's state in the constant plot, which outlives each run's plot
    def values(numbers):
        return " ".join(f"{value:.6g}" for value in numbers)

    lines += ["", "* measurements", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [
        f"compose m_slews values {values(value * 1e-9 for value in slews)}",
        f"compose m_loads values {values(value * 1e-12 for value in loads)}",
        f"compose m_pi values {values(i for i, _ in points)}",
        f"compose m_pj values {values(j for _, j in points)}",
        f"compose m_from values {values(-1 if k is None else k for k in sources)}",
        f"compose m_doneslew values {values([0] * len(points))}",
        f"compose m_donereach values {values([0] * len(points))}",
        f"let m_td = {EDGE_START_S:g}",
    ]
    lines += [f"let {vector} = 0" for vector in STATE]
    lines += [
        "let m_k = 0",
        f"while m_k < {len(points)}",
        "let m_i = m_pi[m_k]",
        "let m_j = m_pj[m_k]",
        f"let m_r = m_slews[m_i] / {SLEW_HIGH - SLEW_LOW:g}",
        "let m_c = m_loads[m_j]",
        "* take the expected slew and settling time from an earlier point",
        "let m_n = m_from[m_k]",
        "if m_n >= 0",
        "let m_cn = m_loads[m_pj[m_n]]",
        f"let m_slew = m_doneslew[m_n] * min({LOAD_SCALE_MAX:g}, (m_c + {SLEW_LOAD_F:g}) / (m_cn + {SLEW_LOAD_F:g}))",
        f"let m_reach = m_donereach[m_n] * min({LOAD_SCALE_MAX:g}, "
        f"(m_c + {INTRINSIC_LOAD_F:g}) / (m_cn + {INTRINSIC_LOAD_F:g}))",
        "else",
        f"let m_slew = {slews[0] * 1e-9:g}",
        f"let m_reach = {BOOTSTRAP_REACH_S:g}",
        "end",
    ]
    lines += [f"alter cload_{_node(output)} $&m_c" for output in cell["outputs"]]
    lines += [
        'set m_si = "$&m_i"',
        'set m_sj = "$&m_j"',
        "let m_runs = 0",
        "let m_trans = 0",
        "let m_again = 1",
        "while m_again > 0",
        f"let m_step = m_slew / {STEP_SHARE}",
        f"if m_step > {STEP_MAX_S:g}",
        f"let m_step = {STEP_MAX_S:g}",
        "end",
        f"let m_w = m_r + 2 * m_reach + {WINDOW_MARGIN_S:g}",
        "let m_pw = m_w - m_r",
        "let m_per = 4 * m_w",
        "let m_tstop = m_td + m_w",
        "let m_end = m_tstop - m_step / 2",
        "let m_again = 0",
        "let m_settled = 1",
        "let m_slewnow = 1",
        "let m_reachnow = 0",
    ]
    (first, rising), (second, falling) = EDGES
    lines += _edge(cell, corner, arc, first, rising, profile)
    lines += ["if m_again = 0"] + _edge(cell, corner, arc, second, falling, profile) + ["end"]
    lines += [
        "let m_runs = m_runs + 1",
        "if m_again > 0",
        "let m_reach = 4 * m_reach",
        "else",
        f"let m_limit = m_slewnow / {STEP_SHARE}",
        f"if m_limit > {STEP_MAX_S:g}",
        f"let m_limit = {STEP_MAX_S:g}",
        "end",
        "* run the point again when its own slew needs a finer step",
        "if m_step > 1.05 * m_limit",
        f"if m_runs < {RUNS_MAX}",
        "let m_slew = m_slewnow",
        "let m_again = 1",
        "end",
        "end",
        "end",
        "end",
        "if m_reachnow < 10e-12",
        "let m_reachnow = 10e-12",
        "end",
        "let m_doneslew[m_k] = m_slewnow",
        "let m_donereach[m_k] = m_reachnow",
        'echo "point $&m_i $&m_j $&m_step $&m_td $&m_w $&m_tstop $&m_runs $&m_trans"',
        "let m_k = m_k + 1",
        "end",
        f'echo "{DONE_LINE}"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def input_states(cell):
    inputs = cell["inputs"]
    return [{pin: (index >> (len(inputs) - 1 - bit)) & 1 for bit, pin in enumerate(inputs)}
            for index in range(2 ** len(inputs))]


def leakage_deck(cell, corner, netlist):
    """Deck that prints, in every input state, the power from the supplies and from the inputs."""
    name = cell["name"]
    ports = subckt_ports(netlist, name)
    lines = _header(f"{name} leakage, corner {corner.name}", corner, netlist)
    lines += ["* supplies"] + _supplies(cell, corner)
    lines.append("* inputs, set by each state below")
    for pin in cell["inputs"]:
        lines.append(f"vin_{_node(pin)} {_node(pin)} 0 0")
    lines += ["* device under test", _instance(cell, ports, corner)]
    lines += ["", "* measurements", ".control"]
    supplies = " + ".join(f"{level:g} * -{column}" for column, level in power_columns(cell, corner))
    # An input held high feeds gate leakage into the cell, which counts as the cell's leakage
    inputs = " + ".join(f"v({_node(pin)}) * -i(vin_{_node(pin)})" for pin in cell["inputs"])
    for index, state in enumerate(input_states(cell)):
        for pin, value in state.items():
            lines.append(f"alter vin_{_node(pin)} dc = {corner.vdd * value:g}")
        lines += [
            "op",
            f"let m_supplies = {supplies}",
            f"let m_inputs = {inputs}",
            f'echo "leakage {index} $&m_supplies $&m_inputs"',
            "destroy all",
        ]
    lines += [f'echo "{DONE_LINE}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def schematic_netlist(cdl_path):
    """SPICE netlist of a CDL schematic, for runs before the layout exists.

    The kit's devices are subcircuits in ngspice, so each M card becomes an
    X card with the same nodes and parameters.
    """
    path = Path(cdl_path)
    if not path.is_file():
        raise CharacteriseError(f"no schematic {path}")
    lines, inside = [f"* {path.stem}, from its schematic"], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        upper = line.upper()
        if upper.startswith(".SUBCKT"):
            inside = True
        if inside:
            lines.append("X" + line[1:] if upper.startswith("M") else line)
        if upper.startswith(".ENDS"):
            break
    if not inside:
        raise CharacteriseError(f"{path}: no .SUBCKT")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ignis_carry.characterise.decks",
        description="Write SPICE netlists of the cells' schematics for characterisation runs before layout.")
    parser.add_argument("--out-dir", required=True, type=Path)
    parser.add_argument("--cells-dir", type=Path, default=cells.CELLS_DIR)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    args.out_dir.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        target = args.out_dir / f"{name}.spice"
        target.write_text(schematic_netlist(args.cells_dir / name / f"{name}.cdl"))
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
