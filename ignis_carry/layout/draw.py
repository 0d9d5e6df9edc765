"""klayout.db route for ig_ cells: the shapes of a placed and routed cell"""
import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from ignis_carry import cells
from ignis_carry.layout import finish
from ignis_carry.layout.geometry import box, um
from ignis_carry.layout.place import (
    LAYERS, M2_WIDTH, N_ROW, PAD_HALF, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, STRAP_HALF, VIA, VIA_END,
    WIDE_WIRE, WIRE, LayoutError, build_columns, contact_span, pitch_counts, positions, tie,
    width_target_sites)
from ignis_carry.layout.route import RouteStall, close
from ignis_carry.rules import rule


class ShortMetal(RouteStall):
    """Shapes of a route that leave a Metal1 piece short of the least area, with no room to grow."""


def grow_box(piece, metal1, others, least, space, step=5, limit=300):
    """A box over PIECE (database units) with at least LEAST area that keeps SPACE from OTHERS,
    or None: first along x or y alone, then as wide as the room allows and tall enough."""
    def free(box):
        trial = (db.Region(box) - metal1).sized(space - 1)
        return (trial & others).is_empty()

    def grown(left=0, bottom=0, right=0, top=0):
        return db.Box(piece.left - left, piece.bottom - bottom, piece.right + right, piece.top + top)

    def rounded(value):
        return int(math.ceil(value / step)) * step

    need = rounded(least / piece.height() - piece.width()) + step
    rise = rounded(least / piece.width() - piece.height()) + step
    for box in (grown(right=need), grown(left=need), grown(left=rounded(need / 2), right=rounded(need / 2)),
                grown(top=rise), grown(bottom=rise), grown(bottom=rounded(rise / 2), top=rounded(rise / 2))):
        if free(box):
            return box

    # As wide as the room allows on both sides, then tall enough, below first or above first
    room = {}
    for side in ("left", "right", "bottom", "top"):
        size = 0
        while size + step <= limit and free(grown(**{side: size + step})):
            size += step
        room[side] = size
    box = grown(left=room["left"], right=room["right"])
    height = rounded(least / box.width() - box.height()) + step if box.width() else limit
    for first, second in (("bottom", "top"), ("top", "bottom")):
        low = min(room[first], height)
        extra = {"left": room["left"], "right": room["right"], first: low, second: height - low}
        if height - low <= room[second] and free(grown(**extra)):
            return grown(**extra)
    return None


def node_at(frame, grid, piece):
    """Grid node nearest the middle of a Metal1 piece (a box in database units)."""
    x, y = piece.center().x / 1000, piece.center().y / 1000
    position = min(range(len(frame.xs)), key=lambda index: (abs(frame.xs[index] - x), index))
    rows = list(frame.mid_rows())
    row = min(rows, key=lambda index: (abs(frame.rows[index].y - y), index))
    return (position, row, 1)


