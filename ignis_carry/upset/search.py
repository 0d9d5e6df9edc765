"""Reading the search decks' runs, and judging each search and each cell"""
import csv
import math
import re
from dataclasses import dataclass, field

from . import (CHECK_FACTORS, HALVINGS, MOVE_SHARE, QMAX_FC, RESOLUTION_FC, SETTLE_SHARE, STOP_S, STRIKE_AT_S,
               WINDOW_S, UpsetError)
from .deck import CHECK, DECIDED, DOWN, HALVE, SCREEN, UP, WINDOW, high_side

# Printed numbers carry six digits, so charges agree within this share
SAME = 1e-4

# Lines of an ngspice log that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix|no convergence",
                    re.IGNORECASE | re.MULTILINE)

RESULTS = ("searched", "no upset", "screened", "not struck")

# Fields of a RUN line before the outputs' extremes and end deviations
RUN_FIELDS = 12


@dataclass(frozen=True)
class Run:
    vec: int
    stage: int
    q: float          # fC
    hit: bool
    ended: int        # WINDOW: reached the window's end; DECIDED: stopped once decided
    tend: float       # last time point, s
    n0: float         # struck piece at the operating point, V
    nx: float         # its furthest value toward the other rail, V
    nend: float       # its value at the last time point, V
    qi: float         # charge through the strike source, C
    tcross: float     # first time an output is past VDD/2, s (1 s where none is)
    tband: float      # last time an output lies outside its band, s (0 where none does)
    outs: tuple       # each output's furthest value from its level, V
    ends: tuple       # each output's distance from its operating point at the last time point, V

    @property
    def full(self):
        return self.ended == WINDOW

    def decision(self):
        """Seconds from the strike to the decision: the first output crossing of a hit, the
        time after which every output stays in its band for a miss."""
        if self.hit:
            return self.tcross - STRIKE_AT_S
        return max(0.0, self.tband - STRIKE_AT_S)

    def unsettled(self, vdd, high):
        """A run that reaches the window's end with an output outside its band, or with the
        struck piece still past VDD/2 toward the other rail. A piece that sits short of its
        operating point is not unsettled: a stack node's level creeps back over nanoseconds."""
        if not self.full:
            return False
        away = (self.n0 - self.nend) if high else (self.nend - self.n0)
        return any(value > SETTLE_SHARE * vdd for value in self.ends) or away > MOVE_SHARE * vdd


@dataclass
class Search:
    node: str
    kinds: str
    vector: str
    vec: int
    direction: int    # DOWN, UP or 0 where the vector is not struck
    result: str
    qcrit: float = None
    screen: float = None
    moved: float = None       # the struck piece's move toward the other rail, V
    stopped: bool = False     # the run that moved it was stopped on the move
    nonmonotonic: bool = False
    charge_error_pct: float = None   # None where no run reached the window's end
    runs: int = 0
    piece: str = ""
    decision: float = None    # the latest decision of its runs, s
    unsettled: int = 0

    @property
    def polarity(self):
        return {DOWN: "down", UP: "up"}.get(self.direction, "none")

    @property
    def is_search(self):
        return self.result in ("searched", "no upset")

    def is_moved(self, vdd):
        return self.stopped or moved_enough(self.moved, vdd)


