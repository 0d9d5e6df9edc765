"""klayout.db route for ig_ cells"""
import argparse
import heapq
import json
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ignis_carry import cells, kit
from ignis_carry.layout import finish
from ignis_carry.layout.geometry import box, um
from ignis_carry.rules import rule

# Row geometry and layers from the kit
ROW = kit.row_geometry()
LAYERS = kit.layer_numbers()
ROW_HEIGHT = ROW["row_height"]
SITE_WIDTH = ROW["site_width"]
RAIL_HALF = ROW["rail_width"] / 2

# The block's router reaches pins on this grid (um)
TRACK_X = SITE_WIDTH
TRACK_Y = kit.routing_pitches()["Metal1"][1]
GRID = rule("grid")

WIRE = rule("M1_a")
VIA = rule("V1_a")
WIDE_WIRE = VIA + 2 * rule("V1_c")
VIA_END = VIA / 2 + rule("V1_c1")
M2_WIDTH = rule("Mn_a")

# Straps enclose their contacts at the sides, so that they end at the contacts'
# own ends and leave the band between the rows to the routing rows
STRAP_HALF = rule("Cnt_a") / 2 + rule("M1_c1")


class LayoutError(RuntimeError):
    pass


def snap(value):
    """Round up to the drawing grid."""
    return math.ceil(value / GRID - 1e-6) * GRID


# Pitches of the gate columns (um)
# A contact between two gates sets the contacted pitch, Gat.a + 2 Cnt.f + Cnt.a,
# and a shared diffusion with no contact the closer pitch at which the contact
# pads of both gates keep Gat.b from each other on any two routing rows.
GATE_TO_CONTACT = snap(rule("Gat_a") / 2 + rule("Cnt_f") + rule("Cnt_a") / 2)
CONTACTED_PITCH = 2 * GATE_TO_CONTACT
PAD_HALF = rule("Cnt_a") / 2 + rule("Cnt_d")
CLOSE_HALF = snap(max(rule("Gat_a") + rule("Gat_b"), 2 * PAD_HALF + rule("Gat_b")) / 2)
BREAK_HALF = snap((rule("Cnt_a") + 2 * rule("Cnt_c") + rule("Act_b")) / 2)
EDGE = snap(rule("Act_b") / 2) + rule("Cnt_c") + rule("Cnt_a") / 2

# Half widths in x of what a node holds on each layer, and the spacing between nets
HALF = {1: {"wire": WIRE / 2, "contact": rule("Cnt_a") / 2 + rule("M1_c1"), "via": VIA_END},
        2: {"wire": M2_WIDTH / 2, "via": VIA_END}}
SPACE = {1: rule("M1_b"), 2: rule("Mn_b")}


def reach(layer, first="wire", second="wire"):
    """Least centre distance of two nets' nodes on one row."""
    return round(HALF[layer][first] + HALF[layer][second] + SPACE[layer], 4)


# Widening of every column step, tried in turn until the cell routes (um)
SPREADS = tuple(snap(max(0.0, distance - GATE_TO_CONTACT)) for distance in (
    0.0, reach(1), reach(1, "contact"), reach(2)))


def width_target_sites(columns):
    """Sites that a cell of this many gate columns may take: 0.55 um a column plus 0.48 um."""
    if columns < 1:
        raise LayoutError(f"a cell needs at least one gate column, not {columns}")
    return math.ceil((columns * 0.55 + 0.48) / SITE_WIDTH - 1e-9)


# Schematic and placement

def route_attempts(cell):
    """Widenings and net orders to try: the cell's [route] table, or the whole search."""
    settings = cell.get("route")
    if settings is None:
        return [(spread, order) for spread in SPREADS for order in ORDERS]
    if not isinstance(settings, dict) or set(settings) != {"spread_um", "order"}:
        raise LayoutError(f"{cell['name']}: [route] needs exactly spread_um and order, not {settings!r}")
    spread, order = settings["spread_um"], settings["order"]
    if isinstance(spread, bool) or not isinstance(spread, (int, float)) or not 0 <= spread <= 1:
        raise LayoutError(f"{cell['name']}: [route] spread_um must be a length from 0 to 1 um, not {spread!r}")
    if isinstance(order, bool) or not isinstance(order, int) or order < 0:
        raise LayoutError(f"{cell['name']}: [route] order must be a whole number from 0, not {order!r}")
    return [(float(spread), order)]


def fingers(netlist):
    """Every finger of every device, named DEVICE or DEVICE.N."""
    result = {}
    for device in netlist["devices"]:
        if device["m"] != 1:
            raise LayoutError(f"{device['name']}: m other than 1 is not drawn")
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        width = device["w"] / device["ng"]
        names = [device["name"]] if device["ng"] == 1 else [
            f"{device['name']}.{index + 1}" for index in range(device["ng"])]
        for name in names:
            result[name.upper()] = {
                "name": name, "device": device["name"], "kind": kind,
                "gate": device["gate"], "terminals": (device["drain"], device["source"]),
                "w": width, "l": device["l"],
            }
    return result


