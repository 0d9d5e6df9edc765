"""Upset bench runs: operating points, one search deck a node, and the cell's figures"""
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells, kit
from ..characterise.run import ngspice_env, workers
from . import (ANCHOR, CHECK_FACTORS, FALL_S, HALVINGS, LOAD_F, MOVE_SHARE, PULSE_END_S, QMAX_FC, RESOLUTION_FC,
               RISE_S, SETTLE_SHARE, STEP_MAX_S, STOP_S, STRIKE_AT_S, TAIL_STEP_S, WINDOW_S, UpsetError)
from . import deck as decks
from . import netlist as netlists
from .search import Search, Summary, judge, parse_runs, read_csv, run_rows, write_csv, write_runs

ROOT = Path(__file__).resolve().parents[2]
OUT_DIR = ROOT / "build" / "upset"
ANCHOR_NETLIST = ROOT / "build" / "kit" / f"{ANCHOR}.spice"

# Settings that a cached anchor must share with the run that reads it
SETTINGS = (RISE_S, FALL_S, STRIKE_AT_S, STOP_S, WINDOW_S, STEP_MAX_S, PULSE_END_S, TAIL_STEP_S, LOAD_F, QMAX_FC,
            HALVINGS, RESOLUTION_FC, CHECK_FACTORS, MOVE_SHARE, SETTLE_SHARE)


def _pininfo(text, name):
    match = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s[^\n]*\n\*\.PININFO\s+([^\n]+)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        return None
    try:
        directions = dict(item.split(":", 1) for item in match.group(1).split())
    except ValueError:
        raise UpsetError(f"{name}: garbled PININFO line {match.group(0)!r}") from None
    inputs = tuple(pin for pin, way in directions.items() if way == "I")
    outputs = tuple(pin for pin, way in directions.items() if way == "O")
    return inputs, outputs


def pins(name, kit_name=kit.KIT, netlist=None):
    """Inputs and outputs: an ig_ cell's from its description, else from the PININFO line of
    the netlist or of the kit's CDL."""
    paths = kit.kit_paths(kit_name)
    if (cells.CELLS_DIR / name / f"{name}.toml").is_file():
        data = cells.load(name)
        return tuple(data["inputs"]), tuple(data["outputs"])
    found = None
    if netlist and Path(netlist).is_file():
        found = _pininfo(Path(netlist).read_text(), name)
    if found is None and paths.stdcell_cdl.is_file():
        found = _pininfo(paths.stdcell_cdl.read_text(), name)
    if found is None:
        raise UpsetError(f"{name} is neither an ig_ cell nor a cell with pin directions in its netlist "
                         f"or the kit's CDL")
    if not found[0] or not found[1]:
        raise UpsetError(f"{name}: no input or no output in its pin directions")
    return found


def corner_header(corner, kit_name=kit.KIT):
    """Models and temperature of a corner, for runs outside signoff."""
    paths = kit.kit_paths(kit_name)
    library = paths.root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise UpsetError(f"no corner library {library}")
    return f"* {corner.name}\n.lib {library} mos_{corner.process}\n.temp {corner.temp:g}\n"


def run_ngspice(deck_path, log_path, kit_name):
    env = ngspice_env()
    env["PDK"] = kit_name
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise UpsetError(f"ngspice exited {result.returncode} on {deck_path} (log {log_path})")
    return log_path.read_text()


