"""lclayout route"""
import argparse
import json
import os
import platform
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from ignis_carry import cells, kit

ROOT = cells.ROOT
BUILD = ROOT / "build" / "lclayout"
TECH = ROOT / "tech" / "sg13g2_lclayout.py"

# Limit the router and placer by counts
ROUTE_MAX_ITERATIONS = 200
PLACE_MAX_CANDIDATES = 1
HASH_SEED = "0"

# Try GatPoly and Metal1 alone before Metal2
RUNS = (
    ("metal1", "no", "GatPoly and Metal1"),
    ("metal2", "yes", "GatPoly, Metal1 and Metal2"),
)

# Rules on the layers that the finishing pass draws (taps, wells, implants)
FINISHING_RULES = re.compile(r"^(LU|NW|pSD|nSD|nSDB|PWB)\.")

MODELS = {"sg13_lv_nmos": ("NMOS", 0), "sg13_lv_pmos": ("PMOS", 1)}


class RouteError(Exception):
    pass


# Write the lclayout netlist

def split_fingers(schematic):
    """One record per finger, named DEVICE for ng=1 and DEVICE.N for ng>1."""
    fingers = []
    for device in schematic["devices"]:
        if device["model"] not in MODELS:
            raise RouteError(f"{device['name']}: model {device['model']} is not a core device")
        if device["m"] != 1:
            raise RouteError(f"{device['name']}: m={device['m']} is not supported, use ng")
        kind, row = MODELS[device["model"]]
        count = device["ng"]
        for index in range(1, count + 1):
            name = device["name"] if count == 1 else f"{device['name']}.{index}"
            # KLayout's SPICE reader upper-cases net names, so the placement must too
            fingers.append({
                "name": name, "netlist_name": name.replace(".", "_"), "kind": kind, "row": row,
                "drain": device["drain"].upper(), "gate": device["gate"].upper(),
                "source": device["source"].upper(), "bulk": device["bulk"].upper(),
                "w": device["w"] / count, "l": device["l"],
            })
    return fingers


def write_netlist(name, schematic, fingers, path):
    ports = " ".join(port.upper() for port in schematic["ports"])
    lines = [f"* {name} for lclayout, one transistor per finger", f".SUBCKT {name} {ports}"]
    for finger in fingers:
        lines.append(f"{finger['netlist_name']} {finger['drain']} {finger['gate']} {finger['source']} "
                     f"{finger['bulk']} {finger['kind']} W={finger['w'] * 1e6:.4f}u L={finger['l'] * 1e6:.4f}u")
    lines += [".ENDS", ""]
    Path(path).write_text("\n".join(lines))


# Place the fingers

