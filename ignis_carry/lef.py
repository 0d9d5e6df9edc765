"""LEF abstract writer"""
import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ignis_carry import cells, kit
from ignis_carry.rules import RuleError, rule

SITE = "CoreSite"
NM_PER_UM = 1000

# The block's router must lay its tracks on this same grid, with the core origin on it.
TRACK_X = 480
TRACK_Y = 420
MIN_ACCESS = 2

LAYERS = {
    "metal1": "Metal1",
    "pin": "Metal1.pin",
    "label": "Metal1.label",
    "via1": "Via1",
    "metal2": "Metal2",
    "boundary": "prBoundary",
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class ViaRules:
    cut: int
    enclosure: int
    endcap: int
    metal1_space: int
    metal2_space: int


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    region: kdb.Region
    rects: list
    access: list = field(default_factory=list)


@dataclass
class Abstract:
    cell: str
    source: str
    site: str
    width: int
    height: int
    pins: list
    metal1_obs: list
    metal2_obs: list


def nm(value_um):
    return round(value_um * NM_PER_UM)


def um(value_nm):
    return f"{value_nm / NM_PER_UM:.3f}"


def layer_numbers():
    try:
        numbers = kit.layer_numbers()
    except kit.KitError as error:
        raise LefError(f"layer map: {error}") from None
    return {key: numbers[name] for key, name in LAYERS.items()}


def kit_site():
    try:
        row = kit.row_geometry()
    except kit.KitError as error:
        raise LefError(f"kit site: {error}") from None
    if row["site"] != SITE:
        raise LefError(f"the kit's site is {row['site']}, not {SITE}")
    return nm(row["site_width"]), nm(row["site_height"])


def via_rules():
    try:
        return ViaRules(
            cut=nm(rule("V1_a")),
            enclosure=nm(rule("V1_c")),
            endcap=nm(rule("V1_c1")),
            metal1_space=nm(rule("M1_b")),
            metal2_space=nm(rule("Mn_b")),
        )
    except RuleError as error:
        raise LefError(f"rule table: {error}") from None


def rectangles(region):
    """Split a rectilinear region into rectangles, in horizontal bands joined upwards."""
    merged = region.merged()
    if merged.is_empty():
        return []
    if not merged.non_rectilinear().is_empty():
        box = merged.non_rectilinear().bbox()
        raise LefError(f"non-rectilinear shape near {box_text(box)} has no LEF RECT form")

    frame = merged.bbox()
    levels = sorted({edge.p1.y for edge in merged.edges().each()})
    result = []
    open_spans = {}
    for bottom, top in zip(levels, levels[1:]):
        band = merged & kdb.Region(kdb.Box(frame.left, bottom, frame.right, top))
        spans = {(polygon.bbox().left, polygon.bbox().right) for polygon in band.merged().each()}

        # close spans that stop here, open new ones
        for span in sorted(set(open_spans) - spans):
            result.append(kdb.Box(span[0], open_spans.pop(span), span[1], bottom))
        for span in spans - set(open_spans):
            open_spans[span] = bottom
    for span, bottom in open_spans.items():
        result.append(kdb.Box(span[0], bottom, span[1], levels[-1]))
    return sorted(result, key=lambda box: (box.bottom, box.left, box.top, box.right))


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"


def gap_squared(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def via_pads(x, y, via):
    """Metal1 landing of a Via1 cut centred on (x, y), long side horizontal (H) or vertical (V)."""
    left, bottom = x - via.cut // 2, y - via.cut // 2
    cut = kdb.Box(left, bottom, left + via.cut, bottom + via.cut)
    return {
        "H": cut.enlarged(via.endcap, via.enclosure),
        "V": cut.enlarged(via.enclosure, via.endcap),
    }


def track_blocked(x, y, metal2_obs, via):
    """True when Metal2 OBS stands on the point's x track both above and below it.

    The router reaches a point along its vertical Metal2 track, so one side of
    the track must stay free to the cell's edge.
    """
    half = via.cut // 2 + via.enclosure + via.metal2_space
    on_track = [box for box in metal2_obs if box.left < x + half and box.right > x - half]
    above = any(box.bottom > y for box in on_track)
    below = any(box.top < y for box in on_track)
    return above and below


def access_points(region, metal1_obs, metal2_obs, width, height, via):
    """Grid points where a Via1 lands inside the pin and clear of every OBS rectangle.

    The Metal2 check uses the Metal1 landing, which holds the router's own Metal2 pads.
    """
    frame = region.bbox()
    first_x = max(0, -(-frame.left // TRACK_X))
    first_y = max(0, -(-frame.bottom // TRACK_Y))
    last_x = min(width, frame.right) // TRACK_X
    last_y = min(height, frame.top) // TRACK_Y

    points = []
    for column in range(first_x, last_x + 1):
        for row in range(first_y, last_y + 1):
            x, y = column * TRACK_X, row * TRACK_Y
            if track_blocked(x, y, metal2_obs, via):
                continue
            fits = []
            for orientation, pad in via_pads(x, y, via).items():
                if not (kdb.Region(pad) - region).is_empty():
                    continue
                if any(gap_squared(pad, box) < via.metal1_space ** 2 for box in metal1_obs):
                    continue
                if any(gap_squared(pad, box) < via.metal2_space ** 2 for box in metal2_obs):
                    continue
                fits.append(orientation)
            if fits:
                points.append((x, y, "".join(fits)))
    return points


def read_layout(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read {path}: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{path}: database unit {layout.dbu} um, the kit's is 0.001 um")

    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != cell_name:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise LefError(f"{path}: top cell must be exactly {cell_name}, found {names}")
    return layout, tops[0]


def read_abstract(gds, cell_name, cells_dir=None):
    description = cells.load(cell_name, cells_dir)
    directions = {name: "INPUT" for name in description["inputs"]}
    directions.update({name: "OUTPUT" for name in description["outputs"]})
    for supply in SUPPLIES:
        if supply in directions:
            raise LefError(f"{cell_name}: {supply} is listed as a signal")
        directions[supply] = "INOUT"

    layout, top = read_layout(gds, cell_name)
    numbers = layer_numbers()
    index = {key: layout.layer(*number) for key, number in numbers.items()}
    site_width, row_height = kit_site()
    via = via_rules()

    # check the boundary
    boundary = kdb.Region(top.begin_shapes_rec(index["boundary"])).merged()
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{cell_name}: the boundary must be one rectangle, found {boundary.count()} shapes")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell_name}: boundary {box_text(box)} does not start at the origin")
    if box.width() % site_width or box.height() != row_height:
        raise LefError(f"{cell_name}: boundary {um(box.width())} x {um(box.height())} um is not "
                       f"whole {SITE} sites of {um(site_width)} x {um(row_height)} um")

    # read metal, pin shapes and labels
    metal1 = kdb.Region(top.begin_shapes_rec(index["metal1"])).merged()
    metal2 = (kdb.Region(top.begin_shapes_rec(index["metal2"]))
              + kdb.Region(top.begin_shapes_rec(index["via1"]))).merged()
    pin_shapes = sorted(kdb.Region(top.shapes(index["pin"])).merged().each(),
                        key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    labels = sorted((shape.text.string, shape.text.x, shape.text.y)
                    for shape in top.shapes(index["label"]).each() if shape.is_text())

    # match labels to pin shapes
    held = [set() for _ in pin_shapes]
    for name, x, y in labels:
        inside = [number for number, polygon in enumerate(pin_shapes) if polygon.inside(kdb.Point(x, y))]
        if not inside:
            raise LefError(f"{cell_name}: label {name} at ({um(x)}, {um(y)}) is outside every Metal1 pin shape")
        held[inside[0]].add(name)
    regions = {}
    for polygon, names in zip(pin_shapes, held):
        if not names:
            raise LefError(f"{cell_name}: Metal1 pin shape at {box_text(polygon.bbox())} has no label")
        if len(names) > 1:
            raise LefError(f"{cell_name}: one Metal1 pin shape holds labels {', '.join(sorted(names))}")
        regions.setdefault(names.pop(), kdb.Region()).insert(polygon)

    # compare with the cell description
    unknown = sorted(set(regions) - set(directions))
    if unknown:
        raise LefError(f"{cell_name}: labels {', '.join(unknown)} name no pin of the cell description")
    missing = [name for name in directions if name not in regions]
    if missing:
        raise LefError(f"{cell_name}: pins {', '.join(missing)} have no labelled Metal1 pin shape")
    for name, region in regions.items():
        bare = region - metal1
        if not bare.is_empty():
            raise LefError(f"{cell_name}: pin shape of {name} at {box_text(bare.bbox())} has no drawn Metal1")

    # split obstructions from pins
    all_pins = kdb.Region()
    for region in regions.values():
        all_pins += region
    metal1_obs = rectangles(metal1 - all_pins)
    metal2_obs = rectangles(metal2)

    pins = []
    for name, direction in directions.items():
        region = regions[name].merged()
        pin = Pin(name, direction, SUPPLIES.get(name, "SIGNAL"), region, rectangles(region))
        if name not in SUPPLIES:
            pin.access = access_points(region, metal1_obs, metal2_obs, box.width(), box.height(), via)
        pins.append(pin)

    return Abstract(cell_name, Path(gds).name, SITE, box.width(), box.height(), pins, metal1_obs, metal2_obs)


def check_access(abstract):
    short = [f"{pin.name} ({len(pin.access)})" for pin in abstract.pins
             if pin.use == "SIGNAL" and len(pin.access) < MIN_ACCESS]
    if short:
        raise LefError(f"{abstract.cell}: pins with fewer than {MIN_ACCESS} access points on the "
                       f"{um(TRACK_X)} x {um(TRACK_Y)} um grid: {', '.join(short)}")


def format_report(abstract):
    lines = []
    for pin in abstract.pins:
        if pin.use != "SIGNAL":
            continue
        points = "  ".join(f"{um(x)},{um(y)} {fits}" for x, y, fits in pin.access) or "none"
        lines.append(f"{abstract.cell} {pin.name}: {len(pin.access)} access points: {points}")
    return "\n".join(lines)


def format_rects(rects, indent):
    return [f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in rects]


def format_lef(abstract):
    lines = [
        f"# Generated from {abstract.source} by python -m ignis_carry.lef. Do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {abstract.cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {abstract.cell} 0 0 ;",
        f"  SIZE {um(abstract.width)} BY {um(abstract.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {abstract.site} ;",
    ]

    # write pins
    for pin in abstract.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += format_rects(pin.rects, "        ")
        lines += ["    END", f"  END {pin.name}"]

    # write obstructions
    if abstract.metal1_obs or abstract.metal2_obs:
        lines.append("  OBS")
        for layer, rects in (("Metal1", abstract.metal1_obs), ("Metal2", abstract.metal2_obs)):
            if rects:
                lines.append(f"    LAYER {layer} ;")
                lines += format_rects(rects, "      ")
        lines.append("  END")

    lines += [f"END {abstract.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell_name, out, cells_dir=None, report=False):
    abstract = read_abstract(gds, cell_name, cells_dir)
    if report:
        print(format_report(abstract))
    check_access(abstract)
    text = format_lef(abstract)

    # replace the output in one step
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    return abstract


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_carry.lef", description="Write a cell's LEF abstract.")
    parser.add_argument("--gds", required=True, help="finished layout, build/gds/CELL.gds")
    parser.add_argument("--cell", required=True, help="cell name, also the top cell")
    parser.add_argument("--out", required=True, help="LEF to write, build/views/lef/CELL.lef")
    parser.add_argument("--cells", default=None, help="folder of cell descriptions (default cells/)")
    parser.add_argument("--report", action="store_true", help="print the access points of each signal pin")
    args = parser.parse_args(argv)

    try:
        abstract = write_lef(args.gds, args.cell, args.out, args.cells, args.report)
    except (LefError, cells.CellError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    signals = sum(pin.use == "SIGNAL" for pin in abstract.pins)
    print(f"lef: {args.cell}: {signals} signal pins, {len(abstract.metal1_obs)} Metal1 and "
          f"{len(abstract.metal2_obs)} Metal2 OBS rectangles, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
