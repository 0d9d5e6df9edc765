"""Profile of the transients of one arc"""
import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import cells
from . import LOADS_PF, SLEWS_NS, CharacteriseError, decks, measure, run
from .measure import MeasureError

OUT_DIR = run.ROOT / "build" / "profile"

_COUNT = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\S+)\s*$")


def read_profile(text):
    """Each transient's grid point, run, input edge (1 rising, 2 falling), step, window and
    stop, with its own accepted and rejected time points (ngspice prints running totals, so
    each is the difference)."""
    records, counts = [], {}
    totals = {"Accepted": 0, "Rejected": 0}
    for number, line in enumerate(text.splitlines(), 1):
        match = _COUNT.match(line)
        if match:
            try:
                counts[match.group(1)] = int(match.group(2))
            except ValueError:
                raise MeasureError(f"profile line {number} is garbled: {line.strip()}") from None
            continue
        if not line.startswith("profile "):
            continue
        fields = line.split()[1:]
        if len(fields) != 7 or set(counts) != {"Accepted", "Rejected"}:
            raise MeasureError(f"profile line {number} is garbled or lacks its counts: {line.strip()}")
        try:
            i, j, runs, edge = (int(float(value)) for value in fields[:4])
            step, window, stop = (float(value) for value in fields[4:])
        except ValueError:
            raise MeasureError(f"profile line {number} is garbled: {line.strip()}") from None
        if edge not in (1, 2):
            raise MeasureError(f"profile line {number} names edge {edge}, not 1 or 2: {line.strip()}")
        own = {kind: counts[kind] - totals[kind] for kind in totals}
        if min(own.values()) < 0:
            raise MeasureError(f"profile line {number}: the time point counts went down")
        totals = dict(counts)
        counts = {}
        records.append({"point": (i, j), "run": runs, "edge": edge, "step": step, "window": window, "stop": stop,
                        "accepted": own["Accepted"], "rejected": own["Rejected"]})
    if not records:
        raise MeasureError("the log holds no profile record")
    return records


def settled_share(waves, arc, vdd, start, stop, powers, share=decks.SETTLED):
    """Shares of the edge windows, START to STOP in the transient of each input edge, that lie
    after every output the arc moves has settled within SHARE of the supply from its final
    level: of the time, of the time points, and of the energy drawn from the supplies."""
    idle = kept = 0.0
    points = after = 0
    late = energy = 0.0
    for direction, wave in waves.items():
        times = wave["time"]
        power = sum(level * -wave[column] for column, level in powers)
        inside = (times >= start) & (times <= stop)
        if inside.sum() < 2:
            raise MeasureError(f"the {direction} waveform has no time points in the edge window "
                               f"{start:.6g} s to {stop:.6g} s")
        last = start
        for output, _ in arc.outputs:
            values = wave[f"v({output.lower()})"]
            final = values[inside][-1]
            away = inside & (np.abs(values - final) > share * vdd)
            if away.any():
                last = max(last, float(times[away].max()))
        idle += stop - last
        kept += stop - start
        points += int(inside.sum())
        after += int((inside & (times > last)).sum())
        energy += measure.integral(times, power, start, stop)
        if stop > last:
            late += measure.integral(times, power, last, stop)
    if not energy > 0:
        raise MeasureError(f"the supplies gave {energy:.4g} J over the edge windows")
    return idle / kept, after / points, late / energy


def profile(name, arc_name, corner, netlist, points, folder, cells_dir=None):
    """Run the arc over the whole grid as the characteriser does, and profile the given points."""
    cell = cells.load(name, cells_dir)
    found = [arc for arc in decks.arcs(cell) if arc.name == arc_name]
    if not found:
        raise CharacteriseError(f"{name} has no arc {arc_name}")
    arc = found[0]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(decks.arc_deck(cell, arc, corner, netlist, profile=True))
    shutil.copy(decks.spiceinit(), folder / ".spiceinit")
    print(f"profiling {name} {arc_name} at {corner.name} in {folder}")
    with open(folder / "ngspice.log", "w") as output:
        code = subprocess.call(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=output,
                               stderr=subprocess.STDOUT, env=run.ngspice_env())
    if code != 0:
        raise CharacteriseError(f"ngspice exited with {code} on {folder / 'deck.cir'}")
    text = (folder / "ngspice.log").read_text(errors="replace")
    job = run.Job(cell, corner, Path(netlist), folder, arc)
    try:
        job.result = run.read_arc(job)
        records = read_profile(text)
    except MeasureError as error:
        raise CharacteriseError(f"{folder / 'ngspice.log'}: {error}") from None
    columns = decks.wave_columns(cell, corner, arc)
    rows = []
    for point in points:
        runs = [record for record in records if record["point"] == tuple(point)]
        if not runs:
            raise CharacteriseError(f"point {point} is not on the grid of {arc_name}")
        last = runs[-1]
        i, j = point
        waves = {direction: measure.read_wrdata((folder / f"wave_{i}_{j}_{direction}.txt").read_text(), columns)
                 for _, direction in decks.EDGES}
        time_share, point_share, energy_share = settled_share(
            waves, arc, corner.vdd, decks.EDGE_START_S, last["stop"], decks.power_columns(cell, corner))
        rows.append({
            "cell": name, "arc": arc_name, "corner": corner.name, "point": [i, j],
            "slew_ns": SLEWS_NS[i], "load_pf": LOADS_PF[j], "runs": len({record["run"] for record in runs}),
            "step_ps": round(last["step"] * 1e12, 3), "window_ns": round(last["window"] * 1e9, 4),
            "transient_ns": round(last["stop"] * 1e9, 4),
            "accepted": sum(record["accepted"] for record in runs),
            "rejected": sum(record["rejected"] for record in runs),
            "settled_time_share": round(time_share, 3), "settled_point_share": round(point_share, 3),
            "settled_energy_share": round(energy_share, 3),
        })
    return rows


