"""Reading the search decks' runs, and judging each search and each cell"""
import csv
import math
import re
from dataclasses import dataclass, field

from . import CHECK_FACTORS, HALVINGS, MOVE_SHARE, QMAX_FC, UpsetError
from .deck import CHECK, DOWN, HALVE, SCREEN, UP

# Printed numbers carry six digits, so charges agree within this share
SAME = 1e-4

# Lines of an ngspice log that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix|no convergence",
                    re.IGNORECASE | re.MULTILINE)

RESULTS = ("searched", "no upset", "screened", "not struck")


@dataclass(frozen=True)
class Run:
    vec: int
    stage: int
    q: float          # fC
    hit: bool
    n0: float         # struck piece at the operating point, V
    nx: float         # its furthest value in the strike's direction, V
    qi: float         # charge through the strike source, C
    outs: tuple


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
    moved: float = None
    nonmonotonic: bool = False
    charge_error_pct: float = 0.0
    runs: int = 0

    @property
    def polarity(self):
        return {DOWN: "down", UP: "up"}.get(self.direction, "none")

    @property
    def is_search(self):
        return self.result in ("searched", "no upset")


@dataclass
class Summary:
    cell: str
    corner: str
    vdd: float
    searches: list = field(default_factory=list)
    seconds: float = 0.0
    workers: int = 0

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
        return sum(1 for item in self.searches if item.is_search and not moved_enough(item.moved, self.vdd))

    @property
    def nonmonotonic(self):
        return sum(1 for item in self.searches if item.result == "searched" and item.nonmonotonic)

    @property
    def charge_error_pct(self):
        errors = [item.charge_error_pct for item in self.searches if item.runs]
        if not errors:
            raise UpsetError(f"{self.cell}: no run to take the charge error from")
        return max(errors)

    @property
    def transients(self):
        return sum(item.runs for item in self.searches)

    @property
    def search_count(self):
        return sum(1 for item in self.searches if item.is_search)


def moved_enough(moved, vdd):
    return moved is not None and moved >= MOVE_SHARE * vdd


def charge_error(run, direction):
    """Per cent by which the integrated charge, in the strike's sense, misses the stated one."""
    return abs(run.qi * 1e15 * direction - run.q) / run.q * 100.0


