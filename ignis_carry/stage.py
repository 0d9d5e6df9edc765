"""Timed stages for the CI budget"""
import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

LOG = Path("build/ci_budget.json")


def record(name, seconds, code, log=None):
    log = log or LOG
    log.parent.mkdir(parents=True, exist_ok=True)
    entries = json.loads(log.read_text()) if log.is_file() else []
    entries.append({"stage": name, "seconds": round(seconds, 1), "exit": code})
    log.write_text(json.dumps(entries, indent=1) + "\n")


BENCH_KEYS = ("cell", "corner", "nodes", "vectors", "searches", "transients", "seconds", "workers", "core_seconds")


def bench_lines(records, label):
    """A table of the upset benches' own timing, which lies inside the signoff stage of run LABEL."""
    lines = ["", "## Upset benches", "",
             f"In the first run above ({label}), each upset bench timed itself inside the signoff stage. "
             "Its seconds are "
             "part of that stage, not added to it, and they are wall time on cores that the benches "
             "running beside it shared.",
             "", "| Cell | Corner | Nodes | Vectors | Searches | Transients | Seconds | Workers | Core-seconds |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for record in sorted(records, key=lambda item: (item.get("cell", ""), item.get("corner", ""))):
        missing = [key for key in BENCH_KEYS if key not in record]
        if missing:
            raise ValueError(f"upset bench record lacks {', '.join(missing)}")
        lines.append("| " + " | ".join(str(record[key]) for key in BENCH_KEYS) + " |")
    return lines


RELEASES = ("central", "first")


def read_projection(path):
    """The projection's added costs: [(item, core-seconds, source, release)] from a TOML file of
    [[add]] rows, each for the four central cells (release "central", the default) or the ten
    first-release cells (release "first"), and the measured models checks of each drawn cell
    ([[models]] rows)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no projection file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: garbled ({error})") from None
    rows = []
    for number, row in enumerate(data.get("add", [])):
        value = row.get("core_seconds")
        if not isinstance(row.get("item"), str) or not isinstance(row.get("source"), str) \
                or not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{path}: [[add]] row {number + 1} needs item, source and core_seconds >= 0")
        release = row.get("release", "central")
        if release not in RELEASES:
            raise ValueError(f"{path}: [[add]] row {number + 1} has release {release!r}, not one of {RELEASES}")
        rows.append((row["item"], float(value), row["source"], release))
    if not rows:
        raise ValueError(f"{path}: no [[add]] row")
    models = {}
    for number, row in enumerate(data.get("models", [])):
        value = row.get("core_seconds")
        if not isinstance(row.get("cell"), str) or not isinstance(row.get("source"), str) \
                or not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{path}: [[models]] row {number + 1} needs cell, source and core_seconds >= 0")
        models[row["cell"]] = (float(value), row["source"])
    return data.get("about", ""), rows, models


def projection_lines(label, cores, measured, about, rows, target_minutes=60):
    """What the run LABEL, MEASURED seconds on CORES cores, comes to with the added core-seconds,
    for the four central cells and then for the ten first-release cells."""
    lines, totals = [], []
    for release, title in (("central", "the four central cells"), ("first", "the ten first-release cells")):
        chosen = [row for row in rows if RELEASES.index(row[3]) <= RELEASES.index(release)]
        if release == "first" and not any(row[3] == "first" for row in rows):
            break
        added = sum(value for _, value, _, _ in chosen)
        total = measured + added / cores
        lines += ["", f"## Projection for {title}", "",
                  f"From the first run above ({label}, {measured / 60:.1f} minutes on {cores} cores), each row adds "
                  f"its core-seconds divided by {cores} cores. {about if release == 'central' else ''}".rstrip(),
                  "", "| Added | Core-seconds | Minutes on " + str(cores) + " cores | Source |",
                  "| --- | ---: | ---: | --- |"]
        for item, value, source, _ in chosen:
            lines.append(f"| {item} | {value:.0f} | {value / cores / 60:.1f} | {source} |")
        verdict = "within" if total <= target_minutes * 60 else "over"
        lines += [f"| total added | {added:.0f} | {added / cores / 60:.1f} | |", "",
                  f"The projected whole run for {title} is {total / 60:.1f} minutes on {cores} cores, {verdict} "
                  f"the budget of {target_minutes} minutes."]
        totals.append(total)
    return lines, totals


CELL_KEYS = ("transients", "points", "table_points", "core_seconds")


def cell_lines(characterised, benches, models, label):
    """A table of each drawn cell's cost at each corner in the run LABEL: its characterisation
    from the characteriser's records, its upset bench from the bench's records, and signoff's
    models checks at both corners from MODELS, {cell: (core-seconds, source)}."""
    costs = {}
    for record in characterised:
        corner = record.get("corner")
        cells = record.get("cells")
        if not isinstance(corner, str) or not isinstance(cells, dict) or not cells:
            raise ValueError("characterisation record lacks its corner or cells")
        for cell, figures in cells.items():
            missing = [key for key in CELL_KEYS if not isinstance(figures.get(key), (int, float))]
            if missing:
                raise ValueError(f"characterisation record of {cell} at {corner} lacks {', '.join(missing)}")
            costs.setdefault((cell, corner), {})["char"] = figures
    for record in benches:
        key = (record.get("cell"), record.get("corner"))
        if key in costs:
            costs[key]["upset"] = record["core_seconds"]
    if not costs:
        raise ValueError("no characterisation record")
    lines = ["", "## Cost of each cell", "",
             f"In the first run above ({label}), the characteriser and the upset benches timed each cell's ngspice "
             "runs in core-seconds (the processor time of the runs themselves). A table point is one entry of a "
             "delay table. signoff's models checks (logic, liberty and arcs) judge the whole library at once, so "
             "each cell's share was measured apart, both corners together, as the source column says.",
             "", "| Cell | Corner | Transients | Core-seconds | Core-seconds a table point | Upset bench core-seconds "
             "| Models checks core-seconds, both corners | Source of the models checks |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |"]
    for (cell, corner), found in sorted(costs.items()):
        char = found["char"]
        if "upset" not in found:
            raise ValueError(f"no upset bench record of {cell} at {corner}")
        model, source = models.get(cell, (None, "not measured"))
        lines.append(f"| {cell} | {corner} | {char['transients']} | {char['core_seconds']:.1f} | "
                     f"{char['core_seconds'] / char['table_points']:.3f} | {found['upset']:.1f} | "
                     f"{'' if model is None else f'{model:.0f}'} | {source} |")
    return lines


def report(runs, target_minutes=60, benches=(), projection=None, characterised=()):
    """Markdown tables of timed runs; each run is (label, cores, entries)."""
    if not runs:
        raise ValueError("no run was timed")
    lines = [
        "<!-- Generated by `python -m ignis_carry.stage --report`; do not edit. -->",
        "",
        "# CI budget",
        "",
        f"The budget of CI is {target_minutes} minutes on a 2-core machine. "
        "Each table below is one run of `.ci/run` on a clean clone, timed stage by stage.",
    ]
    totals = []
    for label, cores, entries in runs:
        if not entries:
            raise ValueError(f"run {label!r} timed no stage")
        total = sum(entry["seconds"] for entry in entries)
        totals.append(total)
        lines += ["", f"## {label} ({cores} cores)", "",
                  "| Stage | Minutes | Exit |", "| --- | ---: | ---: |"]
        for entry in entries:
            lines.append(f"| {entry['stage']} | {entry['seconds'] / 60:.1f} | {entry['exit']} |")
        lines.append(f"| total | {total / 60:.1f} | |")
        verdict = "within" if total <= target_minutes * 60 else "over"
        lines += ["", f"The total is {total / 60:.1f} minutes, {verdict} the budget of {target_minutes} minutes."]
    if benches:
        lines += bench_lines(benches, runs[0][0])
    models = projection[2] if projection is not None else {}
    if characterised:
        lines += cell_lines(characterised, benches, models, runs[0][0])
    if projection is not None:
        about, rows, _ = projection
        label, cores, _ = runs[0]
        more, projected = projection_lines(label, cores, totals[0], about, rows, target_minutes)
        lines += more
        totals += projected
    return "\n".join(lines) + "\n", totals


def read_records(folder, kind):
    """Every JSON record in FOLDER."""
    records = []
    for path in sorted(Path(folder).glob("*.json")):
        try:
            records.append(json.loads(path.read_text()))
        except json.JSONDecodeError:
            raise ValueError(f"garbled {kind} record {path}") from None
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run and time one stage, or write the budget report")
    parser.add_argument("name", nargs="?")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    parser.add_argument("--report", metavar="OUT")
    parser.add_argument("--upset-dir", default="build/upset",
                        help="where the upset benches of the first run wrote their timing records")
    parser.add_argument("--run", action="append", nargs=3, metavar=("LABEL", "CORES", "LOG"),
                        help="a timed run to report (default: this run's build/ci_budget.json)")
    parser.add_argument("--char-dir", default="build/views/lib",
                        help="where the characteriser of the first run wrote its records")
    parser.add_argument("--projection", metavar="TOML",
                        help="[[add]] rows of core-seconds that the first run would add, for a projected total")
    args = parser.parse_args(argv)
    if args.report:
        runs = args.run or [("make test", str(len(os.sched_getaffinity(0))), str(LOG))]
        timed = []
        for label, cores, log in runs:
            if not Path(log).is_file():
                print(f"no timed stages in {log}", file=sys.stderr)
                return 1
            timed.append((label, int(cores), json.loads(Path(log).read_text())))
        try:
            benches = read_records(args.upset_dir, "upset bench")
            characterised = read_records(args.char_dir, "characterisation")
            projection = read_projection(args.projection) if args.projection else None
            text, totals = report(timed, benches=benches, projection=projection, characterised=characterised)
        except ValueError as error:
            print(f"CI budget report failed: {error}", file=sys.stderr)
            return 1
        Path(args.report).write_text(text)
        print(f"CI budget: {', '.join(f'{total / 60:.1f}' for total in totals)} minutes, written to {args.report}")
        return 0
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not args.name or not command:
        parser.error("give a stage name and its command")
    print(f"stage {args.name}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    code = subprocess.call(command)
    seconds = time.monotonic() - start
    record(args.name, seconds, code)
    print(f"stage {args.name}: {seconds:.1f} s, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