def read_columns(name, cells_dir=None):
    base = Path(cells_dir) if cells_dir else cells.CELLS_DIR
    path = base / name / f"{name}.toml"
    if not path.is_file():
        raise RouteError(f"no cell description {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    columns = data.get("placement", {}).get("columns")
    if not columns:
        raise RouteError(f"{path}: no [placement] columns")
    return columns


def _orientations(finger):
    if finger is None:
        return [(None, None)]
    return [(finger["source"], finger["drain"]), (finger["drain"], finger["source"])]


def _breaks(previous, current):
    for (_, right), (left, _) in zip(previous, current):
        if right is not None and left is not None and right != left:
            return 1
    return 0


def place(columns, fingers):
    """Gate columns with an orientation for each finger and empty columns where diffusion breaks.

    Both rows share the column index, so a break in either row costs an empty
    column in both. The orientations are chosen to need the fewest breaks.
    """
    by_name = {finger["name"]: finger for finger in fingers}
    used, rows = [], []
    for index, column in enumerate(columns):
        pair = []
        for kind, row in (("nmos", 0), ("pmos", 1)):
            name = column.get(kind)
            finger = None
            if name is not None:
                if name not in by_name:
                    raise RouteError(f"column {index}: no finger {name} in the schematic")
                finger = by_name[name]
                if finger["row"] != row:
                    raise RouteError(f"column {index}: {name} is not {kind.upper()}")
                used.append(name)
            pair.append(finger)
        rows.append(pair)
    missing = sorted(set(by_name) - set(used))
    repeated = sorted({name for name in used if used.count(name) > 1})
    if missing or repeated:
        raise RouteError(f"placement misses {missing} and repeats {repeated}")

    # Fewest breaks over the joint orientation of both rows
    def choices(pair):
        return [(first, second) for first in _orientations(pair[0]) for second in _orientations(pair[1])]

    best = {choice: (0, [choice]) for choice in choices(rows[0])}
    for pair in rows[1:]:
        step = {}
        for choice in choices(pair):
            cost, path = min(((cost + _breaks(path[-1], choice), path) for cost, path in best.values()),
                             key=lambda item: item[0])
            step[choice] = (cost, path + [choice])
        best = step
    _, path = min(best.values(), key=lambda item: item[0])

    placed, x = [], 0
    for index, (pair, choice) in enumerate(zip(rows, path)):
        if index and _breaks(path[index - 1], choice):
            x += 1
        for finger, (left, right) in zip(pair, choice):
            if finger is not None:
                placed.append({"name": finger["name"], "netlist_name": finger["netlist_name"], "x": x,
                               "y": finger["row"], "nets": [left, finger["gate"], right]})
        x += 1
    return placed


def _device_name(item):
    # KLayout's SPICE reader drops the element letter M from device names
    return item["netlist_name"][1:]


def write_placement(name, placed, path):
    data = {
        "placement_file_version": "0.0",
        "description": f"fixed transistor placement of {name} from its cell description",
        "cell_name": name,
        "transistor_locations": {_device_name(item): [item["x"], item["y"]] for item in placed},
        "transistor_nets": {_device_name(item): item["nets"] for item in placed},
    }
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


# Run lclayout

def allow_polygon_addition():
    """Let Region += polygon work again under KLayout 0.30.

    lclayout 0.0.18 fills notches one polygon at a time with Region += polygon,
    which KLayout 0.30 refuses because the polygons now carry properties. The
    addition is routed to Region.insert, which does the same.
    """
    add = kdb.Region.__iadd__
    if getattr(add, "ignis_polygon_addition", False):
        return

    def add_shape(region, other):
        if isinstance(other, (kdb.Polygon, kdb.PolygonWithProperties)):
            region.insert(other)
            return region
        return add(region, other)

    add_shape.ignis_polygon_addition = True
    kdb.Region.__iadd__ = add_shape


def run_lclayout(arguments):
    """lclayout's own command line, with the KLayout 0.30 fix."""
    from lclayout import standalone

    allow_polygon_addition()
    sys.argv = ["lclayout"] + list(arguments)
    standalone.main()


def lclayout_command(name, netlist, placement, output_dir, log):
    # Run with address randomisation off. lclayout keeps routing nodes and
    # transistors in sets of tuples that hold None, and under Python 3.11
    # hash(None) is the object's address, so the routing changed from run to run.
    if shutil.which("setarch") is None:
        raise RouteError("setarch is needed to run lclayout repeatably")
    return ["setarch", platform.machine(), "-R",
            sys.executable, "-m", "ignis_carry.layout.lclayout_run", "--as-lclayout",
            "--cell", name, "--netlist", str(netlist), "--tech", str(TECH),
            "--output-dir", str(output_dir), "--placement-file", str(placement),
            "--placer", "flat", "--signal-router", "dijkstra",
            "--route-max-iter", str(ROUTE_MAX_ITERATIONS),
            "--place-max-candidates", str(PLACE_MAX_CANDIDATES),
            "--log", str(log)]


def _relative(path):
    try:
        return str(Path(os.path.abspath(path)).relative_to(ROOT))
    except ValueError:
        return str(path)


def _shell(command, environment=None):
    words = [shlex.quote(_relative(part) if "/" in part else part) for part in command]
    prefix = [f"{key}={value}" for key, value in (environment or {}).items()]
    return " ".join(prefix + words)


def _failure(log, output):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    messages = [line.split(": ", 1)[-1].strip() for line in text.splitlines()
                if " ERROR: " in line or "Failed to route:" in line]
    if messages:
        return "; ".join(dict.fromkeys(messages[-3:]))
    tail = [line for line in output.splitlines() if line.strip()]
    return tail[-1] if tail else "lclayout stopped without a message"


# Run the kit's DRC deck

def drc_command(gds, name, run_dir):
    paths = kit.kit_paths()
    script = paths.drc_dir / "run_drc.py"
    if not script.is_file():
        raise RouteError(f"no DRC runner {script}")
    return [sys.executable, str(script), f"--path={gds}", f"--topcell={name}", f"--run_dir={run_dir}",
            "--no_density", f"--drc_json={paths.rule_table}", "--run_mode=flat"]


def read_violations(run_dir):
    """Violation count per rule over every report database of a DRC run."""
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if not reports:
        raise RouteError(f"no DRC report in {run_dir}")
    counts = {}
    for report in reports:
        database = krdb.ReportDatabase("")
        try:
            database.load(str(report))
        except RuntimeError as error:
            raise RouteError(f"{report}: {error}") from None
        categories = list(database.each_category())
        if not categories:
            raise RouteError(f"{report}: no rule categories, the DRC run did not finish")
        for category in categories:
            if category.num_items():
                counts[category.name()] = counts.get(category.name(), 0) + category.num_items()
    return dict(sorted(counts.items()))


def run_drc(gds, name, run_dir):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    command = drc_command(gds, name, run_dir)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run_dir.parent / f"{run_dir.name}.out").write_text(result.stdout + result.stderr)
    violations = read_violations(run_dir)
    finishing = {rule: count for rule, count in violations.items() if FINISHING_RULES.match(rule)}
    return {
        "command": _shell(command),
        "violations": violations,
        "lclayout_rules": {rule: count for rule, count in violations.items() if rule not in finishing},
        "finishing_rules": finishing,
    }


