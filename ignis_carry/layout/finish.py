"""Finishing pass to the kit's row"""
import klayout.db as db

from ignis_carry.layout.draw import ROW_HEIGHT, RAIL_HALF, TAP_HALF, SITE_WIDTH, box
from ignis_carry.rules import rule

# Well and implant edges as the kit's cells draw them (see doc/spec.rst, Kit facts)
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.24
NWELL_TOP = 4.17
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
PSD_OVERHANG = 0.07
PSD_TAP_HALF = 0.18
TAP_CONTACT_FIRST = 0.24


def finish(layout, top, layer, width, pin_shapes, cell):
    def add(name, shape):
        top.shapes(layer[name]).insert(shape)

    # Boundary
    add("prBoundary", box(0, 0, width, ROW_HEIGHT))

    # Rails and their pins
    rails = {"VSS": box(0, -RAIL_HALF, width, RAIL_HALF),
             "VDD": box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)}
    for net, rail in rails.items():
        add("Metal1", rail)
        add("Metal1.pin", rail)
        centre = rail.center()
        top.shapes(layer["Metal1.text"]).insert(db.Text(net, db.Trans(centre.x, centre.y)))

    # Tap strips under both rails
    size = rule("Cnt_a")
    for y in (0.0, ROW_HEIGHT):
        add("Activ", box(0, y - TAP_HALF, width, y + TAP_HALF))
        x = TAP_CONTACT_FIRST
        while x + size / 2 <= width - 0.08 + 1e-9:
            add("Cont", box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
            x += SITE_WIDTH

    # Wells and implants
    add("NWell", box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP))
    add("pSD", box(-PSD_OVERHANG, PSD_BOTTOM, width + PSD_OVERHANG, PSD_TOP))
    add("pSD", box(-PSD_OVERHANG, -PSD_TAP_HALF, width + PSD_OVERHANG, PSD_TAP_HALF))

    # Signal pins: every Metal1 piece of a pin net is pin, each with its label
    for net in list(cell["inputs"]) + list(cell["outputs"]):
        if net not in pin_shapes:
            raise RuntimeError(f"{cell['name']}: pin {net} has no Metal1")
        for polygon in pin_shapes[net].each():
            add("Metal1.pin", polygon)
            label = inner_point(polygon, width)
            top.shapes(layer["Metal1.text"]).insert(db.Text(net, db.Trans(label.x, label.y)))


def inner_point(polygon, width):
    """A point inside a pin piece, on the router's grid where there is one."""
    candidates = [(index * SITE_WIDTH, y) for y in (1.68, 2.10)
                  for index in range(int(width / SITE_WIDTH) + 1)]
    frame = polygon.bbox()
    step = 0.01
    candidates += [(frame.left / 1000 + step * i, frame.bottom / 1000 + step * j)
                   for j in range(int(frame.height() / 10) + 1)
                   for i in range(int(frame.width() / 10) + 1)]
    for x, y in candidates:
        point = db.Point(int(round(x * 1000)), int(round(y * 1000)))
        if polygon.inside(point):
            return point
    raise RuntimeError("pin piece with no inner point")