def parse_runs(text, where, outputs):
    """RUN lines of a search log; a log with a failed or garbled run raises."""
    failed = FAILED.search(text)
    if failed:
        raise UpsetError(f"ngspice failed ({failed.group(0).strip()}) in {where}")
    if "SEARCH done" not in text:
        raise UpsetError(f"search log ends early in {where}")
    runs = []
    for line in text.splitlines():
        if not line.startswith("RUN"):
            continue
        fields = line.split()
        if len(fields) != 8 + outputs:
            raise UpsetError(f"garbled run line in {where}: {line!r}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise UpsetError(f"garbled run line in {where}: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise UpsetError(f"non-finite value in {where}: {line!r}")
        vec, stage, q, hit = values[:4]
        if stage not in (SCREEN, HALVE, CHECK) or hit not in (0, 1) or q <= 0 or vec != int(vec):
            raise UpsetError(f"garbled run line in {where}: {line!r}")
        runs.append(Run(int(vec), int(stage), q, bool(hit), values[4], values[5], values[6], tuple(values[7:])))
    return runs


def same(a, b):
    return abs(a - b) <= SAME * max(abs(a), abs(b))


def _moved(run, direction):
    return (run.n0 - run.nx) if direction == DOWN else (run.nx - run.n0)


def judge(node, kinds, plan, runs, where):
    """Searches of one node from its runs, in the order of PLAN: [(vec, label, direction)]."""
    searches, qleast, position = [], None, 0
    for vec, label, direction in plan:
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
        search = Search(node, kinds, label, vec, direction, "searched", runs=len(mine),
                        charge_error_pct=max(charge_error(run, direction) for run in mine))
        if not top.hit:
            if len(mine) != 1:
                raise UpsetError(f"{where}: vector {label} did not upset at the top and still ran on")
            if qleast is None:
                search.result = "no upset"
                search.moved = _moved(top, direction)
            else:
                search.result = "screened"
                search.screen = top.q
            searches.append(search)
            continue
        halvings = mine[1:1 + HALVINGS]
        if len(halvings) != HALVINGS or any(run.stage != HALVE for run in halvings):
            raise UpsetError(f"{where}: vector {label} has {len(halvings)} halvings, not {HALVINGS}")
        low, high, at_high = 0.0, top.q, top
        for run in halvings:
            if not same(run.q, (low + high) / 2):
                raise UpsetError(f"{where}: vector {label} ran {run.q:g} fC outside the bisection")
            if run.hit:
                high, at_high = run.q, run
            else:
                low = run.q
        checks = mine[1 + HALVINGS:]
        expected = [factor * high for factor in CHECK_FACTORS if factor * high < QMAX_FC]
        if top.q < QMAX_FC and not same(top.q, QMAX_FC):
            expected.append(QMAX_FC)
        if len(checks) != len(expected) or any(run.stage != CHECK or not same(run.q, q)
                                               for run, q in zip(checks, expected)):
            raise UpsetError(f"{where}: vector {label} has checks at "
                             f"{[run.q for run in checks]} fC, not at {expected} fC")
        search.qcrit = high
        search.moved = _moved(at_high, direction)
        search.nonmonotonic = not all(run.hit for run in checks)
        searches.append(search)
        qleast = high
    if position != len(runs):
        raise UpsetError(f"{where}: {len(runs) - position} runs left over after the last vector")
    return searches


CSV_FIELDS = ("node", "diffusions", "vector", "polarity", "result", "qcrit_fc", "screen_fc",
              "moved_v", "nonmonotonic", "charge_error_pct", "runs")


def write_csv(summary, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for item in summary.searches:
            writer.writerow([item.node, item.kinds or "none", item.vector, item.polarity, item.result,
                             "" if item.qcrit is None else f"{item.qcrit:.6g}",
                             "" if item.screen is None else f"{item.screen:.6g}",
                             "" if item.moved is None else f"{item.moved:.6g}",
                             int(item.nonmonotonic), f"{item.charge_error_pct:.3g}", item.runs])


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
                summary.searches.append(Search(
                    row["node"], "" if row["diffusions"] == "none" else row["diffusions"],
                    row["vector"], number, direction, row["result"],
                    qcrit=float(row["qcrit_fc"]) if row["qcrit_fc"] else None,
                    screen=float(row["screen_fc"]) if row["screen_fc"] else None,
                    moved=float(row["moved_v"]) if row["moved_v"] else None,
                    nonmonotonic=bool(int(row["nonmonotonic"])),
                    charge_error_pct=float(row["charge_error_pct"]), runs=int(row["runs"])))
            except (KeyError, ValueError):
                raise UpsetError(f"{path}: garbled row {number + 2}") from None
            if row["result"] == "searched" and summary.searches[-1].qcrit is None:
                raise UpsetError(f"{path}: row {number + 2} is searched but has no critical charge")
    if not summary.searches:
        raise UpsetError(f"{path}: no rows")
    return summary


def figures(summary, anchor=None):
    """The printed figures of one cell and corner: (name, value) pairs."""
    found = [("unmoved", summary.unmoved), ("nonmonotonic", summary.nonmonotonic),
             ("charge_error_pct", round(summary.charge_error_pct, 4)),
             ("searches", summary.search_count), ("transients", summary.transients)]
    worst = summary.worst()
    if worst is not None:
        found.insert(0, ("qcrit_min_fc", round(worst.qcrit, 4)))
        if anchor is not None:
            found.insert(1, ("qcrit_vs_kit", round(worst.qcrit / anchor, 4)))
    return found