def run_search(deck_path, log_path, kit_name):
    """A search deck through the runner, which holds its steps to the step rule."""
    env = ngspice_env()
    env["PDK"] = kit_name
    result = subprocess.run([sys.executable, "-m", "ignis_carry.upset.runner", deck_path.name, log_path.name],
                            cwd=deck_path.parent, env=env, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise UpsetError(f"the runner exited {result.returncode} on {deck_path} (log {log_path}): "
                         f"{result.stderr.strip()[-300:]}")
    return log_path.read_text()


def operating_points(bench, nodes, folder, kit_name):
    """Each vector's voltage on every piece that a node may be struck on, and on every output."""
    pieces = sorted({piece for node in nodes for piece in node.pieces})
    path = folder / "op.cir"
    path.write_text(decks.op_deck(bench, pieces))
    text = run_ngspice(path, folder / "op.log", kit_name)
    failed = re.search(r"^\s*error\b.*$", text, re.IGNORECASE | re.MULTILINE)
    if failed or "OP done" not in text:
        raise UpsetError(f"operating points failed in {path}: {failed.group(0) if failed else 'no end line'}")
    points = {}
    for line in text.splitlines():
        if line.startswith("OP ") and line != "OP done":
            fields = line.split()
            try:
                values = [float(value) for value in fields[2:]]
                index = int(fields[1])
            except ValueError:
                raise UpsetError(f"garbled operating point in {path}: {line!r}") from None
            if len(values) != len(pieces) + len(bench.outputs):
                raise UpsetError(f"garbled operating point in {path}: {line!r}")
            points[index] = (dict(zip(pieces, values)), values[len(pieces):])
    if sorted(points) != list(range(len(decks.vectors(bench.inputs)))):
        raise UpsetError(f"operating points missing in {path}")
    return points


def output_highs(bench, outs, label):
    highs = []
    for pin, value in zip(bench.outputs, outs):
        if 0.1 * bench.vdd < value < 0.9 * bench.vdd:
            raise UpsetError(f"{bench.cell}: output {pin} rests at {value:g} V under {label}")
        highs.append(value > bench.vdd / 2)
    return tuple(highs)


def direction(kinds, level, vdd):
    """NMOS diffusion pulls a high node down, PMOS diffusion pulls a low node up."""
    if "n" in kinds and level > vdd / 2:
        return decks.DOWN
    if "p" in kinds and level < vdd / 2:
        return decks.UP
    return 0


def strike_kind(way):
    """The diffusion whose drain collects a strike of this sense: NMOS toward ground, PMOS toward VDD."""
    return "n" if way == decks.DOWN else "p"


def measure(cell, netlist, header, folder, corner, vdd, kit_name=kit.KIT, jobs=None, log=print):
    """Every node's searches on one netlist at one corner."""
    started = time.monotonic()
    parsed = netlists.read(netlist, cell)
    inputs, outputs = pins(cell, kit_name, netlist)
    netlists.check_inputs(parsed, inputs)
    for pin in outputs:
        if pin not in parsed.ports:
            raise UpsetError(f"{cell}: output {pin} is not a port")
    nodes = netlists.nodes(parsed, inputs)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit.kit_paths(kit_name).spiceinit, folder / ".spiceinit")
    extra = tuple(sorted({piece for node in nodes for piece in node.pieces if piece not in parsed.ports}))
    struck = f"{cell}__struck"
    (folder / "cell.spice").write_text(netlists.struck_subckt(netlist, parsed, extra, struck))
    (folder / "header.spice").write_text(Path(header).read_text())
    bench = decks.Bench(cell, struck, tuple(parsed.ports), inputs, outputs, extra, vdd,
                        str(folder / "header.spice"), str(folder / "cell.spice"))
    points = operating_points(bench, nodes, folder, kit_name)
    all_vectors = decks.vectors(inputs)
    labels = [decks.vector_label(inputs, values) for values in all_vectors]
    highs = [output_highs(bench, points[index][1], labels[index]) for index in range(len(all_vectors))]

    jobs_list = []
    for number, node in enumerate(nodes):
        plan = []
        for index, values in enumerate(all_vectors):
            way = direction(node.kinds, points[index][0][node.piece], vdd) if node.piece else 0
            if way:
                piece = node.struck_piece(strike_kind(way))
                plan.append(decks.Strike(index, values, way, highs[index], piece, points[index][0][piece]))
        jobs_list.append((number, node, plan))

    def run(job):
        number, node, plan = job
        if not plan:
            return [], []
        path = folder / f"node{number}_{node.name}.cir"
        path.write_text(decks.search_deck(bench, node, plan))
        text = run_search(path, path.with_suffix(".log"), kit_name)
        runs = parse_runs(text, path, len(outputs))
        found = judge(node.name, node.kinds,
                      [(strike.vec, labels[strike.vec], strike.direction, strike.piece, strike.level)
                       for strike in plan], runs, path, vdd)
        sides = {strike.vec: decks.high_side(strike.level, vdd) for strike in plan}
        rows = []
        for strike in plan:
            mine = [item for item in runs if item.vec == strike.vec]
            rows += run_rows(node.name, labels[strike.vec], mine, vdd, sides[strike.vec])
        return found, rows

    count = jobs or workers()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=count) as pool:
        results = list(pool.map(run, jobs_list))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    summary = Summary(cell, corner, vdd)
    for (number, node, plan), (found, rows) in zip(jobs_list, results):
        by_vec = {item.vec: item for item in found}
        for index, label in enumerate(labels):
            summary.searches.append(by_vec.get(index) or Search(node.name, node.kinds, label, index, 0, "not struck"))
        summary.run_rows += rows
    summary.core_seconds = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1)
    summary.seconds = round(time.monotonic() - started, 1)
    summary.workers = count
    log(f"{cell} at {corner}: {len(nodes)} nodes, {len(labels)} vectors, {summary.search_count} searches, "
        f"{summary.transients} transients in {summary.seconds} s on {count} workers, "
        f"{summary.core_seconds} core-seconds")
    return summary