def draw_shapes(cell_name, rows, gates, slots, last, pins, frame, grid, routes, iterations, closed):
    """Shapes of a routed cell: the layout, its top cell and layers, width, pin shapes, route
    record and pin rows. Raises ShortMetal where a Metal1 piece falls short of M1.d and cannot
    grow."""
    width = frame.width

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def add(name, shape):
        top.shapes(layer[name]).insert(shape)

    size, space = rule("Cnt_a"), rule("Cnt_b")
    enclosure = rule("Cnt_c")
    endcap = rule("M1_c1")
    x_of = frame.x
    strap = {}

    # Diffusion, contacts and straps
    gate_positions = {gate[0] for gate in gates}
    diffusion = (("nmos", N_ROW, frame.n_activ, frame.n_contacts),
                 ("pmos", frame.p_row, frame.p_activ, frame.p_contacts))
    for kind, row, (bottom, top_edge), (first, count) in diffusion:
        present = sorted(slots[kind])
        runs = []
        for position in present:
            if runs and (position - runs[-1][-1] == 1 or (
                    position - runs[-1][-1] == 2 and runs[-1][-1] + 1 in gate_positions)):
                runs[-1].append(position)
            else:
                runs.append([position])
        for run in runs:
            add("Activ", box(x_of(run[0]) - size / 2 - enclosure, bottom,
                             x_of(run[-1]) + size / 2 + enclosure, top_edge))
        via_y = frame.m2_y.get(row)
        for position in present:
            if frame.kinds[(kind, position)] != "contact":
                continue
            x = x_of(position)
            for index in range(count):
                y = first + index * (size + space)
                add("Cont", box(x - size / 2, y, x + size / 2, y + size))
            low = first - rule("M1_c")
            high = first + contact_span(count) + rule("M1_c")
            net = slots[kind][position]
            half = STRAP_HALF
            if net == "VSS":
                low = 0.0
            elif net == "VDD":
                high = ROW_HEIGHT
            else:
                # Reach a via landing on the strap, and grow a short strap toward the rail to the least area
                if via_y is not None:
                    low, high = min(low, via_y - VIA_END), max(high, via_y + VIA_END)
                if (high - low) * WIRE < rule("M1_d"):
                    if kind == "nmos":
                        low = RAIL_HALF + rule("M1_b")
                    else:
                        high = ROW_HEIGHT - RAIL_HALF - rule("M1_b")
                    half = max(half, math.ceil((rule("M1_d") / (high - low) / 2 + 0.001) / 0.005) * 0.005)
            add("Metal1", box(x - half, low, x + half, high))
            strap[(position, row)] = (low, high)

    # Gates and poly bridges
    poly_end = rule("Gat_c")
    length = rows["nmos"][0]["l"] * 1e6
    n_bottom, n_top = frame.n_activ
    p_bottom, p_top = frame.p_activ
    # Bridge on the lowest contact row, where a pad of the same group merges with it
    bridge_low = frame.rows[grid.contact_rows[0]].y - rule("Gat_a") / 2
    for position, net, _ in gates:
        x = x_of(position)
        add("GatPoly", box(x - length / 2, n_bottom - poly_end, x + length / 2, p_top + poly_end))
    for net, groups in grid.gate_groups.items():
        for group in groups:
            for first_gate, second_gate in zip(group, group[1:]):
                add("GatPoly", box(*tie(frame, gates, first_gate, second_gate, bridge_low, length)))

    # Gate contacts
    contact_metal = {}
    for (net, _), (position, row) in sorted(grid.contacts.items()):
        x, y = x_of(position), frame.rows[row].y
        add("GatPoly", box(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF))
        add("Cont", box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        half = max(size / 2, frame.rows[row].half)
        contact_metal.setdefault(net, []).append(
            box(x - size / 2 - endcap, y - half, x + size / 2 + endcap, y + half))
    for net, groups in grid.gate_groups.items():
        for index in range(len(groups)):
            if (net, index) not in grid.contacts:
                raise LayoutError(f"{cell_name}: gate group {index} of {net} got no contact")

    # Wires on Metal1 and Metal2, and vias between them
    def pocket_y(row):
        """y of a Metal1 run over a series stack: the row's via level, else its contacts' middle."""
        if row in frame.m2_y:
            return frame.m2_y[row]
        first, count = frame.n_contacts if row == N_ROW else frame.p_contacts
        return first + contact_span(count) / 2

    def y_of(position, row, toward):
        if row in frame.mid_rows():
            return frame.rows[row].y
        if (position, row) not in strap:
            return pocket_y(row)
        low, high = strap[(position, row)]
        return high if toward > (low + high) / 2 else low

    pin_shapes = {}
    net_metal1 = {}
    metal2_nets = []
    for net, edges in routes.items():
        metal1 = db.Region()
        metal2 = db.Region()
        nodes = {node for edge in edges for node in edge}
        for shape in contact_metal.get(net, []):
            metal1.insert(shape)
        for first_node, second_node in edges:
            x1, x2 = x_of(first_node[0]), x_of(second_node[0])
            if first_node[2] != second_node[2]:
                continue
            if first_node[2] == 2:
                y1, y2 = frame.m2_y[first_node[1]], frame.m2_y[second_node[1]]
                metal2.insert(box(x1 - M2_WIDTH / 2, y1 - M2_WIDTH / 2, x2 + M2_WIDTH / 2, y2 + M2_WIDTH / 2)
                              if first_node[1] == second_node[1] else
                              box(x1 - M2_WIDTH / 2, y1, x1 + M2_WIDTH / 2, y2))
            elif first_node[0] == second_node[0]:
                middle = (frame.rows[first_node[1]].y if first_node[1] in frame.mid_rows()
                          else frame.rows[second_node[1]].y)
                y1 = y_of(first_node[0], first_node[1], middle)
                y2 = y_of(second_node[0], second_node[1], middle)
                metal1.insert(box(x1 - WIRE / 2, y1, x1 + WIRE / 2, y2))
            elif first_node[1] in frame.mid_rows():
                half = frame.rows[first_node[1]].half
                y = frame.rows[first_node[1]].y
                metal1.insert(box(x1 - WIRE / 2, y - half, x2 + WIRE / 2, y + half))
            else:
                # A run over a series stack, in the diffusion row
                y = pocket_y(first_node[1])
                metal1.insert(box(min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2))
        for node in nodes:
            position, row, layer_index = node
            x = x_of(position)
            if layer_index == 1 and row in frame.mid_rows():
                half = frame.rows[row].half
                y = frame.rows[row].y
                metal1.insert(box(x - WIRE / 2, y - half, x + WIRE / 2, y + half))
            if layer_index == 2:
                y = frame.m2_y[row]
                metal2.insert(box(x - M2_WIDTH / 2, y - M2_WIDTH / 2, x + M2_WIDTH / 2, y + M2_WIDTH / 2))

                # Via with its landings where the route changes layer here
                if any((position, row, 1) in edge and node in edge for edge in edges):
                    add("Via1", box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
                    if row in frame.mid_rows():
                        metal1.insert(box(x - VIA_END, y - WIDE_WIRE / 2, x + VIA_END, y + WIDE_WIRE / 2))
                    else:
                        metal1.insert(box(x - WIDE_WIRE / 2, y - VIA_END, x + WIDE_WIRE / 2, y + VIA_END))
                    metal2.insert(box(x - VIA_END, y - M2_WIDTH / 2, x + VIA_END, y + M2_WIDTH / 2))
        metal1.merge()
        metal2.merge()
        grown = db.Region()
        least = rule("Mn_d")
        for polygon in metal2.each():
            area = polygon.area() * 1e-6
            if area < least:
                frame_box = polygon.bbox()
                height = frame_box.height() / 1000
                extra = um(((least + 0.005) / height - frame_box.width() / 1000) / 2)
                grown.insert(db.Box(frame_box.left - extra, frame_box.bottom, frame_box.right + extra, frame_box.top))
        metal2 = (metal2 + grown).merged()
        net_metal1[net] = metal1
        for polygon in metal2.each():
            add("Metal2", polygon)
        if not metal2.is_empty():
            metal2_nets.append(net)

    # Grow short Metal1 pieces to the least area, away from other nets
    least = rule("M1_d")
    space = rule("M1_b")
    drawn = top.begin_shapes_rec(layer["Metal1"])
    fixed_metal = db.Region(drawn)
    short = set()
    for net, metal1 in net_metal1.items():
        others = fixed_metal.dup()
        for other, region in net_metal1.items():
            if other != net:
                others += region
        grown = db.Region()
        for polygon in metal1.each():
            area = polygon.area() * 1e-6
            if area >= least:
                continue
            frame_box = polygon.bbox()
            extension = grow_box(frame_box, metal1, others, least * 1e6, um(space))
            if extension is not None:
                grown.insert(extension)
            else:
                # Short only where the straps that it touches do not make up the area
                joined = (db.Region(polygon) + fixed_metal.interacting(db.Region(polygon))).merged()
                if joined.area() * 1e-6 < least:
                    short.add(node_at(frame, grid, frame_box))
        net_metal1[net] = (metal1 + grown).merged()
    if short:
        raise ShortMetal(f"Metal1 pieces short of M1.d with no room to grow at {sorted(short)}", short)
    for net, metal1 in net_metal1.items():
        for polygon in metal1.each():
            add("Metal1", polygon)
        if net in pins:
            pin_shapes[net] = metal1

    columns = len(gates)
    record = {
        "cell": cell_name, "width_um": round(width, 3), "sites": int(round(width / SITE_WIDTH)),
        "columns": columns, "target_sites": width_target_sites(columns),
        "pitches": pitch_counts(frame, gates),
        "rows": [frame.rows[row].y for row in frame.mid_rows()],
        "rule": closed["rule"], "order": closed["order"], "widened_steps": closed["widened_steps"],
        "steps": closed["steps"], "tried": closed["tried"],
        **({"setting_reason": closed["setting_reason"]} if "setting_reason" in closed else {}),
        "positions": last + 1, "iterations": iterations, "metal2_nets": metal2_nets,
        "contacts": {f"{net}/{index}": list(node) for (net, index), node in sorted(grid.contacts.items())},
    }
    return layout, top, layer, width, pin_shapes, record, [frame.rows[row].y for row in grid.pin_rows]


def draw(cell_name, cells_dir=None):
    cell = cells.load(cell_name, cells_dir)
    base = Path(cells_dir) if cells_dir else cells.CELLS_DIR
    netlist = cells.read_cdl(base / cell_name / f"{cell_name}.cdl")
    rows = build_columns(cell, netlist)
    gates, slots, last = positions(rows)
    pins = set(cell["inputs"]) | set(cell["outputs"])

    # Route by the rule that closes the cell: the densest pitch, then the steps where
    # clashes remain, then every step. A route whose shapes leave a Metal1 piece short of
    # the least area with no room to grow counts as a clash there.
    def shapes(frame, grid, routes, iterations, closed):
        return draw_shapes(cell_name, rows, gates, slots, last, pins, frame, grid, routes, iterations, closed)

    return close(cell, rows, gates, slots, last, pins, check=shapes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw an ig_ cell with klayout.db")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--record")
    parser.add_argument("--cells-dir", help="folder of cell descriptions (default: cells)")
    args = parser.parse_args(argv)
    print(f"drawing {args.cell}")
    layout, top, layer, width, pin_shapes, record, pin_rows = draw(args.cell, args.cells_dir)
    finish.finish(top, layer, width, pin_shapes, cells.load(args.cell, args.cells_dir), pin_rows)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"{args.cell}: {record['sites']} sites for {record['columns']} gate columns "
          f"(target {record['target_sites']}), routed in {record['iterations']} iterations, "
          f"Metal2 on {record['metal2_nets']}")
    if args.record:
        Path(args.record).write_text(json.dumps(record, indent=2) + "\n")
        route_record = {"cell": args.cell, "route": "klayout.db", "sites": record["sites"],
                        "columns": record["columns"], "target_sites": record["target_sites"],
                        "rule": record["rule"], "order": record["order"],
                        "widened_steps": record["widened_steps"], "steps": record["steps"],
                        "width_um": record["width_um"],
                        **({"setting_reason": record["setting_reason"]} if "setting_reason" in record else {}),
                        "metal2_nets": record["metal2_nets"],
                        "reason": "drawn by the klayout.db route from the same placement, every drain fully contacted"}
        Path(args.record).with_name(f"{args.cell}.route.json").write_text(json.dumps(route_record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
