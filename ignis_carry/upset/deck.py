"""ngspice decks of the upset bench: the operating points, and one search deck a node"""
from dataclasses import dataclass

from . import (CHECK_FACTORS, FALL_S, HALVINGS, LOAD_F, PULSE_END_S, QMAX_FC, RISE_S, SETTLE_SHARE, STEP_MAX_S,
               STOP_S, STRIKE_AT_S, TAIL_STEP_S)

# Stages of a run, as the search deck prints them
SCREEN, HALVE, CHECK = 0, 1, 2

DOWN, UP = 1, -1

# What ended a run, as the search deck prints it
WINDOW, DECIDED = 0, 1

# A run whose last time point lies this far before the window's end was stopped
STOPPED_BEFORE_S = 1e-13


@dataclass(frozen=True)
class Strike:
    """One vector of a node's search."""
    vec: int
    values: tuple
    direction: int    # DOWN or UP: the sense of the injected current
    highs: tuple      # each output high at the operating point
    piece: str        # the piece struck
    level: float      # the struck piece at the operating point, V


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


def high_side(level, vdd):
    """A node above VDD/2 at its operating point moves toward ground, one below it toward VDD."""
    return level > vdd / 2


def _run(bench, strike):
    """One transient at charge q, stopped once decided, and the line that reports it.

    The stop is written from the struck piece's level, never from the strike's sense: the
    run stops once an output has crossed VDD/2 and the piece has moved VDD/2 toward the
    other rail. ngspice keeps every stop until it is deleted, so the previous run's go first.
    """
    net = top_net(bench, strike.piece)
    high = high_side(strike.level, bench.vdd)
    half = bench.vdd / 2
    moved = f"v({net}) < {strike.level - half:.6g}" if high else f"v({net}) > {strike.level + half:.6g}"
    stop = f"{STOP_S:g}"
    lines = ["delete all",
             "alter vcharge dc = $&q"]
    for pin, out_high in zip(bench.outputs, strike.highs):
        crossed = f"v({pin}) < {half:g}" if out_high else f"v({pin}) > {half:g}"
        lines.append(f"stop when {crossed} when {moved}")
    # The tran allows TAIL_STEP_S, and the runner holds each step to STEP_MAX_S until the
    # pulse has decayed (runner.py). A run whose steps were not held, as under plain
    # ngspice, prints an error line, which voids the log.
    lines += [f"tran 1e-12 {stop} 0 {TAIL_STEP_S:g}",
              "let npoints = length(time)",
              "let tbefore = time[0,npoints-2]",
              "let steps = time[1,npoints-1] - tbefore",
              f"let longest = vecmax(steps * (tbefore lt {PULSE_END_S:g}))",
              f"if longest > {STEP_MAX_S * (1 + 1e-6):.7g}",
              f"echo \"error: a step of $&longest s before {PULSE_END_S:g} s\"",
              "end",
              "let tend = time[npoints-1]",
              f"let ended = {WINDOW}",
              f"if tend < {STOP_S - STOPPED_BEFORE_S:g}", f"let ended = {DECIDED}", "end"]
    outs, ends, crossing, band = [], [], [], []
    for number, (pin, out_high) in enumerate(zip(bench.outputs, strike.highs)):
        kind = "vecmin" if out_high else "vecmax"
        lines += [f"let o{number} = {kind}(v({pin}))",
                  f"let e{number} = abs(v({pin})[npoints-1] - v({pin})[0])"]
        outs.append(f"$&o{number}")
        ends.append(f"$&e{number}")
        crossing.append(f"(v({pin}) {'lt' if out_high else 'gt'} {half:g})")
        band.append(f"(abs(v({pin}) - v({pin})[0]) gt {SETTLE_SHARE * bench.vdd:g})")
    kind = "vecmin" if high else "vecmax"
    # The charge is integrated only over a run that reached the window's end. The first
    # time an output is past VDD/2 (1 s where none is), and the last time an output lies
    # outside its band about the operating point (0 where none does)
    lines += [f"let nx = {kind}(v({net}))",
              "let qi = 0",
              f"if ended = {WINDOW}", f"meas tran qi INTEG i(vsense) from=0 to={stop}", "end",
              f"let n0 = v({net})[0]",
              f"let nend = v({net})[npoints-1]",
              f"let crossed = {' + '.join(crossing)}",
              "let tcross = vecmin(time + (crossed eq 0))",
              f"let outside = {' + '.join(band)}",
              "let tband = vecmax(time * (outside gt 0))",
              "set hit = 0"]
    for number, out_high in enumerate(strike.highs):
        sense = "<" if out_high else ">"
        lines += [f"if o{number} {sense} vhalf", "set hit = 1", "end"]
    # Vectors made after the transient belong to its plot, which is dropped here;
    # the outcome lives on in the variable hit
    lines += [f"echo \"RUN $&vec $&stage $&q $hit $&ended $&tend $&n0 $&nx $&nend $&qi $&tcross $&tband "
              f"{' '.join(outs)} {' '.join(ends)}\"",
              "destroy all"]
    return lines