def commit():
    """The commit of the tree that ran, marked when it has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def write_record(summary, path):
    """Timing and counts of one bench run beside its CSV."""
    nodes = sorted({item.node for item in summary.searches})
    record = {"cell": summary.cell, "corner": summary.corner, "seconds": summary.seconds,
              "workers": summary.workers, "core_seconds": summary.core_seconds, "nodes": len(nodes),
              "vectors": len(summary.searches) // max(1, len(nodes)),
              "searches": summary.search_count, "transients": summary.transients, "commit": commit()}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


# The bench's own code, so that a changed bench measures the anchor again
CODE = ("__init__.py", "bench.py", "deck.py", "netlist.py", "runner.py", "search.py")


def digest(netlist, header):
    text = Path(netlist).read_bytes() + Path(header).read_bytes() + repr(SETTINGS).encode()
    for name in CODE:
        text += (Path(__file__).parent / name).read_bytes()
    return hashlib.sha256(text).hexdigest()


def anchor(netlist, header, folder, corner, vdd, out_dir=OUT_DIR, kit_name=kit.KIT, jobs=None, log=print):
    """The kit anchor's summary at this corner, measured once a netlist, header, settings and bench code."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise UpsetError(f"no kit anchor netlist {netlist}: run make kit-anchor")
    out_dir = Path(out_dir)
    csv_path = out_dir / f"{ANCHOR}_{corner}.csv"
    key_path = out_dir / f"{ANCHOR}_{corner}.digest"
    key = digest(netlist, header)
    if csv_path.is_file() and key_path.is_file() and key_path.read_text().strip() == key:
        log(f"{ANCHOR} at {corner}: kept from {csv_path}")
        return read_csv(csv_path, ANCHOR, corner, vdd)
    summary = measure(ANCHOR, netlist, header, folder, corner, vdd, kit_name, jobs, log)
    out_dir.mkdir(parents=True, exist_ok=True)
    partial = csv_path.with_suffix(f".csv.{os.getpid()}")
    write_csv(summary, partial)
    os.replace(partial, csv_path)
    write_record(summary, out_dir / f"{ANCHOR}_{corner}.json")
    write_runs(summary, out_dir / f"{ANCHOR}_{corner}_runs.csv")
    partial = key_path.with_suffix(f".digest.{os.getpid()}")
    partial.write_text(key + "\n")
    os.replace(partial, key_path)
    return summary