# Count drain and source contacts

def contact_capacity(width_nm, rules):
    """Contacts that fit in one column along a diffusion of the given width (Cnt.a, Cnt.b, Cnt.c)."""
    size, space, enclosure = (round(rules[key] * 1000) for key in ("Cnt_a", "Cnt_b", "Cnt_c"))
    usable = width_nm - 2 * enclosure
    if usable < size:
        return 0
    return (usable - size) // (size + space) + 1


def gate_pitch_nm():
    # Gat.a plus twice Cnt.f plus Cnt.a, as in the technology file
    rules = kit.rule_table()
    return round(1000 * (rules["Gat_a"] + 2 * rules["Cnt_f"] + rules["Cnt_a"]))


def series_nets(placed, ports):
    """Nets that are only the shared diffusion of two gates in series, so need no contact."""
    sides, gates = {}, set()
    for item in placed:
        left, gate, right = item["nets"]
        gates.add(gate)
        sides.setdefault(left, []).append((item["y"], item["x"], "left"))
        sides.setdefault(right, []).append((item["y"], item["x"], "right"))
    series = set()
    for net, places in sides.items():
        if net in gates or net in ports or len(places) != 2:
            continue
        (row, column, side), (other_row, other_column, other_side) = sorted(places)
        if row == other_row and other_column == column + 1 and (side, other_side) == ("right", "left"):
            series.add(net)
    return series