def orient(row):
    """Orient each finger so neighbours share diffusion where they can."""
    best = {0: (0, [0]), 1: (0, [1])}
    for index in range(1, len(row)):
        new = {}
        for flip in (0, 1):
            left = row[index]["terminals"][flip]
            options = []
            for previous, (score, path) in best.items():
                right = row[index - 1]["terminals"][1 - previous]
                options.append((score + (right == left), path + [flip]))
            new[flip] = max(options, key=lambda item: (item[0], [-bit for bit in item[1]]))
        best = new
    _, path = max(best.values(), key=lambda item: (item[0], [-bit for bit in item[1]]))
    return [(row[index]["terminals"][flip], row[index]["terminals"][1 - flip])
            for index, flip in enumerate(path)]


def build_columns(cell, netlist):
    table = fingers(netlist)
    placement = cell.get("placement", {}).get("columns")
    if not placement:
        raise LayoutError(f"{cell['name']}: no placement columns")
    rows = {"pmos": [], "nmos": []}
    used = set()
    for column in placement:
        for kind in ("pmos", "nmos"):
            key = column[kind].upper()
            if key not in table:
                raise LayoutError(f"{cell['name']}: placement names unknown finger {column[kind]}")
            if key in used:
                raise LayoutError(f"{cell['name']}: finger {column[kind]} placed twice")
            if table[key]["kind"] != kind:
                raise LayoutError(f"{cell['name']}: {column[kind]} is not {kind}")
            used.add(key)
            rows[kind].append(table[key])
    missing = set(table) - used
    if missing:
        raise LayoutError(f"{cell['name']}: fingers not placed: {sorted(missing)}")
    for index in range(len(placement)):
        if rows["pmos"][index]["gate"] != rows["nmos"][index]["gate"]:
            raise LayoutError(f"{cell['name']}: column {index + 1} holds two gate nets")
    for kind in rows:
        widths = {round(finger["w"], 4) for finger in rows[kind]}
        if len(widths) != 1:
            raise LayoutError(f"{cell['name']}: {kind} fingers differ in width {sorted(widths)}")
    return rows


def positions(rows):
    """Grid positions: even slots, odd gate columns, with an empty column at each break."""
    sides = {kind: orient(rows[kind]) for kind in rows}
    count = len(rows["pmos"])
    gates, slots = [], {"pmos": {}, "nmos": {}}
    position = 0
    for kind in sides:
        slots[kind][0] = sides[kind][0][0]
    for index in range(count):
        gates.append((position + 1, rows["pmos"][index]["gate"], index))
        position += 2
        for kind in sides:
            slots[kind][position] = sides[kind][index][1]
        if index + 1 == count:
            break
        breaks = {kind: sides[kind][index][1] != sides[kind][index + 1][0] for kind in sides}
        if any(breaks.values()):
            for kind in sides:
                if breaks[kind]:
                    slots[kind][position + 2] = sides[kind][index + 1][0]
                else:
                    slots[kind][position + 1] = sides[kind][index][1]
                    slots[kind][position + 2] = sides[kind][index][1]
            position += 2
    return gates, slots, position


# Cell frame: diffusion rows, routing rows and column positions

N_ROW = 0

# Keys of Metal2 rows that have no Metal1 row under them
M2_ONLY = 100

# Step costs against one Metal1 step
VIA_COST = 5.0
METAL2_COST = 2.0

# Negotiation: passes an attempt may take, net orders a search tries, and the
# growth of the price of sharing a node from pass to pass
ROUTE_PASSES = 300
ORDERS = tuple(range(8))
GROWTH = 1.05

# Repair: tried once a pass leaves this many clashing nodes or fewer, from this pass on
REPAIR_AT = 12
REPAIR_AFTER = 20

# Least height between an access point and Metal2 that the access check accepts
ACCESS_CLEAR = 0.415


@dataclass
class Row:
    y: float
    half: float
    pin: bool = False
    contact: bool = False
    via: bool = False


@dataclass
class Frame:
    rows: list          # N_ROW, the routing rows bottom up, then the PMOS row
    m2_y: dict          # row index: Metal2 y of its vias
    n_activ: tuple
    p_activ: tuple
    n_contacts: tuple   # (bottom of the first contact, count)
    p_contacts: tuple
    xs: list
    width: float
    kinds: dict         # (kind, position): "contact", "open" (uncontacted) or "fill"

    @property
    def p_row(self):
        return len(self.rows) - 1

    def mid_rows(self):
        return range(1, len(self.rows) - 1)

    def x(self, position):
        return self.xs[position]