COLUMNS = (("Corner", "corner"), ("Slew (ns)", "slew_ns"), ("Load (pF)", "load_pf"), ("Runs", "runs"),
           ("Step (ps)", "step_ps"), ("Edge window (ns)", "window_ns"), ("Transient (ns)", "transient_ns"),
           ("Accepted", "accepted"), ("Rejected", "rejected"), ("Time after settling", "settled_time_share"),
           ("Time points after settling", "settled_point_share"),
           ("Supply energy after settling", "settled_energy_share"))


def report(rows, command, commit):
    """Markdown table of profiled points."""
    if not rows:
        raise CharacteriseError("no profiled point to report")
    cell, arc = rows[0]["cell"], rows[0]["arc"]
    lines = [f"<!-- Generated by `{command}`; do not edit. -->", "", "# Transient profile", "",
             f"Each row is one grid point of {cell}'s arc {arc} (the first of its arcs), run over the whole grid "
             f"as the characteriser runs it, at commit {commit}. Each input edge of a point is a transient of its "
             "own from the DC operating point of the vector before it, so a run of a point is two transients, or one "
             "when its rising edge leaves an output unsettled and the point runs again. "
             "The counts are ngspice's accepted and rejected time points, summed over the point's transients. "
             "The shares count the part of both edge windows that lies after every output the arc moves has come "
             f"within {decks.SETTLED:g} of the supply of its final level, and the supply energy drawn there.",
             "", "| " + " | ".join(title for title, _ in COLUMNS) + " |",
             "| --- |" + " ---: |" * (len(COLUMNS) - 1)]
    for row in rows:
        lines.append("| " + " | ".join(str(row[key]) for _, key in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.characterise.profile", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("arc")
    parser.add_argument("--corner", action="append", required=True, help="a corner; give it again for more")
    parser.add_argument("--netlist", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--points", nargs="+", default=["0,0", f"{len(SLEWS_NS) - 1},{len(LOADS_PF) - 1}"],
                        help="grid points I,J to report (default: the fastest and the slowest)")
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--report", type=Path, help="Markdown file for the profiled points")
    args = parser.parse_args(argv)
    try:
        points = []
        for text in args.points:
            parts = text.split(",")
            if len(parts) != 2 or not all(part.isdigit() for part in parts):
                raise CharacteriseError(f"--points {text!r} is not I,J")
            points.append((int(parts[0]), int(parts[1])))
        netlist = args.netlist or run.ROOT / "build" / "extracted" / f"{args.cell}.spice"
        rows = []
        for name in args.corner:
            corner = decks.find_corner(name)
            rows += profile(args.cell, args.arc, corner, netlist, points,
                            args.out_dir / f"{args.cell}_{args.arc}_{corner.name}")
        if args.report:
            commit = subprocess.run(["git", "describe", "--always", "--dirty=+changes"], cwd=run.ROOT,
                                    capture_output=True, text=True).stdout.strip() or "unknown"
            command = " ".join(["python -m ignis_carry.characterise.profile"] + argv)
            args.report.write_text(report(rows, command, commit))
    except (CharacteriseError, cells.CellError, OSError) as error:
        print(f"profile failed: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    args.out_dir.mkdir(parents=True, exist_ok=True)
    record = args.out_dir / f"{args.cell}_{args.arc}.json"
    record.write_text(json.dumps(rows, indent=1) + "\n")
    print(f"wrote {record}" + (f" and {args.report}" if args.report else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
