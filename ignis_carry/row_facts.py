"""Row facts of a drawn cell"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from . import kit, spec

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"(-?\d+(?:\.\d+)?(?:e-?\d+)?)"

# The value text of each fact in the kit-facts table, as kit.py describes sg13g2_inv_1
PATTERNS = {
    "site": rf"(\w+), {NUMBER} x {NUMBER} um",
    "row_height": rf"{NUMBER} um",
    "rails": rf"{NUMBER} um wide, centred on y = {NUMBER} \(VSS\) and y = {NUMBER} um \(VDD\), "
             r"across the whole cell",
    "nwell": rf"y = {NUMBER} to {NUMBER} um, {NUMBER} um past the left side and {NUMBER} um past the right side",
    "psd_pmos": rf"y = {NUMBER} to {NUMBER} um, {NUMBER} um past the left side and {NUMBER} um past the right side",
    "psd_tap": rf"y = {NUMBER} to {NUMBER} um, {NUMBER} um past the left side and {NUMBER} um past the right side",
    "tap_strips": rf"y = {NUMBER} to {NUMBER} um \(VSS\) and {NUMBER} to {NUMBER} um \(VDD\), from side to side",
    "tap_contacts": rf"{NUMBER} um squares at a {NUMBER} um pitch, the first centred {NUMBER} um from the left side",
}


class RowFactsError(Exception):
    pass


def table_values(text, where="spec"):
    """The value column of the kit-facts table, by fact key."""
    try:
        block = spec.marked_block(text, spec.BEGIN, spec.END, where)
    except spec.SpecError as error:
        raise RowFactsError(str(error)) from None
    tables = block.split(".. list-table::")
    if len(tables) < 2:
        raise RowFactsError(f"{where}: the kit-facts block holds no table")
    rows = re.findall(r"^   \* - (.+)\n     - (.+)$", tables[1], re.MULTILINE)
    by_title = {title.strip(): value.strip() for title, value in rows}
    values = {}
    for key, title in kit.FACT_TITLES.items():
        if title not in by_title:
            raise RowFactsError(f"{where}: the kit-facts table has no row {title!r}")
        values[key] = by_title[title]
    return values


def spec_facts(path=spec.SPEC):
    """The kit facts that doc/spec.rst states, in um."""
    path = Path(path)
    if not path.is_file():
        raise RowFactsError(f"no spec file {path}")
    found = {}
    for key, text in table_values(path.read_text(), path).items():
        match = re.fullmatch(PATTERNS[key], text)
        if not match:
            raise RowFactsError(f"{path}: cannot read the {kit.FACT_TITLES[key]} fact from {text!r}")
        found[key] = match.groups()
    numbers = {key: tuple(float(value) for value in groups) for key, groups in found.items() if key != "site"}
    site, site_width, site_height = found["site"]
    vss_bottom, vss_top, vdd_bottom, vdd_top = numbers["tap_strips"]
    box = lambda values: (values[2], values[0], values[3], values[1])
    return {
        "site": site,
        "site_width": float(site_width),
        "site_height": float(site_height),
        "row_height": numbers["row_height"][0],
        "rail_width": numbers["rails"][0],
        "rail_centres": numbers["rails"][1:],
        "nwell": box(numbers["nwell"]),
        "psd_pmos": box(numbers["psd_pmos"]),
        "psd_tap": box(numbers["psd_tap"]),
        "tap_strips": ((0.0, vss_bottom, 0.0, vss_top), (0.0, vdd_bottom, 0.0, vdd_top)),
        "tap_contact_size": numbers["tap_contacts"][0],
        "tap_contact_pitch": numbers["tap_contacts"][1],
        "tap_contact_first": numbers["tap_contacts"][2],
    }


def to_dbu(values, dbu):
    """The facts in database units, as kit.row_differences takes them."""
    convert = lambda value: value if isinstance(value, str) else (
        tuple(convert(item) for item in value) if isinstance(value, tuple) else round(value / dbu))
    return {key: convert(value) for key, value in values.items()}


def supply_pins(layout, cell, layers):
    """The VSS and VDD pin rectangles of a cell's Metal1.pin shapes, in um, found by their labels."""
    pin_index = layout.find_layer(*layers["Metal1.pin"])
    if pin_index is None:
        return {}
    pieces = kdb.Region(cell.begin_shapes_rec(pin_index))
    pieces.merge()
    labels = []
    for short in ("Metal1.label", "Metal1.pin"):
        index = layout.find_layer(*layers[short])
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                labels.append((text.string, kdb.Point(text.x, text.y)))
    pins = {}
    for net in ("VSS", "VDD"):
        points = [point for name, point in labels if name == net]
        boxes = {polygon.bbox() for polygon in pieces.each() if polygon.is_box()
                 and any(polygon.bbox().contains(point) for point in points)}
        pins[net] = [("Metal1", (box.left * layout.dbu, box.bottom * layout.dbu,
                                 box.right * layout.dbu, box.top * layout.dbu)) for box in sorted(boxes)]
    return pins


def measure(gds, cell_name, facts):
    """Each row fact on which the cell in GDS differs from FACTS (in um), with the reason."""
    try:
        layout = kit.read_gds(gds)
    except kit.KitError as error:
        raise RowFactsError(str(error)) from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RowFactsError(f"{gds}: no cell {cell_name}")
    return measure_cell(layout, cell, facts)


def measure_cell(layout, cell, facts):
    layers = kit.layer_numbers()
    try:
        shapes = kit.CellShapes(layout, cell, layers)
    except kit.KitError as error:
        raise RowFactsError(str(error)) from None

    # Stand the GDS in for the LEF: the boundary's size on the stated site, the supplies' pin shapes
    macro = kit.Macro(cell.name, size=(shapes.width * layout.dbu, shapes.height * layout.dbu),
                      site=facts["site"], pins=supply_pins(layout, cell, layers))
    reference = to_dbu(facts, layout.dbu)
    found = kit.row_differences(shapes, macro, reference, facts["site"])

    # Hold the rails' drawn Metal1 inside the sides and the outer rail edges
    half = reference["rail_width"] // 2
    low, high = reference["rail_centres"]
    frame = kdb.Region(kdb.Box(0, low - half, shapes.width, high + half))
    outside = shapes.regions["Metal1"] - frame
    if not outside.is_empty() and "rails" not in found:
        spill = outside.bbox()
        um = lambda value: f"{value * layout.dbu:g}"
        found["rails"] = (f"Metal1 reaches {um(max(0, -spill.left))}/{um(max(0, spill.right - shapes.width))} "
                          f"past the left/right side and {um(max(0, low - half - spill.bottom))}/"
                          f"{um(max(0, spill.top - high - half))} past the VSS/VDD rail's outer edge")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.row_facts",
                                     description="Compare a drawn cell's row shapes with the kit facts")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--spec", type=Path, default=spec.SPEC)
    parser.add_argument("--gate", action="store_true", help="exit 2 when any fact differs")
    args = parser.parse_args(argv)
    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    try:
        print(f"reading the kit facts of {args.spec}")
        facts = spec_facts(args.spec)
        print(f"measuring {args.cell} in {gds}")
        differing = measure(gds, args.cell, facts)
    except RowFactsError as error:
        print(f"row facts: {error}", file=sys.stderr)
        return 1
    for key, title in kit.FACT_TITLES.items():
        print(f"{title}: {'differs, ' + differing[key] if key in differing else 'as the kit'}")
    print(f"facts_measured = {len(kit.FACT_TITLES)}")
    print(f"facts_differing = {len(differing)}")
    return 2 if args.gate and differing else 0


if __name__ == "__main__":
    sys.exit(main())
