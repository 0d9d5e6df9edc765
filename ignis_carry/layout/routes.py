"""Layout route report"""
import argparse
import json
import sys
from pathlib import Path

from ignis_carry import cells

ROOT = cells.ROOT
LCLAYOUT_DIR = ROOT / "build" / "lclayout"
LAYOUT_DIR = ROOT / "build" / "layout"
REPORT = ROOT / "doc" / "reports" / "layout_routes.md"
COMMAND = "python -m ignis_carry.layout.routes"
ROUTES = ("lclayout", "klayout.db")


class ReportError(Exception):
    pass


def _load(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def _require(data, keys, path):
    if not isinstance(data, dict):
        raise ReportError(f"{path}: expected a JSON object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")


def load_lclayout(name, folder=LCLAYOUT_DIR):
    path = Path(folder) / f"{name}.json"
    if not path.is_file():
        raise ReportError(f"no lclayout record {path}, run the lclayout route first")
    record = _load(path)
    _require(record, ("cell", "finished", "clean", "chosen_run", "runs", "route_max_iterations"), path)
    if record["cell"] != name:
        raise ReportError(f"{path}: record is for {record['cell']}, not {name}")
    if not record["runs"]:
        raise ReportError(f"{path}: no runs")
    for run in record["runs"]:
        _require(run, ("run", "layers", "command", "finished"), path)
        _require(run, ("drc", "contacts", "metal2_nets") if run["finished"] else ("failure",), path)
        if run["finished"]:
            _require(run["drc"], ("lclayout_rules", "finishing_rules"), path)
            _require(run["contacts"], ("placed", "required", "shortfall", "regions", "regions_short", "short"), path)
    chosen = [run for run in record["runs"] if run["run"] == record["chosen_run"]]
    if record["finished"] != bool(chosen):
        raise ReportError(f"{path}: chosen run {record['chosen_run']} does not match finished")
    return record


def load_route(name, folder=LAYOUT_DIR):
    """The klayout.db route record of a cell, or None where there is none."""
    path = Path(folder) / f"{name}.route.json"
    if not path.is_file():
        return None
    record = _load(path)
    _require(record, ("cell", "route", "reason"), path)
    if record["cell"] != name:
        raise ReportError(f"{path}: record is for {record['cell']}, not {name}")
    if record["route"] not in ROUTES:
        raise ReportError(f"{path}: route {record['route']!r} is not one of {', '.join(ROUTES)}")
    if record["route"] == "klayout.db":
        _require(record, ("sites", "columns", "target_sites", "spread_um", "order"), path)
        for key in ("sites", "columns", "target_sites", "order"):
            if isinstance(record[key], bool) or not isinstance(record[key], int) or record[key] < 0:
                raise ReportError(f"{path}: {key} must be a whole number, not {record[key]!r}")
    return record


def width_rows(route_records):
    """Gate columns, target and drawn width of each drawn cell, in sites."""
    rows = []
    for name, record in route_records.items():
        if record["route"] != "klayout.db":
            continue
        rows.append({"cell": name, "columns": record["columns"], "target": record["target_sites"],
                     "sites": record["sites"], "over": record["sites"] - record["target_sites"],
                     "spread_um": record["spread_um"], "order": record["order"]})
    return rows


def widest_miss(rows):
    """The row furthest over its target, or None when every cell meets it."""
    missing = [row for row in rows if row["over"] > 0]
    if not missing:
        return None
    return max(missing, key=lambda row: (row["over"], row["cell"]))


def missed(run):
    if not run["finished"]:
        return [f"did not finish ({run['failure']})"]
    items = [f"{rule} ({count})" for rule, count in run["drc"]["lclayout_rules"].items()]
    contacts = run["contacts"]
    if contacts["shortfall"]:
        items.append(f"drain contacts ({contacts['shortfall']} short)")
    return items


def _join(items):
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def _run_of(record):
    chosen = [run for run in record["runs"] if run["run"] == record["chosen_run"]]
    return chosen[0] if chosen else record["runs"][-1]


def summary(lclayout, route):
    """Route and reason for one cell."""
    run = _run_of(lclayout)
    misses = missed(run)
    if not run["finished"]:
        lclayout_text = f"lclayout run `{run['run']}` {misses[0]}"
    else:
        lclayout_text = f"lclayout run `{run['run']}` missed {_join(misses)}" if misses else ""
    if route is None:
        if lclayout["clean"]:
            return "lclayout", f"lclayout run `{run['run']}` met every device and wiring rule with full contacts"
        return "none yet", lclayout_text
    if route["route"] == "klayout.db":
        if lclayout["clean"]:
            return "klayout.db", f"{route['reason']} (lclayout run `{run['run']}` had met every rule)"
        return "klayout.db", f"{route['reason']}; {lclayout_text}"
    if not lclayout["clean"]:
        raise ReportError(f"{lclayout['cell']}: route record says lclayout, but {lclayout_text}")
    return "lclayout", route["reason"]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def _counts(rules):
    return ", ".join(f"{rule} ({count})" for rule, count in rules.items()) or "none"


def render(names, lclayout_records, route_records):
    lines = [
        f"<!-- Generated by `{COMMAND}` (make lclayout). Do not edit. -->",
        "# Layout routes",
        "",
        f"This report is generated by `{COMMAND}` from the lclayout records in build/lclayout",
        "and the klayout.db route records in build/layout.",
        "",
        "A cell is drawn by lclayout when lclayout meets every device and wiring rule of the kit's",
        "DRC deck and gives every drain and source as many contacts as its width holds. Otherwise",
        "the cell is drawn by the klayout.db route from the same placement. Rules on the layers that",
        "the finishing pass draws (taps, NWell, pSD) are listed apart, because lclayout's output is",
        "checked before that pass.",
        "",
    ]
    rows = []
    for name in names:
        route, reason = summary(lclayout_records[name], route_records.get(name))
        rows.append([name, route, reason])
    lines += _table(["Cell", "Route", "Reason"], rows)

    widths = width_rows({name: route_records[name] for name in names if name in route_records})
    if widths:
        lines += ["## Width", "",
                  "Each cell may be at most its gate columns times 0.55 um plus 0.48 um wide, rounded up to",
                  "whole sites. The klayout.db route steps the columns at the contacted pitch, and closer over",
                  "a shared diffusion with no contact. Where it cannot close the routing, it widens every",
                  "column step and tries again, and the cell's description records the widening and net",
                  "order that closed it.", ""]
        rows = [[row["cell"], row["columns"], row["target"], row["sites"],
                 f"{row['over']} sites over" if row["over"] > 0 else "met",
                 f"{row['spread_um']:.3f}", row["order"]] for row in widths]
        lines += _table(["Cell", "Gate columns", "Target (sites)", "Drawn (sites)", "Target",
                         "Column steps widened by (um)", "Net order"], rows)
        worst = widest_miss(widths)
        if worst is None:
            lines += ["Every cell meets its width target.", ""]
        else:
            lines += [f"The widest miss is {worst['cell']}, {worst['over']} sites over its target.", ""]

    for name in names:
        record = lclayout_records[name]
        lines += [f"## {name}", ""]
        lines += [f"lclayout placed {record.get('fingers', '?')} fingers in {record.get('columns', '?')} gate "
                  f"columns from the cell's placement. Each run was limited to {record['route_max_iterations']} "
                  f"routing iterations and one placement.", ""]
        rows = []
        for run in record["runs"]:
            if run["finished"]:
                contacts = run["contacts"]
                rows.append([f"`{run['run']}`", run["layers"], "yes", _counts(run["drc"]["lclayout_rules"]),
                             _counts(run["drc"]["finishing_rules"]),
                             f"{contacts['placed']} of {contacts['required']}",
                             ", ".join(run["metal2_nets"]) or "none"])
            else:
                rows.append([f"`{run['run']}`", run["layers"], f"no: {run['failure']}", "", "", "", ""])
        lines += _table(["Run", "Layers", "Finished", "Device and wiring rules failed",
                         "Left to the finishing pass", "Contacts placed of required", "Nets on Metal2"], rows)
        lines += ["The runs were made with these commands:", ""]
        lines += [f"- `{run['run']}`: `{run['command']}`" for run in record["runs"]]
        lines += [""]
        run = _run_of(record)
        if run["finished"] and run["contacts"]["short"]:
            lines += [f"Drains and sources short of contacts in run `{run['run']}`:", ""]
            rows = [[item["net"], ", ".join(item["next_to"]), item["width_um"], item["placed"], item["required"]]
                    for item in run["contacts"]["short"]]
            lines += _table(["Net", "Next to", "Width (um)", "Placed", "Required"], rows)
        route = route_records.get(name)
        if route is not None:
            lines += [f"The route record says {route['route']}: {route['reason']}.", ""]
            if "metal2_nets" in route:
                nets = ", ".join(route["metal2_nets"]) or "none"
                lines += [f"Nets on Metal2 in the {route['route']} layout: {nets}.", ""]
    return "\n".join(lines)


def write_report(names=None, lclayout_dir=LCLAYOUT_DIR, layout_dir=LAYOUT_DIR, output=REPORT):
    names = list(names or cells.DRAWN)
    lclayout_records = {name: load_lclayout(name, lclayout_dir) for name in names}
    route_records = {name: record for name in names if (record := load_route(name, layout_dir)) is not None}
    text = render(names, lclayout_records, route_records)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the layout route report")
    parser.add_argument("cells", nargs="*", default=cells.DRAWN)
    parser.add_argument("--output", default=str(REPORT))
    args = parser.parse_args(argv)
    print(f"reading route records of {', '.join(args.cells)}")
    write_report(args.cells, output=args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"routes: {error}")