@dataclass
class Summary:
    cell: str
    corner: str
    vdd: float
    searches: list = field(default_factory=list)
    seconds: float = 0.0
    workers: int = 0
    core_seconds: float = 0.0
    run_rows: list = field(default_factory=list)

    def searched(self):
        return [item for item in self.searches if item.result == "searched"]

    def worst(self):
        """The least critical charge over every node and vector, or None when nothing upsets."""
        found = self.searched()
        if not found:
            return None
        return min(found, key=lambda item: (item.qcrit, item.node, item.vec))

    def node_worst(self):
        """Each node's least critical charge, None where no vector upsets it."""
        nodes = {}
        for item in self.searches:
            nodes.setdefault(item.node, None)
            if item.result == "searched":
                best = nodes[item.node]
                if best is None or (item.qcrit, item.vec) < (best.qcrit, best.vec):
                    nodes[item.node] = item
        return nodes

    @property
    def unmoved(self):
        return sum(1 for item in self.searches if item.is_search and not item.is_moved(self.vdd))

    @property
    def nonmonotonic(self):
        return sum(1 for item in self.searches if item.result == "searched" and item.nonmonotonic)

    @property
    def unsettled(self):
        return sum(item.unsettled for item in self.searches)

    @property
    def charge_error_pct(self):
        """The worst charge error over the runs that reached the window's end, None where none did."""
        errors = [item.charge_error_pct for item in self.searches if item.charge_error_pct is not None]
        return max(errors) if errors else None

    @property
    def decision(self):
        """The latest decision of any run, s; None where nothing ran."""
        found = [item.decision for item in self.searches if item.decision is not None]
        return max(found) if found else None

    @property
    def transients(self):
        return sum(item.runs for item in self.searches)

    @property
    def search_count(self):
        return sum(1 for item in self.searches if item.is_search)


def moved_enough(moved, vdd):
    return moved is not None and moved >= MOVE_SHARE * vdd


def toward_other_rail(run, high):
    """How far the struck piece went toward the other rail; a move past its own rail counts
    as none, however large."""
    return (run.n0 - run.nx) if high else (run.nx - run.n0)


def charge_error(run, direction):
    """Per cent by which the integrated charge, in the strike's sense, misses the stated one."""
    return abs(run.qi * 1e15 * direction - run.q) / run.q * 100.0


