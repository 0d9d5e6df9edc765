"""Layout route report"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from ignis_carry import cells, kit
from ignis_carry.layout import place
from ignis_carry.layout.route import RULES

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
        _require(record, ("sites", "columns", "target_sites", "width_um", "rule", "order", "widened_steps",
                          "steps"), path)
        for key in ("sites", "columns", "target_sites", "order", "steps"):
            if isinstance(record[key], bool) or not isinstance(record[key], int) or record[key] < 0:
                raise ReportError(f"{path}: {key} must be a whole number, not {record[key]!r}")
        if record["rule"] not in RULES:
            raise ReportError(f"{path}: rule {record['rule']!r} is not one of {', '.join(RULES)}")
        width = record["width_um"]
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise ReportError(f"{path}: width_um must be a length, not {width!r}")
        steps = record["widened_steps"]
        if not isinstance(steps, list) or not all(
                isinstance(item, list) and len(item) == 2 and isinstance(item[0], int)
                and not isinstance(item[0], bool) and 1 <= item[0] <= record["steps"]
                and isinstance(item[1], (int, float)) and item[1] > 0 for item in steps):
            raise ReportError(f"{path}: widened_steps must be [step, um] pairs within {record['steps']} steps")
        if record["rule"] != "cell's own setting" and (record["rule"] == "densest pitch") != (not steps):
            raise ReportError(f"{path}: rule {record['rule']!r} does not match {len(steps)} widened steps")
    return record


# Kit cells set beside each drawn cell, and the kit's XOR, XNOR and mux cells for scale
KIT_SCALE = ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_mux2_2")


def gate_columns(layout, cell_name, layers=None):
    """Gate columns of a cell in a GDS: the more of its NMOS and PMOS gates, each gate being
    GatPoly over Activ, PMOS where it touches NWell."""
    layers = layers or kit.layer_numbers()
    cell = layout.cell(cell_name)
    if cell is None:
        raise ReportError(f"no cell {cell_name} in the layout")

    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    gates = (region("GatPoly") & region("Activ")).merged()
    pmos = gates.interacting(region("NWell")).count()
    nmos = gates.count() - pmos
    boundary = region("prBoundary").bbox()
    if boundary.empty() or not gates.count():
        raise ReportError(f"{cell_name}: no boundary or no gate in the layout")
    return max(nmos, pmos), round(boundary.width() * layout.dbu, 3)


def per_column(width, columns):
    """um a gate column, in the target's form: the width less 0.48 um over the columns."""
    return (width - place.EDGES_UM) / columns


def kit_widths(names, gds=None):
    """Sites, gate columns and um a column of kit cells, from the kit's GDS."""
    layout = kit.read_gds(gds or kit.kit_paths().gds)
    rows = {}
    for name in names:
        columns, width = gate_columns(layout, name)
        rows[name] = {"cell": name, "columns": columns, "width_um": width,
                      "sites": int(round(width / place.SITE_WIDTH)), "per_column": per_column(width, columns)}
    return rows


def width_rows(route_records):
    """Gate columns, target and drawn width of each drawn cell, in sites and um a column."""
    rows = []
    for name, record in route_records.items():
        if record["route"] != "klayout.db":
            continue
        rows.append({"cell": name, "columns": record["columns"], "target": record["target_sites"],
                     "sites": record["sites"], "over": record["sites"] - record["target_sites"],
                     "width_um": record["width_um"], "per_column": per_column(record["width_um"], record["columns"]),
                     "rule": record["rule"], "order": record["order"],
                     "widened": len(record["widened_steps"]), "steps": record["steps"],
                     "own_setting": record["rule"] == "cell's own setting"})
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


def render(names, lclayout_records, route_records, kit_rows=None, nearest_kit=None):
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
        kit_rows = kit_rows or {}
        nearest_kit = nearest_kit or {}
        lines += ["## Width", "",
                  "Each cell may be at most its gate columns times 0.55 um plus 0.48 um wide, rounded up to",
                  "whole sites; um a gate column is the width less 0.48 um over the gate columns, the same",
                  "form as the target's 0.55 um. The klayout.db route steps the columns at the contacted",
                  "pitch, and closer over a shared diffusion with no contact. Where a round of routing",
                  "leaves clashes, it widens only the column steps beside them and routes again; once the",
                  "clashes stand only on steps already widened, it widens every column step in turn with",
                  "eight net orders. The rule column says which of these closed the cell.", ""]
        rows = []
        for row in widths:
            nearest = [kit_rows[name] for name in nearest_kit.get(row["cell"], []) if name in kit_rows]
            rows.append([row["cell"], row["columns"], row["target"], row["sites"],
                         f"{row['over']} sites over" if row["over"] > 0 else "met",
                         f"{row['width_um']:.2f}", f"{row['per_column']:.3f}", row["rule"],
                         f"{row['widened']} of {row['steps']}", row["order"],
                         "; ".join(f"{item['cell']}: {item['sites']} sites, {item['columns']} columns, "
                                   f"{item['per_column']:.3f} um" for item in nearest) or "none in the kit"])
        lines += _table(["Cell", "Gate columns", "Target (sites)", "Drawn (sites)", "Target", "Width (um)",
                         "um a gate column", "Rule that closed it", "Steps widened", "Net order",
                         "Nearest kit cell"], rows)
        worst = widest_miss(widths)
        if worst is None:
            lines += ["Every cell meets its width target.", ""]
        else:
            lines += [f"The widest miss is {worst['cell']}, {worst['over']} sites over its target.", ""]
        scale = [kit_rows[name] for name in KIT_SCALE if name in kit_rows]
        if scale:
            lines += ["The kit's XOR, XNOR and mux cells, measured the same way on the kit's GDS:", ""]
            lines += _table(["Kit cell", "Gate columns", "Sites", "Width (um)", "um a gate column"],
                            [[item["cell"], item["columns"], item["sites"], f"{item['width_um']:.2f}",
                              f"{item['per_column']:.3f}"] for item in scale])
        own = [route_records[row["cell"]] for row in widths if row["own_setting"]]
        lines += ["Cells routed from their own `[route]` setting instead of the default rule: " +
                  ("; ".join(f"{item['cell']} ({item.get('setting_reason', 'no reason given')})" for item in own)
                   if own else "none") + ".", ""]
        for row in widths:
            steps = route_records[row["cell"]]["widened_steps"]
            widths_um = {um for _, um in steps}
            if steps and len(steps) == row["steps"] and len(widths_um) == 1:
                lines += [f"Widened steps of {row['cell']}: every step, by {steps[0][1]:.3f} um.", ""]
            elif steps:
                lines += [f"Widened steps of {row['cell']} (step N joins positions N-1 and N, um): " +
                          ", ".join(f"{step} ({um:.3f})" for step, um in steps) + ".", ""]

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


def write_report(names=None, lclayout_dir=LCLAYOUT_DIR, layout_dir=LAYOUT_DIR, output=REPORT, cells_dir=None):
    names = list(names or cells.DRAWN)
    lclayout_records = {name: load_lclayout(name, lclayout_dir) for name in names}
    route_records = {name: record for name in names if (record := load_route(name, layout_dir)) is not None}
    nearest_kit = {name: list(cells.load(name, cells_dir).get("kit_nearest", [])) for name in names}
    kit_names = sorted({item for items in nearest_kit.values() for item in items} | set(KIT_SCALE))
    text = render(names, lclayout_records, route_records, kit_widths(kit_names), nearest_kit)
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
