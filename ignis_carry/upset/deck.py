"""ngspice decks of the upset bench: the operating points, and one search deck a node"""
from dataclasses import dataclass

from . import (CHECK_FACTORS, FALL_S, HALVINGS, LOAD_F, QMAX_FC, RISE_S, STEP_MAX_S, STOP_S,
               STRIKE_AT_S)

# Stages of a run, as the search deck prints them
SCREEN, HALVE, CHECK = 0, 1, 2

DOWN, UP = 1, -1


@dataclass(frozen=True)
class Bench:
    """What every deck of one cell shares."""
    cell: str          # subcircuit name in the netlist
    struck: str        # name of the copy with the strike pieces as ports
    ports: tuple
    inputs: tuple
    outputs: tuple
    extra: tuple       # pieces added as ports, in order
    vdd: float
    header: str        # path of the models and corner header
    netlist: str       # path of the copy with the strike pieces as ports


def vector_label(inputs, values):
    return "".join(f"{pin}{value}" for pin, value in zip(inputs, values))


def vectors(inputs):
    count = len(inputs)
    return [tuple((index >> (count - 1 - bit)) & 1 for bit in range(count)) for index in range(2 ** count)]


def top_net(bench, piece):
    """Top-level net of a piece: a port keeps its name, an added piece is sN."""
    if piece in bench.ports:
        return piece
    return f"s{bench.extra.index(piece)}"


def _circuit(bench, title):
    lines = [f"* {title}",
             f".include {bench.header}",
             f".include {bench.netlist}",
             f"Vsupply_VDD VDD 0 {bench.vdd:g}",
             "Vsupply_VSS VSS 0 0"]
    lines += [f"Vin_{pin} {pin} 0 0" for pin in bench.inputs]
    extra = [top_net(bench, piece) for piece in bench.extra]
    lines.append(" ".join(["Xdut", *bench.ports, *extra, bench.struck]))
    lines += [f"Cload_{pin} {pin} 0 {LOAD_F:g}" for pin in bench.outputs]
    return lines


def _inputs(bench, values):
    return [f"alter vin_{pin.lower()} dc = {value * bench.vdd:g}" for pin, value in zip(bench.inputs, values)]


def op_deck(bench, pieces):
    """Operating point of every vector, printing each piece in PIECES and each output."""
    lines = _circuit(bench, f"upset bench operating points: {bench.cell}")
    probes = [top_net(bench, piece) for piece in pieces] + list(bench.outputs)
    lines += [".control", "set noaskquit"]
    for index, values in enumerate(vectors(bench.inputs)):
        lines += _inputs(bench, values)
        lines.append("op")
        names = []
        for number, net in enumerate(probes):
            lines.append(f"let p{number} = v({net})")
            names.append(f"$&p{number}")
        lines.append(f"echo \"OP {index} {' '.join(names)}\"")
        lines.append("destroy all")
    lines += ["echo \"OP done\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(bench, net, direction, highs):
    """One transient at charge q, and the line that reports it."""
    start, stop = f"{STRIKE_AT_S:g}", f"{STOP_S:g}"
    lines = ["alter vcharge dc = $&q",
             f"tran 1e-12 {stop} 0 {STEP_MAX_S:g}"]
    outs = []
    for number, (pin, high) in enumerate(zip(bench.outputs, highs)):
        kind = "MIN" if high else "MAX"
        lines.append(f"meas tran o{number} {kind} v({pin}) from={start} to={stop}")
        outs.append(f"$&o{number}")
    kind = "MIN" if direction == DOWN else "MAX"
    lines += [f"meas tran nx {kind} v({net}) from={start} to={stop}",
              f"meas tran qi INTEG i(vsense) from=0 to={stop}",
              f"let n0 = v({net})[0]",
              "set hit = 0"]
    for number, high in enumerate(highs):
        sense = "<" if high else ">"
        lines += [f"if o{number} {sense} vhalf", "set hit = 1", "end"]
    # Vectors made after the transient belong to its plot, which is dropped here;
    # the outcome lives on in the variable hit
    lines += [f"echo \"RUN $&vec $&stage $&q $hit $&n0 $&nx $&qi {' '.join(outs)}\"",
              "destroy all"]
    return lines


def search_deck(bench, node, plan):
    """Screen and search of one node over PLAN: [(vector index, values, direction, output highs)]."""
    net = top_net(bench, node.piece)
    lines = _circuit(bench, f"upset bench search: {bench.cell} node {node.name}")
    shape = (f"(exp(-max(time-{STRIKE_AT_S:g},0)/{FALL_S:g})"
             f"-exp(-max(time-{STRIKE_AT_S:g},0)/{RISE_S:g}))")
    # Q in fC on node qn; the peak current is Q / (tf - tr)
    lines += ["Vcharge qn 0 0",
              "Vsense_dir dn 0 1",
              f"Bstrike {net} ns I = v(dn)*v(qn)*1e-15/{FALL_S - RISE_S:g}*{shape}",
              "Vsense ns 0 0",
              ".control",
              "set noaskquit",
              f"let vhalf = {bench.vdd / 2:g}",
              f"let qmax = {QMAX_FC:g}",
              "let qleast = 0"]
    for index, values, direction, highs in plan:
        run = _run(bench, net, direction, highs)
        lines += _inputs(bench, values)
        lines += [f"alter vsense_dir dc = {direction}",
                  f"let vec = {index}",
                  "let qtop = qmax",
                  "if qleast > 0", "let qtop = qleast", "end",
                  "let q = qtop",
                  f"let stage = {SCREEN}",
                  *run,
                  "if $hit > 0",
                  "let lo = 0",
                  "let hi = q",
                  "let k = 0",
                  f"while k < {HALVINGS}",
                  "let q = (lo + hi) / 2",
                  f"let stage = {HALVE}",
                  *run,
                  "if $hit > 0", "let hi = q", "else", "let lo = q", "end",
                  "let k = k + 1",
                  "end",
                  "let qleast = hi",
                  f"let stage = {CHECK}"]
        for factor in CHECK_FACTORS:
            lines += [f"let q = {factor:g} * hi", "if q < qmax", *run, "end"]
        lines += ["if qtop < qmax", "let q = qmax", *run, "end",
                  "end"]
    lines += ["echo \"SEARCH done\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