def count_contacts(gds, name, placed=(), gate_pitch=None, ports=()):
    """Placed and required contacts of every drain and source region of a cell.

    A region's net comes from the placement: the right net of the finger on its
    left and the left net of the finger on its right. A net that is only the
    shared diffusion of two gates in series needs no contact, as in the kit cells.
    """
    layers = kit.layer_numbers()
    rules = kit.rule_table()
    layout = kit.read_gds(gds)
    cell = layout.cell(name)
    if cell is None:
        raise RouteError(f"{gds}: no cell {name}")
    per_nm = round(0.001 / layout.dbu)

    def region(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            return kdb.Region()
        merged = kdb.Region(cell.begin_shapes_rec(index))
        merged.merge()
        return merged

    active, poly, contacts = region("Activ"), region("GatPoly"), region("Cont")
    gates = active & poly
    if gates.is_empty():
        raise RouteError(f"{gds}: no gates found")
    diffusions = (active - poly).interacting(gates.sized(1))
    middle = cell.bbox().center().y

    by_gate = {}
    if placed:
        if not gate_pitch:
            raise RouteError("the gate pitch is needed to match regions with the placement")
        for item in placed:
            by_gate[((item["x"] + 1) * gate_pitch * per_nm, item["y"])] = item
    series = series_nets(placed, {port.upper() for port in ports}) if placed else set()

    records = []
    for polygon in diffusions.each():
        box = polygon.bbox()
        piece = kdb.Region(polygon)
        row = 1 if box.center().y > middle else 0
        neighbours, nets = [], set()
        for gate in gates.interacting(piece.sized(1)).each():
            centre = gate.bbox().center().x
            item = by_gate.get((centre, row))
            if item is None:
                continue
            neighbours.append(item["name"])
            nets.add(item["nets"][2] if centre < box.center().x else item["nets"][0])
        if placed and len(nets) != 1:
            raise RouteError(f"{name}: diffusion at x = {box.center().x * layout.dbu:.3f} um "
                             f"matches nets {sorted(nets)}")
        net = nets.pop() if nets else None
        width = round(box.height() / per_nm)
        capacity = contact_capacity(width, rules)
        required = 0 if net in series else capacity
        placed_count = (contacts & piece).count()
        records.append({
            "net": net,
            "next_to": sorted(neighbours),
            "x_um": round(box.center().x * layout.dbu, 3),
            "y_um": [round(box.bottom * layout.dbu, 3), round(box.top * layout.dbu, 3)],
            "width_um": round(width / 1000, 3),
            "series_node": net in series,
            "placed": placed_count,
            "required": required,
            "shortfall": max(0, required - placed_count),
        })
    records.sort(key=lambda record: (record["y_um"][0] > middle * layout.dbu, record["x_um"]))
    return records


def metal2_nets(gds, name):
    """Nets that lclayout routed on Metal2, from the net labels it leaves on every shape."""
    layout = kit.read_gds(gds)
    cell = layout.cell(name)
    if cell is None:
        raise RouteError(f"{gds}: no cell {name}")
    index = layout.find_layer(*kit.layer_numbers()["Metal2"])
    if index is None:
        return []
    return sorted({shape.text_string for shape in cell.shapes(index).each() if shape.is_text()})


# Route one cell

def run_variant(name, variant, folder, netlist, placement, placed, ports, net_names):
    key, metal2, layers = variant
    folder.mkdir(parents=True, exist_ok=True)
    log, gds = folder / f"{name}.log", folder / f"{name}.gds"
    for stale in (log, gds):
        stale.unlink(missing_ok=True)
    command = lclayout_command(name, netlist, placement, folder, log)
    # lclayout walks sets of net names too, so the string hash seed is fixed as well
    environment = {"IGNIS_LCLAYOUT_METAL2": metal2, "PYTHONHASHSEED": HASH_SEED, "OMP_NUM_THREADS": "1"}
    print(f"{name}: lclayout on {layers}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **environment))
    (folder / f"{name}.lclayout.out").write_text(result.stdout + result.stderr)
    finished = result.returncode == 0 and gds.is_file()
    run = {
        "run": key,
        "layers": layers,
        "command": _shell(command, {"IGNIS_LCLAYOUT_METAL2": metal2, "PYTHONHASHSEED": HASH_SEED}),
        "finished": finished,
        "returncode": result.returncode,
    }
    if not finished:
        run["failure"] = _failure(log, result.stdout + result.stderr)
        print(f"{name}: lclayout on {layers} did not finish: {run['failure']}")
        return run
    run["gds"] = _relative(gds)

    print(f"{name}: running the kit's DRC deck")
    run["drc"] = run_drc(gds, name, folder / "drc")
    regions = count_contacts(gds, name, placed, gate_pitch_nm(), ports)
    for item in regions:
        item["net"] = net_names.get(item["net"], item["net"])
    run["contacts"] = {
        "placed": sum(item["placed"] for item in regions),
        "required": sum(item["required"] for item in regions),
        "shortfall": sum(item["shortfall"] for item in regions),
        "regions": len(regions),
        "regions_short": sum(1 for item in regions if item["shortfall"]),
        "short": [item for item in regions if item["shortfall"]],
    }
    run["metal2_nets"] = sorted(net_names.get(net, net) for net in metal2_nets(gds, name))
    drc, contacts = run["drc"], run["contacts"]
    print(f"{name}: {sum(drc['lclayout_rules'].values())} DRC violations in {len(drc['lclayout_rules'])} "
          f"device and wiring rules, {sum(drc['finishing_rules'].values())} left to the finishing pass, "
          f"{contacts['shortfall']} contacts short in {contacts['regions_short']} of {contacts['regions']} "
          f"drains and sources")
    return run


def missed(run):
    """What a run left undone, one line per rule."""
    if not run["finished"]:
        return [f"did not finish: {run['failure']}"]
    lines = [f"{rule}: {count}" for rule, count in run["drc"]["lclayout_rules"].items()]
    if run["contacts"]["shortfall"]:
        contacts = run["contacts"]
        lines.append(f"drain contacts: {contacts['shortfall']} short in {contacts['regions_short']} "
                     f"of {contacts['regions']} drains and sources")
    return lines


def run_cell(name, output_dir=BUILD):
    output_dir = Path(output_dir)
    output_dir.mkdir(parents=True, exist_ok=True)
    schematic = cells.read_cdl(cells.cell_dir(name) / f"{name}.cdl")
    if schematic["name"] != name:
        raise RouteError(f"schematic names {schematic['name']}, not {name}")
    fingers = split_fingers(schematic)
    placed = place(read_columns(name), fingers)
    netlist = output_dir / f"{name}.sp"
    placement = output_dir / f"{name}.placement.json"
    write_netlist(name, schematic, fingers, netlist)
    write_placement(name, placed, placement)
    columns = 1 + max(item["x"] for item in placed)
    print(f"{name}: {len(fingers)} fingers in {columns} columns")

    # Report nets by their schematic names, not lclayout's upper-case ones
    net_names = {net.upper(): net for device in schematic["devices"]
                 for net in (device["drain"], device["gate"], device["source"])}
    runs = [run_variant(name, variant, output_dir / "runs" / name / variant[0], netlist, placement,
                        placed, schematic["ports"], net_names)
            for variant in RUNS]

    # Keep the first run that finished, GatPoly and Metal1 alone before Metal2
    chosen = next((run for run in runs if run["finished"]), None)
    final = output_dir / f"{name}.gds"
    final.unlink(missing_ok=True)
    if chosen:
        shutil.copyfile(ROOT / chosen["gds"], final)
    record = {
        "cell": name,
        "fingers": len(fingers),
        "columns": columns,
        "route_max_iterations": ROUTE_MAX_ITERATIONS,
        "place_max_candidates": PLACE_MAX_CANDIDATES,
        "finished": chosen is not None,
        "chosen_run": chosen["run"] if chosen else None,
        "gds": _relative(final) if chosen else None,
        "clean": bool(chosen) and not missed(chosen),
        "runs": runs,
    }
    (output_dir / f"{name}.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"{name}: wrote {_relative(output_dir / f'{name}.json')}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make cells with lclayout and judge the result")
    parser.add_argument("cells", nargs="*", default=cells.DRAWN)
    parser.add_argument("--output-dir", default=str(BUILD))
    args = parser.parse_args(argv)
    for name in args.cells:
        run_cell(name, args.output_dir)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--as-lclayout"]:
        run_lclayout(sys.argv[2:])
        sys.exit(0)
    try:
        main()
    except (RouteError, kit.KitError, cells.CellError) as error:
        sys.exit(f"lclayout_run: {error}")