def contact_count(width):
    size, space, enclosure = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    return int((width - 2 * enclosure + space) // (size + space) + 1e-9)


def contact_span(count):
    return count * rule("Cnt_a") + (count - 1) * rule("Cnt_b")


def rows_for(wn, wp):
    """Diffusion rows and the routing rows between them, for fingers of wn and wp um."""
    n_bottom = snap(ROW["psd_tap"][3] + rule("pSD_j"))
    p_top = ROW["psd_pmos"][3] - rule("pSD_i")
    n_top, p_bottom = n_bottom + wn, p_top - wp
    nwell = ROW["nwell"][1]
    if n_top > nwell - rule("NW_d") + 1e-9:
        raise LayoutError(f"NMOS finger of {wn} um reaches within NW.d of the NWell")
    if p_bottom < nwell + rule("NW_c") - 1e-9:
        raise LayoutError(f"PMOS finger of {wp} um reaches within NW.c of the NWell edge")

    # Place the contacts toward the rails to open the band between the rows
    endcap, space = rule("M1_c"), rule("M1_b")
    n_count, p_count = contact_count(wn), contact_count(wp)
    n_first = n_bottom + rule("Cnt_c")
    p_first = p_top - rule("Cnt_c") - contact_span(p_count)
    low = n_first + contact_span(n_count) + endcap + space
    high = p_first - endcap - space

    # Routing rows: grid rows that hold a via landing, then narrow rows in what is left
    rows = []
    for index in range(1, int(ROW_HEIGHT / TRACK_Y)):
        y = round(index * TRACK_Y, 3)
        if y - WIDE_WIRE / 2 >= low - 1e-9 and y + WIDE_WIRE / 2 <= high + 1e-9:
            rows.append(Row(y, WIDE_WIRE / 2, pin=True, via=True))
    if not rows:
        raise LayoutError(f"fingers of {wn} and {wp} um leave no routing row on the {TRACK_Y} um grid")
    below = math.floor((rows[0].y - WIDE_WIRE / 2 - space - WIRE / 2) / GRID + 1e-6) * GRID
    if below >= snap(low + WIRE / 2) - 1e-9:
        rows.insert(0, Row(round(below, 3), WIRE / 2))
    above = snap(rows[-1].y + WIDE_WIRE / 2 + space + WIRE / 2)
    if above <= high - WIRE / 2 + 1e-9:
        rows.append(Row(round(above, 3), WIRE / 2))

    # Gate contacts where the pad keeps Gat.d and the cut keeps Cnt.e from both rows
    for row in rows:
        reach = max(rule("Cnt_a") / 2 + rule("Cnt_e"), PAD_HALF + rule("Gat_d"))
        row.contact = row.y - reach >= n_top - 1e-9 and row.y + reach <= p_bottom + 1e-9
    if not any(row.contact for row in rows):
        raise LayoutError(f"fingers of {wn} and {wp} um leave no row for a gate contact")

    # Metal2 rows at the Metal2 pitch: vias on the routing rows that hold a landing,
    # a via on each strap, and rows of Metal2 alone wherever they fit. The block's
    # power grid stacks vias on the rails, whose Metal2 pads reach VIA_END from the
    # rail's middle, so every row keeps Mn.b from such a pad.
    m2_pitch = round(M2_WIDTH + rule("Mn_b"), 3)
    floor = VIA_END + rule("Mn_b") + M2_WIDTH / 2
    ceiling = ROW_HEIGHT - floor
    m2_y = {index + 1: row.y for index, row in enumerate(rows) if row.via}
    levels = sorted(m2_y.values())
    n_via = round(n_first + contact_span(n_count) / 2, 3)
    if levels and n_via - VIA_END >= RAIL_HALF + space - 1e-9 and n_via + m2_pitch <= levels[0] + 1e-9:
        m2_y[N_ROW] = n_via
    p_low, p_high = p_first + VIA_END, p_first + contact_span(p_count) - VIA_END
    y = round((levels[-1] if levels else p_low) + m2_pitch, 3)
    while y <= p_high + 1e-9:
        if y >= p_low - 1e-9:
            m2_y[len(rows) + 1] = y
            break
        y = round(y + m2_pitch, 3)
    extra = M2_ONLY
    filled = sorted(m2_y.values())
    gaps = [(floor, filled[0] - m2_pitch, True)] if filled else []
    gaps += [(low + m2_pitch, high - m2_pitch, False) for low, high in zip(filled, filled[1:])]
    gaps += [(filled[-1] + m2_pitch, ceiling, False)] if filled else []
    for low, high, downward in gaps:
        # Rows of Metal2 alone: on the routing grid where one fits, else at the pitch
        if low > high + 1e-9:
            continue
        span = []
        y = high if downward else low
        while low - 1e-9 <= y <= high + 1e-9:
            span.append(round(y, 3))
            y = y - m2_pitch if downward else y + m2_pitch
        for y in span:
            on_grid = round(math.ceil((y - 1e-6) / TRACK_Y) * TRACK_Y, 3)
            if not downward and on_grid <= high + 1e-9 and on_grid - y < m2_pitch and len(span) == 1:
                y = on_grid
            m2_y[extra] = round(y, 3)
            extra += 1
    if not m2_y:
        raise LayoutError(f"fingers of {wn} and {wp} um leave no row for Metal2")
    table = [Row(None, WIRE / 2)] + rows + [Row(None, WIRE / 2)]
    return table, m2_y, (n_bottom, n_top), (p_bottom, p_top), (n_first, n_count), (p_first, p_count)


def slot_kinds(gates, slots, pins):
    """Which slots get contacts: every one but the fill of a break and a lone series node."""
    gate_positions = {position for position, _, _ in gates}
    gate_nets = {net for _, net, _ in gates}
    count = {}
    for kind in slots:
        for net in slots[kind].values():
            count[net] = count.get(net, 0) + 1
    kinds = {}
    for kind in slots:
        for position, net in slots[kind].items():
            if position % 2:
                kinds[(kind, position)] = "fill"
            elif (position - 1 in gate_positions and position + 1 in gate_positions
                  and count[net] == 1 and net not in gate_nets and net not in pins
                  and net not in ("VDD", "VSS")):
                kinds[(kind, position)] = "open"
            else:
                kinds[(kind, position)] = "contact"
    return kinds


def column_xs(gates, slots, last, kinds, spread=0.0):
    """x of every position, from the left side, before centring."""
    gate_positions = {position for position, _, _ in gates}
    xs = [EDGE]
    for position in range(1, last + 1):
        pair = (position - 1, position)
        if any(item % 2 and item not in gate_positions for item in pair):
            step = BREAK_HALF
        else:
            slot = pair[0] if pair[0] % 2 == 0 else pair[1]
            found = [kinds[(kind, slot)] for kind in slots if slot in slots[kind]]
            step = CLOSE_HALF if found and all(item == "open" for item in found) else GATE_TO_CONTACT
        xs.append(round(xs[-1] + step + spread, 3))
    return xs


def frame_for(rows, gates, slots, last, pins, spread=0.0):
    wn = rows["nmos"][0]["w"] * 1e6
    wp = rows["pmos"][0]["w"] * 1e6
    table, m2_y, n_activ, p_activ, n_contacts, p_contacts = rows_for(wn, wp)
    kinds = slot_kinds(gates, slots, pins)
    xs = column_xs(gates, slots, last, kinds, spread)
    content = xs[-1] + EDGE
    width = math.ceil(content / SITE_WIDTH - 1e-9) * SITE_WIDTH
    shift = math.floor((width - content) / 2 / GRID + 1e-6) * GRID
    xs = [round(x + shift, 3) for x in xs]
    return Frame(table, m2_y, n_activ, p_activ, n_contacts, p_contacts, xs, round(width, 3), kinds)


# Routing grid: nodes are (position, row, layer)

class Grid:
    def __init__(self, frame, slots, gates):
        self.frame = frame
        self.first, self.last = 0, len(frame.xs) - 1
        self.fixed = {}
        self.blocked = set()
        self.terminals = {}
        self.joined = {}
        for kind, row in (("nmos", N_ROW), ("pmos", frame.p_row)):
            for position in range(self.first, self.last + 1):
                net = slots[kind].get(position)
                if net is None or frame.kinds[(kind, position)] != "contact":
                    self.blocked.add((position, row, 1))
                    continue
                self.fixed[(position, row, 1)] = net
                self.terminals.setdefault(net, set()).add((position, row, 1))

                # Join contacts of one net that a break's fill connects in diffusion
                if (frame.kinds.get((kind, position - 1)) == "fill"
                        and slots[kind].get(position - 1) == net and slots[kind].get(position - 2) == net):
                    self.joined[(position, row, 1)] = (position - 2, row, 1)
        self.gate_groups = {}
        for position, net, _ in gates:
            groups = self.gate_groups.setdefault(net, [])
            if groups and groups[-1][-1] == position - 2:
                groups[-1].append(position)
            else:
                groups.append([position])
        self.contact_rows = [row for row in frame.mid_rows() if frame.rows[row].contact]
        self.gate_nets = {position: net for position, net, _ in gates}
        self.pin_rows = [row for row in frame.mid_rows() if frame.rows[row].pin]
        # Neighbours of each column that a via landing can reach, with their distance
        self.near = {layer: {} for layer in (1, 2)}
        for layer in (1, 2):
            widest = 2 * max(HALF[layer].values()) + SPACE[layer]
            for position in range(self.first, self.last + 1):
                self.near[layer][position] = [
                    (other, round(abs(frame.xs[other] - frame.xs[position]), 4))
                    for other in range(self.first, self.last + 1)
                    if other != position and abs(frame.xs[other] - frame.xs[position]) < widest - 1e-9]

        # With one row of gate contacts, a gate group of one column has its contact at
        # that column: the node is the group's, and its neighbours within reach of the
        # contact are closed to every other net
        if len(self.contact_rows) == 1:
            row = self.contact_rows[0]
            owners = {}
            for net, groups in self.gate_groups.items():
                for group in groups:
                    if len(group) > 1:
                        continue
                    owners.setdefault(group[0], set()).add(net)
                    for other, distance in self.near[1][group[0]]:
                        if distance < reach(1, "contact") - 1e-9:
                            owners.setdefault(other, set()).add(net)
            for position, nets in sorted(owners.items()):
                if len(nets) == 1:
                    self.fixed.setdefault((position, row, 1), next(iter(nets)))
                else:
                    self.blocked.add((position, row, 1))

    def inside(self, position):
        return self.first <= position <= self.last

    def held(self, node, net):
        """A gate node on a contact row holds the net's contact, any other node a wire."""
        position, row, layer = node
        if layer == 1 and row in self.contact_rows and position in self.gate_nets and self.gate_nets[position] == net:
            return "contact"
        return "wire"

    def exists(self, node):
        position, row, layer = node
        if not self.inside(position) or node in self.blocked:
            return False
        if layer == 1:
            return 0 <= row <= self.frame.p_row
        return row in self.frame.m2_y

    def neighbours(self, node):
        position, row, layer = node
        frame = self.frame
        steps = []
        if layer == 1:
            if row in frame.mid_rows():
                for step in (-1, 1):
                    steps.append(((position + step, row, 1), 1.0))
            for other in (row - 1, row + 1):
                if 0 <= other <= frame.p_row:
                    cost = 1.5 if other in frame.mid_rows() and row in frame.mid_rows() else 1.0
                    steps.append(((position, other, 1), cost))
            steps.append(((position, row, 2), VIA_COST))
        else:
            m2_rows = sorted(frame.m2_y, key=frame.m2_y.get)
            index = m2_rows.index(row)
            for other in m2_rows[max(0, index - 1):index + 2]:
                if other != row:
                    steps.append(((position, other, 2), METAL2_COST))
            for step in (-1, 1):
                steps.append(((position + step, row, 2), METAL2_COST))
            if row < M2_ONLY:
                steps.append(((position, row, 1), VIA_COST))
        return [(target, cost) for target, cost in steps if self.exists(target)]


def terminal_sets(grid, net):
    sets = []
    for node in sorted(grid.terminals.get(net, set())):
        partner = grid.joined.get(node)
        joined = next((item for item in sets if partner in item), None) if partner else None
        if joined is not None:
            joined.add(node)
        else:
            sets.append({node})
    for group in grid.gate_groups.get(net, []):
        sets.append({(position, row, 1) for position in group for row in grid.contact_rows})
    return sets


def gate_set_ids(grid, net, sets):
    gate_nodes = {(position, row, 1) for group in grid.gate_groups.get(net, [])
                  for position in group for row in grid.contact_rows}
    return {id(item) for item in sets if item <= gate_nodes}


def run_points(grid, row, start, end, metal2_nodes=()):
    """Access points of a wire on a pin row from one column to another."""
    frame = grid.frame
    y = frame.rows[row].y
    left = frame.x(start) - WIRE / 2
    right = frame.x(end) + WIRE / 2
    points = []
    for index in range(int(frame.width / TRACK_X + 1e-9) + 1):
        x = index * TRACK_X
        if not (left <= x - VIA_END + 1e-9 and x + VIA_END <= right + 1e-9):
            continue

        # Keep the point, and one way along its x track to the cell's edge, clear of Metal2
        near = [frame.m2_y[node[1]] - y for node in metal2_nodes
                if abs(frame.x(node[0]) - x) < 0.56]
        if any(abs(offset) < ACCESS_CLEAR - 1e-9 for offset in near):
            continue
        if any(offset > 0 for offset in near) and any(offset < 0 for offset in near):
            continue
        points.append((round(x, 3), y))
    return points


def pin_windows(grid):
    """Shortest runs on a pin row that give two access points."""
    windows = []
    for row in grid.pin_rows:
        for start in range(grid.first, grid.last + 1):
            for end in range(start, grid.last + 1):
                if len(run_points(grid, row, start, end)) >= 2:
                    windows.append((row, start, end))
                    break
    return windows


def access_points(grid, net, edges, metal2_nodes):
    points = []
    for row in grid.pin_rows:
        columns = sorted({node[0] for edge in edges for node in edge
                          if node[1] == row and node[2] == 1})
        runs = []
        for position in columns:
            if runs and runs[-1][1] == position - 1 and (
                    ((position - 1, row, 1), (position, row, 1)) in edges or
                    ((position, row, 1), (position - 1, row, 1)) in edges):
                runs[-1][1] = position
            else:
                runs.append([position, position])
        for start, end in runs:
            points += run_points(grid, row, start, end, metal2_nodes)
    return points


def track_nodes(grid, x, y, upward):
    """Metal2 nodes that would block an access point's x track on one side."""
    frame = grid.frame
    nodes = set()
    for position in range(grid.first, grid.last + 1):
        if abs(frame.x(position) - x) < 0.56:
            for row, level in frame.m2_y.items():
                if (level > y - ACCESS_CLEAR + 1e-9) if upward else (level < y + ACCESS_CLEAR - 1e-9):
                    nodes.add((position, row, 2))
    return nodes


class Router:
    """Negotiated congestion routing: nets share nodes at a rising price until none do.

    Each pin holds a run on a pin row and a corridor, the Metal2 nodes on one side
    of its two access tracks. Corridors are negotiated like nodes: Metal2 of any net
    in a corridor is a clash. Once few clashes are left, each clashing net, and then
    each pair with it, is routed again with every other net and corridor as a hard
    block, and kept where the clashes fall.
    """

    def __init__(self, grid, nets, pins):
        self.grid = grid
        self.nets = nets
        self.pins = pins
        self.history = {}
        self.usage = {}
        self.routes = {}
        self.windows = pin_windows(grid)
        self.chosen = {}
        self.corridor = {}
        self.holders = {}
        self.corridors = {}
        self.hard = False

    def users(self, node, net):
        return [other for other in self.usage.get(node, ()) if other != net]

    def corridor_nodes(self, window, upward):
        key = (window, upward)
        if key not in self.corridors:
            row, start, end = window
            nodes = set()
            for x, y in run_points(self.grid, row, start, end)[:2]:
                nodes |= track_nodes(self.grid, x, y, upward)
            self.corridors[key] = frozenset(nodes)
        return self.corridors[key]

    def set_corridor(self, net, nodes):
        for node in self.corridor.get(net, ()):
            self.holders[node].discard(net)
        self.corridor[net] = set(nodes)
        for node in nodes:
            self.holders.setdefault(node, set()).add(net)

    def crowd(self, node, net):
        """Other nets on a node or within reach of it, and pins whose corridor holds it."""
        grid = self.grid
        position, row, layer = node
        crowd = len(self.users(node, net))
        mine = grid.held(node, net)
        for other, distance in grid.near[layer][position]:
            neighbour = (other, row, layer)
            for stranger in self.users(neighbour, net):
                if distance < reach(layer, mine, grid.held(neighbour, stranger)) - 1e-9:
                    crowd += 1
        if layer == 2:
            crowd += len(self.holders.get(node, ()))
        return crowd

    def price(self, node, net, present):
        """Cost of a step onto a node; in a hard route, any crowd blocks it."""
        if node in self.grid.fixed and self.grid.fixed[node] != net:
            return None
        crowd = self.crowd(node, net)
        if self.hard:
            return None if crowd else 1.0
        return (1.0 + self.history.get(node, 0.0)) * (1.0 + present * crowd)

    def via_price(self, node, net, present):
        """Crowd that a via's landings meet on both layers."""
        position, row, _ = node
        crowd = 0
        for layer in (1, 2):
            for other, distance in self.grid.near[layer][position]:
                if distance < reach(layer, "via") - 1e-9:
                    crowd += len(self.users((other, row, layer), net))
        if self.hard:
            return 1e6 * crowd
        return present * crowd * 4.0

    def connect(self, net, sets, present, gate_sets=()):
        """Join terminal sets; a gate set is reached at one node, a diffusion set whole."""
        first = sets[0]
        real = set() if id(first) in gate_sets else set(first)
        candidates = set(first)
        edges = []
        for targets in sets[1:]:
            sources = real or candidates
            if sources & targets:
                hit = sorted(sources & targets)[0]
                real |= {hit} if id(targets) in gate_sets else set(targets)
                continue
            queue = [(0.0, node) for node in sorted(sources)]
            heapq.heapify(queue)
            cost = {node: 0.0 for node in sources}
            back = {}
            found = None
            while queue:
                distance, node = heapq.heappop(queue)
                if distance > cost.get(node, math.inf):
                    continue
                if node in targets:
                    found = node
                    break
                for target, step in self.grid.neighbours(node):
                    price = self.price(target, net, present)
                    if price is None:
                        continue
                    extra = self.via_price(node, net, present) if target[2] != node[2] else 0.0
                    new = distance + step * price + extra
                    if new < cost.get(target, math.inf):
                        cost[target] = new
                        back[target] = node
                        heapq.heappush(queue, (new, target))
            if found is None:
                return None
            node = found
            path = [node]
            while node not in sources:
                node = back[node]
                path.append(node)
            for first_node, second_node in zip(path, path[1:]):
                edges.append((second_node, first_node))
            real |= set(path)
            real |= {found} if id(targets) in gate_sets else set(targets)
        return edges

    def window_price(self, net, window, present):
        row, start, end = window
        total = 0.0
        for position in range(start, end + 1):
            price = self.price((position, row, 1), net, present)
            if price is None:
                return None
            total += price
        return total

    def route_one(self, net, present):
        sets = terminal_sets(self.grid, net)
        gates = gate_set_ids(self.grid, net, sets)
        if net not in self.pins:
            return self.connect(net, sets, present, gates) if len(sets) >= 2 else []
        base = self.connect(net, sets, present, gates) if len(sets) >= 2 else []
        if base is None:
            return None
        self.set_corridor(net, ())
        own = {node for edge in base for node in edge if node[2] == 2}
        tree = {node for edge in base for node in edge}
        if not tree:
            tree = {sorted(sets[0])[0]} if id(sets[0]) in gates else set(sets[0])

        # Price each run by its wire and the Metal2 that stands in its corridor, on
        # either side; the net's own Metal2 there counts twice
        options = []
        for window in self.windows:
            row, start, end = window
            if any(other != net and other_row == row and start - 2 <= other_end and other_start <= end + 2
                   for other, (other_row, other_start, other_end) in self.chosen.items()):
                continue
            claim = self.window_price(net, window, present)
            if claim is None:
                continue
            for upward in (False, True):
                nodes = self.corridor_nodes(window, upward)
                if self.hard and any(self.usage.get(node) or node in own for node in nodes):
                    continue
                corridor = 0.0
                for node in nodes:
                    crowd = len(self.usage.get(node, ())) + (2 if node in own else 0)
                    if crowd:
                        corridor += (1.0 + self.history.get(node, 0.0)) * (1.0 + present * crowd)
                options.append((claim + corridor, window, upward))
        options.sort(key=lambda item: (item[0], item[1], item[2]))
        best = None
        for cost, window, upward in options[:6]:
            row, start, end = window
            nodes = {(position, row, 1) for position in range(start, end + 1)}
            extra = self.connect(net, [tree, nodes], present)
            if extra is None:
                continue
            total = cost + sum(self.price(node, net, present) or 0.0 for edge in extra for node in edge)
            if best is None or total < best[0]:
                best = (total, window, upward, extra)
        if best is None:
            return None
        _, window, upward, extra = best
        row, start, end = window
        edges = base + extra
        for position in range(start, end):
            edge = ((position, row, 1), (position + 1, row, 1))
            if edge not in edges and edge[::-1] not in edges:
                edges.append(edge)
        self.chosen[net] = window
        self.set_corridor(net, self.corridor_nodes(window, upward))
        return edges

    def occupy(self, net, edges, sign):
        for node in {node for edge in edges for node in edge}:
            users = self.usage.setdefault(node, [])
            if sign > 0:
                users.append(net)
            else:
                users.remove(net)

    def shapes(self):
        """What each used node holds: a via landing, a gate contact or a wire."""
        held = {}
        contacts = contacts_of(self.grid, self.routes)
        for (net, _), (position, row) in contacts.items():
            held[((position, row, 1), net)] = "contact"
        for net, edges in self.routes.items():
            for first, second in edges:
                if first[2] != second[2]:
                    held[((first[0], first[1], 1), net)] = "via"
                    held[((first[0], first[1], 2), net)] = "via"
        return held

    def conflicts(self):
        bad = set()
        held = self.shapes()
        for node, users in self.usage.items():
            if not users:
                continue
            if len(set(users)) > 1 or (node[2] == 2 and self.holders.get(node)):
                bad.add(node)
            position, row, layer = node
            for net in set(users):
                mine = held.get((node, net), "wire")
                for other, distance in self.grid.near[layer][position]:
                    neighbour = (other, row, layer)
                    for stranger in set(self.usage.get(neighbour, ())) - {net}:
                        theirs = held.get((neighbour, stranger), "wire")
                        if distance < reach(layer, mine, theirs) - 1e-9:
                            bad.add(node)
        return bad

    def culprits(self, bad):
        """Nets on a clashing node or next to one, and pins whose corridor holds it."""
        found = set()
        for position, row, layer in bad:
            found |= set(self.usage.get((position, row, layer), ()))
            found |= self.holders.get((position, row, layer), set())
            for other, _ in self.grid.near[layer][position]:
                found |= set(self.usage.get((other, row, layer), ()))
        return sorted(found)

    def state(self, net):
        return self.routes[net], set(self.corridor.get(net, ())), self.chosen.get(net)

    def restore(self, net, state):
        edges, corridor, chosen = state
        self.set_corridor(net, corridor)
        if chosen is not None:
            self.chosen[net] = chosen
        self.routes[net] = edges
        self.occupy(net, edges, 1)

    def reroute_hard(self, group, bad, present):
        """Route the nets of a group again in turn with everything else as a hard block;
        keep the result where it leaves fewer clashes."""
        states = {net: self.state(net) for net in group}
        for net in group:
            self.occupy(net, self.routes[net], -1)
            self.set_corridor(net, ())
        placed = {}
        self.hard = True
        try:
            for net in group:
                edges = self.route_one(net, present)
                if edges is None:
                    break
                placed[net] = edges
                self.routes[net] = edges
                self.occupy(net, edges, 1)
        finally:
            self.hard = False
        if len(placed) == len(group):
            after = self.conflicts()
            if len(after) < len(bad):
                return after
        for net, edges in placed.items():
            self.occupy(net, edges, -1)
        for net in group:
            self.restore(net, states[net])
        return None

    def repair(self, bad, present):
        for net in self.culprits(bad):
            if bad:
                bad = self.reroute_hard([net], bad, present) or bad
        for first in self.culprits(bad):
            for second in self.nets:
                if bad and second != first:
                    bad = (self.reroute_hard([first, second], bad, present)
                           or self.reroute_hard([second, first], bad, present) or bad)
        return bad

    def run(self, iterations):
        """Negotiate, repairing once few clashes are left, until none is left and every pin has its access points."""
        present = 0.3
        for iteration in range(iterations):
            for net in self.nets:
                if net in self.routes:
                    self.occupy(net, self.routes[net], -1)
                edges = self.route_one(net, present)
                if edges is None:
                    raise LayoutError(f"net {net} cannot reach its terminals")
                self.routes[net] = edges
                self.occupy(net, edges, 1)
            bad = self.conflicts()
            if bad and len(bad) <= REPAIR_AT and iteration + 1 >= REPAIR_AFTER:
                bad = self.repair(bad, present)
            if not bad:
                metal2 = [node for node, users in self.usage.items() if node[2] == 2 and users]
                if all(len(access_points(self.grid, net, self.routes[net], metal2)) >= 2 for net in self.pins):
                    return iteration + 1
            for node in bad:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            present = min(present * GROWTH, 1e4)
        raise LayoutError(f"routing did not converge in {iterations} iterations")


def contacts_of(grid, routes):
    contacts = {}
    for net, edges in routes.items():
        used = {node for edge in edges for node in edge}
        for index, group in enumerate(grid.gate_groups.get(net, [])):
            for position in group:
                for row in grid.contact_rows:
                    if (position, row, 1) in used and (net, index) not in contacts:
                        contacts[(net, index)] = (position, row)
    return contacts


def route(frame, gates, slots, cell, iterations=300, order=0):
    """Route every net, stopping at the first clean pass or after a set count of passes.

    Order 0 routes the nets by name, and any other order shuffles them with that seed.
    """
    grid = Grid(frame, slots, gates)
    nets = sorted({net for (position, _, _), net in grid.fixed.items()} |
                  {net for _, net, _ in gates})
    nets = [net for net in nets if net not in ("VDD", "VSS")]
    if order:
        random.Random(order).shuffle(nets)
    pins = set(cell["inputs"]) | set(cell["outputs"])
    router = Router(grid, nets, pins)
    count = router.run(iterations)
    grid.contacts = contacts_of(grid, router.routes)
    return grid, router.routes, count


def pitch_counts(frame, gates):
    """Gaps between neighbouring gate columns, by the pitch that each takes."""
    positions = [position for position, _, _ in gates]
    counts = {"contacted": 0, "close": 0, "break": 0}
    for first, second in zip(positions, positions[1:]):
        gap = round(frame.x(second) - frame.x(first), 3)
        if second - first > 2:
            counts["break"] += 1
        elif gap < CONTACTED_PITCH - 1e-9:
            counts["close"] += 1
        else:
            counts["contacted"] += 1
    return counts


# Geometry

def draw(cell_name, cells_dir=None):
    cell = cells.load(cell_name, cells_dir)
    base = Path(cells_dir) if cells_dir else cells.CELLS_DIR
    netlist = cells.read_cdl(base / cell_name / f"{cell_name}.cdl")
    rows = build_columns(cell, netlist)
    gates, slots, last = positions(rows)
    pins = set(cell["inputs"]) | set(cell["outputs"])

    # Route with the cell's recorded widening and net order, or else search them:
    # the densest pitch first, each widening with every net order in turn
    failures = []
    for spread, order in route_attempts(cell):
        frame = frame_for(rows, gates, slots, last, pins, spread)
        try:
            grid, routes, iterations = route(frame, gates, slots, cell, ROUTE_PASSES, order)
            break
        except LayoutError as error:
            print(f"{cell_name}: no route with the column steps widened by {spread:.3f} um "
                  f"and net order {order} ({error})")
            failures.append({"spread_um": spread, "order": order, "error": str(error)})
    else:
        raise LayoutError(f"{cell_name}: no route at any widening and net order tried")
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
                add("GatPoly", box(x_of(first_gate) - length / 2, bridge_low,
                                   x_of(second_gate) + length / 2, bridge_low + rule("Gat_a")))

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
    def y_of(position, row, toward):
        if row in frame.mid_rows():
            return frame.rows[row].y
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
            else:
                half = frame.rows[first_node[1]].half
                y = frame.rows[first_node[1]].y
                metal1.insert(box(x1 - WIRE / 2, y - half, x2 + WIRE / 2, y + half))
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
            need = int(math.ceil((least * 1e6 / frame_box.height() - frame_box.width()) / 5.0)) * 5 + 5
            half = int(math.ceil(need / 10.0)) * 5
            for extension in (db.Box(frame_box.left, frame_box.bottom, frame_box.right + need, frame_box.top),
                              db.Box(frame_box.left - need, frame_box.bottom, frame_box.right, frame_box.top),
                              db.Box(frame_box.left - half, frame_box.bottom, frame_box.right + half, frame_box.top)):
                trial = (db.Region(extension) - metal1).sized(um(space) - 1)
                if (trial & others).is_empty():
                    grown.insert(extension)
                    break
        net_metal1[net] = (metal1 + grown).merged()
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
        "spread_um": spread, "order": order, "failed": failures,
        "positions": last + 1, "iterations": iterations, "metal2_nets": metal2_nets,
        "contacts": {f"{net}/{index}": list(node) for (net, index), node in sorted(grid.contacts.items())},
    }
    return layout, top, layer, width, pin_shapes, record, [frame.rows[row].y for row in grid.pin_rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw an ig_ cell with klayout.db")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--record")
    args = parser.parse_args(argv)
    print(f"drawing {args.cell}")
    layout, top, layer, width, pin_shapes, record, pin_rows = draw(args.cell)
    finish.finish(top, layer, width, pin_shapes, cells.load(args.cell), pin_rows)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"{args.cell}: {record['sites']} sites for {record['columns']} gate columns "
          f"(target {record['target_sites']}), routed in {record['iterations']} iterations, "
          f"Metal2 on {record['metal2_nets']}")
    if args.record:
        Path(args.record).write_text(json.dumps(record, indent=2) + "\n")
        route_record = {"cell": args.cell, "route": "klayout.db", "sites": record["sites"],
                        "columns": record["columns"], "target_sites": record["target_sites"],
                        "spread_um": record["spread_um"], "order": record["order"],
                        "metal2_nets": record["metal2_nets"],
                        "reason": "drawn by the klayout.db route from the same placement, every drain fully contacted"}
        Path(args.record).with_name(f"{args.cell}.route.json").write_text(json.dumps(route_record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