def parse_runs(text, where, outputs):
    """RUN lines of a search log; a log with a failed or garbled run raises."""
    failed = FAILED.search(text)
    if failed:
        end = text.find("\n", failed.end())
        line = text[text.rfind("\n", 0, failed.start()) + 1:end if end >= 0 else len(text)]
        raise UpsetError(f"ngspice failed ({line.strip()}) in {where}")
    if "SEARCH done" not in text:
        raise UpsetError(f"search log ends early in {where}")
    runs = []
    for line in text.splitlines():
        if not line.startswith("RUN"):
            continue
        fields = line.split()
        if len(fields) != 1 + RUN_FIELDS + 2 * outputs:
            raise UpsetError(f"garbled run line in {where}: {line!r}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise UpsetError(f"garbled run line in {where}: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise UpsetError(f"non-finite value in {where}: {line!r}")
        vec, stage, q, hit, ended, tend = values[:6]
        if (stage not in (SCREEN, HALVE, CHECK) or hit not in (0, 1) or ended not in (WINDOW, DECIDED)
                or q <= 0 or vec != int(vec)):
            raise UpsetError(f"garbled run line in {where}: {line!r}")
        run = Run(int(vec), int(stage), q, bool(hit), int(ended), tend, *values[6:RUN_FIELDS],
                  tuple(values[RUN_FIELDS:RUN_FIELDS + outputs]), tuple(values[RUN_FIELDS + outputs:]))
        # Every run starts from the operating point and gets past the strike; a stopped run
        # upset, and a run that ends at the window's end reached it
        if run.tend <= STRIKE_AT_S:
            raise UpsetError(f"{where}: a run ended at {run.tend:g} s, before the strike")
        if run.ended == DECIDED and not run.hit:
            raise UpsetError(f"{where}: a run stopped without an upset: {line!r}")
        if run.full and not same(run.tend, STOP_S):
            raise UpsetError(f"{where}: a run ended at {run.tend:g} s, not at the window's end {STOP_S:g} s")
        if run.hit and run.tcross >= 1.0:
            raise UpsetError(f"{where}: a run upset with no output past VDD/2: {line!r}")
        runs.append(run)
    return runs


def same(a, b):
    return abs(a - b) <= SAME * max(abs(a), abs(b))


def judge(node, kinds, plan, runs, where, vdd):
    """Searches of one node from its runs, in the order of PLAN: [(vec, label, direction, piece, level)]."""
    searches, qleast, position = [], None, 0
    for vec, label, direction, piece, level in plan:
        high = high_side(level, vdd)
        mine = []
        while position < len(runs) and runs[position].vec == vec:
            mine.append(runs[position])
            position += 1
        if not mine or mine[0].stage != SCREEN:
            raise UpsetError(f"{where}: vector {label} has no screening run")
        top = mine[0]
        expected = qleast if qleast is not None else QMAX_FC
        if not same(top.q, expected):
            raise UpsetError(f"{where}: vector {label} screened at {top.q:g} fC, not at {expected:g} fC")
        full = [run for run in mine if run.full]
        search = Search(node, kinds, label, vec, direction, "searched", runs=len(mine), piece=piece,
                        charge_error_pct=max(charge_error(run, direction) for run in full) if full else None,
                        decision=max(run.decision() for run in mine),
                        unsettled=sum(1 for run in mine if run.unsettled(vdd, high)))
        if not top.hit:
            if len(mine) != 1:
                raise UpsetError(f"{where}: vector {label} did not upset at the top and still ran on")
            if qleast is None:
                search.result = "no upset"
                search.moved = toward_other_rail(top, high)
            else:
                search.result = "screened"
                search.screen = top.q
            searches.append(search)
            continue
        low, high_q, at_high, count = 0.0, top.q, top, 0
        rest = mine[1:]
        # Halvings go on while the bracket is wider than the resolution: 13 from the full
        # bracket, fewer from a later vector's least charge
        while count < len(rest) and rest[count].stage == HALVE:
            run = rest[count]
            if high_q - low <= RESOLUTION_FC - SAME * high_q:
                raise UpsetError(f"{where}: vector {label} halved a bracket already within the resolution")
            if not same(run.q, (low + high_q) / 2):
                raise UpsetError(f"{where}: vector {label} ran {run.q:g} fC outside the bisection")
            if run.hit:
                high_q, at_high = run.q, run
            else:
                low = run.q
            count += 1
        # Printed charges carry six digits, so the bracket is known to SAME of its top
        if high_q - low > RESOLUTION_FC + SAME * top.q or (qleast is None and count != HALVINGS):
            raise UpsetError(f"{where}: vector {label} has {count} halvings, which leave a bracket of "
                             f"{high_q - low:g} fC against the resolution {RESOLUTION_FC:g} fC")
        checks = rest[count:]
        expected = [factor * high_q for factor in CHECK_FACTORS if factor * high_q < QMAX_FC]
        if top.q < QMAX_FC and not same(top.q, QMAX_FC):
            expected.append(QMAX_FC)
        if len(checks) != len(expected) or any(run.stage != CHECK or not same(run.q, q)
                                               for run, q in zip(checks, expected)):
            raise UpsetError(f"{where}: vector {label} has checks at "
                             f"{[run.q for run in checks]} fC, not at {expected} fC")
        search.qcrit = high_q
        search.moved = toward_other_rail(at_high, high)
        search.stopped = at_high.ended == DECIDED
        search.nonmonotonic = not all(run.hit for run in checks)
        searches.append(search)
        qleast = high_q
    if position != len(runs):
        raise UpsetError(f"{where}: {len(runs) - position} runs left over after the last vector")
    return searches


CSV_FIELDS = ("node", "diffusions", "vector", "polarity", "piece", "result", "qcrit_fc", "screen_fc",
              "moved_v", "stopped", "nonmonotonic", "charge_error_pct", "unsettled", "decision_ps", "runs")


def _figure(value, form=".6g"):
    return "" if value is None else format(value, form)


def write_csv(summary, path):
    """One row a node and vector. A search with no run to the window's end has no charge figure."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for item in summary.searches:
            writer.writerow([item.node, item.kinds or "none", item.vector, item.polarity, item.piece,
                             item.result, _figure(item.qcrit), _figure(item.screen), _figure(item.moved),
                             int(item.stopped), int(item.nonmonotonic), _figure(item.charge_error_pct, ".3g"),
                             item.unsettled, _figure(None if item.decision is None else item.decision * 1e12, ".4g"),
                             item.runs])


def read_csv(path, cell, corner, vdd):
    """A summary back from its CSV, for the report."""
    summary = Summary(cell, corner, vdd)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != CSV_FIELDS:
            raise UpsetError(f"{path}: columns {reader.fieldnames} are not {list(CSV_FIELDS)}")
        for number, row in enumerate(reader):
            if row["result"] not in RESULTS or row["polarity"] not in ("down", "up", "none"):
                raise UpsetError(f"{path}: garbled row {number + 2}")
            try:
                direction = {"down": DOWN, "up": UP, "none": 0}[row["polarity"]]
                decision = float(row["decision_ps"]) * 1e-12 if row["decision_ps"] else None
                summary.searches.append(Search(
                    row["node"], "" if row["diffusions"] == "none" else row["diffusions"],
                    row["vector"], number, direction, row["result"],
                    qcrit=float(row["qcrit_fc"]) if row["qcrit_fc"] else None,
                    screen=float(row["screen_fc"]) if row["screen_fc"] else None,
                    moved=float(row["moved_v"]) if row["moved_v"] else None,
                    stopped=bool(int(row["stopped"])), nonmonotonic=bool(int(row["nonmonotonic"])),
                    charge_error_pct=float(row["charge_error_pct"]) if row["charge_error_pct"] else None,
                    runs=int(row["runs"]), piece=row["piece"], decision=decision,
                    unsettled=int(row["unsettled"])))
            except (KeyError, ValueError, TypeError):
                raise UpsetError(f"{path}: garbled row {number + 2}") from None
            if row["result"] == "searched" and summary.searches[-1].qcrit is None:
                raise UpsetError(f"{path}: row {number + 2} is searched but has no critical charge")
    if not summary.searches:
        raise UpsetError(f"{path}: no rows")
    return summary


RUN_CSV_FIELDS = ("node", "vector", "stage", "q_fc", "hit", "ended", "decision_ps", "unsettled")
STAGES = {SCREEN: "screen", HALVE: "halve", CHECK: "check"}
ENDINGS = {WINDOW: "window", DECIDED: "decided"}


def run_rows(node, label, runs, vdd, high):
    """Rows of the runs file: every run's outcome, what ended it, and its decision time."""
    return [(node, label, STAGES[run.stage], f"{run.q:.6g}", int(run.hit), ENDINGS[run.ended],
             f"{run.decision() * 1e12:.4g}", int(run.unsettled(vdd, high))) for run in runs]


def write_runs(summary, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(RUN_CSV_FIELDS)
        writer.writerows(summary.run_rows)


def read_runs(path):
    """(hit, ended, decision in s, unsettled) of every run in a runs file."""
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != RUN_CSV_FIELDS:
            raise UpsetError(f"{path}: columns {reader.fieldnames} are not {list(RUN_CSV_FIELDS)}")
        for number, row in enumerate(reader):
            try:
                hit, unsettled = int(row["hit"]), int(row["unsettled"])
                decision = float(row["decision_ps"]) * 1e-12
            except (KeyError, ValueError, TypeError):
                raise UpsetError(f"{path}: garbled row {number + 2}") from None
            if hit not in (0, 1) or unsettled not in (0, 1) or row["ended"] not in ENDINGS.values() \
                    or not math.isfinite(decision) or decision < 0:
                raise UpsetError(f"{path}: garbled row {number + 2}")
            found.append((bool(hit), row["ended"], decision, bool(unsettled)))
    if not found:
        raise UpsetError(f"{path}: no runs")
    return found


def figures(summary, anchor=None):
    """The printed figures of one cell and corner: (name, value) pairs. A cell with no run to
    the window's end prints no charge_error_pct, so that its row fails."""
    found = [("unmoved", summary.unmoved), ("nonmonotonic", summary.nonmonotonic),
             ("unsettled", summary.unsettled)]
    if summary.charge_error_pct is not None:
        found.append(("charge_error_pct", round(summary.charge_error_pct, 4)))
    decision = summary.decision
    if decision is not None and decision > 0:
        found += [("decision_max_ps", round(decision * 1e12, 1)),
                  ("window_margin", round(WINDOW_S / decision, 3))]
    found += [("searches", summary.search_count), ("transients", summary.transients)]
    worst = summary.worst()
    if worst is not None:
        found.insert(0, ("qcrit_min_fc", round(worst.qcrit, 4)))
        if anchor is not None:
            found.insert(1, ("qcrit_vs_kit", round(worst.qcrit / anchor, 4)))
    return found