def search_deck(bench, node, plan):
    """Screen and search of one node over PLAN, a list of Strike."""
    pieces = sorted({strike.piece for strike in plan})
    lines = _circuit(bench, f"upset bench search: {bench.cell} node {node.name}")
    lines.insert(1, f"* Run by python -m ignis_carry.upset.runner, which holds the step to {STEP_MAX_S:g} s "
                    f"until {PULSE_END_S:g} s")
    # Every run finds its operating point afresh: gmin stepping from the outset gets there
    # in fewer iterations than a direct attempt, which gives up after 100 on about a quarter
    # of the runs. KLU solves these matrices faster. Neither moves a critical charge, and
    # other figures move in the sixth digit at most.
    lines.append(".option klu noopiter gminfactor=100")
    shape = (f"(exp(-max(time-{STRIKE_AT_S:g},0)/{FALL_S:g})"
             f"-exp(-max(time-{STRIKE_AT_S:g},0)/{RISE_S:g}))")
    # Q in fC on node qn, sense on dn; source pick{k} is 1 while piece k is struck.
    # The peak current is Q / (tf - tr)
    lines += ["Vcharge qn 0 0",
              "Vsense_dir dn 0 1"]
    for number, piece in enumerate(pieces):
        lines += [f"Vpick{number} pick{number} 0 0",
                  f"Bstrike{number} {top_net(bench, piece)} ns I = v(pick{number})*v(dn)*v(qn)*1e-15"
                  f"/{FALL_S - RISE_S:g}*{shape}"]
    lines += ["Vsense ns 0 0",
              ".control",
              "set noaskquit",
              f"let vhalf = {bench.vdd / 2:g}",
              f"let qmax = {QMAX_FC:g}",
              # The resolution as the deck's own quotient, so that 13 halvings of the full
              # bracket meet it exactly
              f"let res = qmax / {2 ** HALVINGS}",
              "let qleast = 0"]
    for strike in plan:
        run = _run(bench, strike)
        lines += _inputs(bench, strike.values)
        lines += [f"alter vpick{number} dc = {int(piece == strike.piece)}" for number, piece in enumerate(pieces)]
        lines += [f"alter vsense_dir dc = {strike.direction}",
                  f"let vec = {strike.vec}",
                  "let qtop = qmax",
                  "if qleast > 0", "let qtop = qleast", "end",
                  "let q = qtop",
                  f"let stage = {SCREEN}",
                  *run,
                  "if $hit > 0",
                  "let lo = 0",
                  "let hi = q",
                  # Halve down to the resolution: 13 halvings of the full bracket, fewer of a
                  # later vector's bracket
                  "while hi - lo > res",
                  "let q = (lo + hi) / 2",
                  f"let stage = {HALVE}",
                  *run,
                  "if $hit > 0", "let hi = q", "else", "let lo = q", "end",
                  "end",
                  "let qleast = hi",
                  f"let stage = {CHECK}"]
        for factor in CHECK_FACTORS:
            lines += [f"let q = {factor:g} * hi", "if q < qmax", *run, "end"]
        lines += ["if qtop < qmax", "let q = qmax", *run, "end",
                  "end"]
    lines += ["echo \"SEARCH done\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
