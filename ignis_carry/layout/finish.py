"""Finishing pass to the kit's row"""
import klayout.db as db

from ignis_carry import kit
from ignis_carry.layout.geometry import box

# Row geometry from the kit
ROW = kit.row_geometry()
ROW_HEIGHT = ROW["row_height"]
SITE_WIDTH = ROW["site_width"]


def finish(top, layer, width, pin_shapes, cell, pin_rows):
    """Add the row shapes and the pins; pin_rows are the y values (um) of the router's pin rows."""
    def add(name, shape):
        top.shapes(layer[name]).insert(shape)

    # Boundary
    add("prBoundary", box(0, 0, width, ROW_HEIGHT))

    # Rails and their pins
    half = ROW["rail_width"] / 2
    low, high = ROW["rail_centres"]
    rails = {"VSS": box(0, low - half, width, low + half),
             "VDD": box(0, high - half, width, high + half)}
    for net, rail in rails.items():
        add("Metal1", rail)
        add("Metal1.pin", rail)
        centre = rail.center()
        top.shapes(layer["Metal1.label"]).insert(db.Text(net, db.Trans(centre.x, centre.y)))

    # Tap strips under both rails
    size = ROW["tap_contact_size"]
    for _, bottom, _, top_edge in ROW["tap_strips"]:
        add("Activ", box(0, bottom, width, top_edge))
        y = (bottom + top_edge) / 2
        x = ROW["tap_contact_first"]
        while x + size / 2 <= width - size / 2 + 1e-9:
            add("Cont", box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
            x += ROW["tap_contact_pitch"]

    # Wells and implants
    for name, key in (("NWell", "nwell"), ("pSD", "psd_pmos"), ("pSD", "psd_tap")):
        left, bottom, right, top_edge = ROW[key]
        add(name, box(-left, bottom, width + right, top_edge))

    # Signal pins: every Metal1 piece of a pin net is pin, each with its label
    for net in list(cell["inputs"]) + list(cell["outputs"]):
        if net not in pin_shapes:
            raise RuntimeError(f"{cell['name']}: pin {net} has no Metal1")
        for polygon in pin_shapes[net].each():
            add("Metal1.pin", polygon)
            label = inner_point(polygon, width, pin_rows)
            top.shapes(layer["Metal1.label"]).insert(db.Text(net, db.Trans(label.x, label.y)))


def inner_point(polygon, width, pin_rows):
    """A point inside a pin piece, on the router's grid where there is one."""
    candidates = [(index * SITE_WIDTH, y) for y in sorted(pin_rows)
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
