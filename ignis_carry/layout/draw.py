"""klayout.db route for ig_ cells"""
import argparse
import heapq
import json
import math
import sys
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

# Cell grid: slots and gate columns alternate every HALF_PITCH
HALF_PITCH = 0.34
FIRST_SLOT_X = 0.48 + 0.34

# Row levels of the routing grid (um)
N_ACTIV_BOTTOM = 0.48
P_ACTIV_TOP = 3.30
TRACK_Y = {1: 1.18, 2: 1.68, 3: 2.10}
N_ROW, T1, T2, T3, P_ROW = 0, 1, 2, 3, 4
CONTACT_ROWS = (T2, T3)
PIN_ROWS = (T2, T3)
ACCESS_Y = {T2: 1.68, T3: 2.10}

WIRE = 0.16
WIDE_WIRE = 0.21
VIA = 0.19
M2_WIDTH = 0.20


class LayoutError(RuntimeError):
    pass


# Schematic and placement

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


# Routing grid: nodes are (position, row, layer); one spare column each side

M2_ROW = P_ROW
M2_ROWS = (N_ROW, T1, T2, T3, M2_ROW)
M2_Y = {N_ROW: 0.72, T1: 1.18, T2: 1.68, T3: 2.10, M2_ROW: 2.72}


class Grid:
    def __init__(self, last, slots, gates):
        self.first, self.last = -1, last + 1
        self.fixed = {}
        self.blocked = set()
        self.terminals = {}
        for kind, row in (("nmos", N_ROW), ("pmos", P_ROW)):
            for position in range(self.first, self.last + 1):
                net = slots[kind].get(position)
                if net is None:
                    self.blocked.add((position, row, 1))
                else:
                    self.fixed[(position, row, 1)] = net
                    self.terminals.setdefault(net, set()).add((position, row, 1))
        for position in range(self.first, self.last + 1):
            if position in (self.first, self.last):
                for row in (N_ROW, M2_ROW):
                    self.blocked.add((position, row, 2))
        self.gate_groups = {}
        for position, net, _ in gates:
            groups = self.gate_groups.setdefault(net, [])
            if groups and groups[-1][-1] == position - 2:
                groups[-1].append(position)
            else:
                groups.append([position])

    def inside(self, position):
        return self.first <= position <= self.last

    def neighbours(self, node):
        position, row, layer = node
        steps = []
        if layer == 1:
            if row in (T1, T2, T3):
                for step in (-1, 1):
                    if self.inside(position + step):
                        steps.append(((position + step, row, 1), 1.0))
            vertical = {N_ROW: [T1], T1: [N_ROW, T2], T2: [T1, T3], T3: [T2, P_ROW],
                        P_ROW: [T3]}[row]
            for other in vertical:
                if (position, other, 1) not in self.blocked:
                    cost = 1.5 if {row, other} <= {T1, T2, T3} else 1.0
                    steps.append(((position, other, 1), cost))
            if (position, row, 1) not in self.blocked:
                steps.append(((position, row, 2), 5.0))
        else:
            index = M2_ROWS.index(row)
            for other in M2_ROWS[max(0, index - 1):index + 2]:
                if other != row:
                    steps.append(((position, other, 2), 2.0))
            for step in (-1, 1):
                if self.inside(position + step):
                    steps.append(((position + step, row, 2), 2.0))
            if (position, row, 1) not in self.blocked:
                steps.append(((position, row, 1), 5.0))
        return [(target, cost) for target, cost in steps if target not in self.blocked]


def terminal_sets(grid, net):
    sets = []
    diffusion = grid.terminals.get(net, set())
    for kind_row in (N_ROW, P_ROW):
        for node in sorted(diffusion):
            if node[1] != kind_row:
                continue
            if sets and any(other[1] == kind_row and node[0] - other[0] == 1 for other in sets[-1]):
                sets[-1].add(node)
            else:
                sets.append({node})
    for group in grid.gate_groups.get(net, []):
        sets.append({(position, row, 1) for position in group for row in CONTACT_ROWS})
    return sets


def gate_set_ids(grid, net, sets):
    gate_nodes = {(position, row, 1) for group in grid.gate_groups.get(net, [])
                  for position in group for row in CONTACT_ROWS}
    return {id(item) for item in sets if item <= gate_nodes}


def run_points(row, start, end, width, metal2_nodes=()):
    """Access points of a wire on a pin row from one column to another."""
    left = x_of(start) - WIRE / 2
    right = x_of(end) + WIRE / 2
    points = []
    for index in range(int(width / SITE_WIDTH) + 1):
        x = index * SITE_WIDTH
        if not (left <= x - 0.145 and x + 0.145 <= right):
            continue

        # Keep the point, and one way along its x track to the cell's edge, clear of Metal2
        near = [M2_Y[node[1]] - ACCESS_Y[row] for node in metal2_nodes
                if abs(x_of(node[0]) - x) < 0.56]
        if any(abs(offset) < 0.415 for offset in near):
            continue
        if any(offset > 0 for offset in near) and any(offset < 0 for offset in near):
            continue
        points.append((round(x, 3), ACCESS_Y[row]))
    return points


def pin_windows(grid, width):
    """Shortest runs on a pin row that give two access points."""
    windows = []
    for row in PIN_ROWS:
        for start in range(grid.first, grid.last + 1):
            for end in range(start, grid.last + 1):
                if len(run_points(row, start, end, width)) >= 2:
                    windows.append((row, start, end))
                    break
    return windows


def access_points(net, edges, width, metal2_nodes):
    points = []
    for row in PIN_ROWS:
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
            points += run_points(row, start, end, width, metal2_nodes)
    return points


class Router:
    """Negotiated congestion routing: nets share nodes at a rising price until none do."""

    def __init__(self, grid, nets, pins, width):
        self.grid = grid
        self.nets = nets
        self.pins = pins
        self.width = width
        self.history = {}
        self.usage = {}
        self.routes = {}
        self.windows = pin_windows(grid, width)

    def users(self, node, net):
        return [other for other in self.usage.get(node, ()) if other != net]

    def price(self, node, net, present):
        if node in self.grid.fixed and self.grid.fixed[node] != net:
            return None
        cost = 1.0 + self.history.get(node, 0.0)
        crowd = len(self.users(node, net))
        position, row, layer = node
        if layer == 2:
            for step in (-1, 1):
                crowd += len(self.users((position + step, row, 2), net))
        return cost * (1.0 + present * crowd)

    def via_price(self, position, row, net, present):
        crowd = 0
        for step in (-1, 1):
            neighbour = (position + step, row, 1)
            crowd += len(self.users(neighbour, net))
            if neighbour in self.grid.fixed and self.grid.fixed[neighbour] != net:
                crowd += 1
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
                    extra = 0.0
                    if target[2] != node[2]:
                        extra = self.via_price(node[0], node[1], net, present) + 1e3 * (
                            node[0] in (self.grid.first, self.grid.last))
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
        best = None
        base = self.connect(net, sets, present, gates) if len(sets) >= 2 else []
        if base is None:
            return None
        tree = {node for edge in base for node in edge}
        if not tree:
            if id(sets[0]) in gates:
                tree = {sorted(sets[0])[0]}
            else:
                tree = set(sets[0])
        others = [node for node, users in self.usage.items()
                  if node[2] == 2 and any(user != net for user in users)]
        options = []
        clear = [window for window in self.windows
                 if len(run_points(window[0], window[1], window[2], self.width, others)) >= 2]
        for window in clear or self.windows:
            row, start, end = window
            claim = self.window_price(net, window, present)
            if claim is None:
                continue
            nodes = {(position, row, 1) for position in range(start, end + 1)}
            extra = self.connect(net, [tree, nodes], present)
            if extra is None:
                continue
            total = claim + sum(self.price(node, net, present) or 0.0
                                for edge in extra for node in edge)
            options.append((total, window, extra))
        options.sort(key=lambda item: (item[0], item[1]))
        for _, (row, start, end), extra in options:
            edges = base + extra
            for position in range(start, end):
                edge = ((position, row, 1), (position + 1, row, 1))
                if edge not in edges and edge[::-1] not in edges:
                    edges.append(edge)
            own = [node for edge in edges for node in edge if node[2] == 2]
            if len(access_points(net, edges, self.width, others + own)) >= 2:
                return edges
        return base + options[0][2] if options else None

    def occupy(self, net, edges, sign):
        for node in {node for edge in edges for node in edge}:
            users = self.usage.setdefault(node, [])
            if sign > 0:
                users.append(net)
            else:
                users.remove(net)

    def conflicts(self):
        bad = set()
        for node, users in self.usage.items():
            if len(set(users)) > 1:
                bad.add(node)
            if node[2] == 2 and users:
                for step in (-1, 1):
                    other = set(self.usage.get((node[0] + step, node[1], 2), ())) - set(users)
                    if other:
                        bad.add(node)
        for net, edges in self.routes.items():
            for first, second in edges:
                if first[2] != second[2]:
                    for step in (-1, 1):
                        neighbour = (first[0] + step, first[1], 1)
                        others = set(self.usage.get(neighbour, ())) - {net}
                        if neighbour in self.grid.fixed and self.grid.fixed[neighbour] != net:
                            others.add(self.grid.fixed[neighbour])
                        if others:
                            bad.add(first)
        return bad

    def run(self, iterations):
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
            metal2 = [node for node, users in self.usage.items() if node[2] == 2 and users]
            short = [net for net in self.pins
                     if len(access_points(net, self.routes[net], self.width, metal2)) < 2]
            if not bad and not short:
                return iteration + 1
            for node in bad:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            for net in short:
                columns = {node[0] for edge in self.routes[net] for node in edge
                           if node[1] in PIN_ROWS and node[2] == 1}
                for node in metal2:
                    if any(abs(node[0] - column) <= 2 for column in columns):
                        self.history[node] = self.history.get(node, 0.0) + 0.5
            present = min(present * 1.05, 10.0)
        raise LayoutError(f"routing did not converge in {iterations} iterations")


def contacts_of(grid, routes):
    contacts = {}
    for net, edges in routes.items():
        used = {node for edge in edges for node in edge}
        for index, group in enumerate(grid.gate_groups.get(net, [])):
            for position in group:
                for row in CONTACT_ROWS:
                    if (position, row, 1) in used and (net, index) not in contacts:
                        contacts[(net, index)] = (position, row)
    return contacts


def route(gates, slots, last, cell, width, iterations=300):
    """Route every net, stopping at the first clean pass or after a set count of passes."""
    nets = sorted({net for kind in slots for net in slots[kind].values()} |
                  {net for _, net, _ in gates})
    nets = [net for net in nets if net not in ("VDD", "VSS")]
    grid = Grid(last, slots, gates)
    pins = set(cell["inputs"]) | set(cell["outputs"])
    router = Router(grid, nets, pins, width)
    count = router.run(iterations)
    grid.contacts = contacts_of(grid, router.routes)
    return grid, router.routes, count


# Geometry

def x_of(position):
    return FIRST_SLOT_X + HALF_PITCH * position


def contact_count(width):
    size, space, enclosure = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    return int((width - 2 * enclosure + space) // (size + space) + 1e-9)


def draw(cell_name, cells_dir=None):
    cell = cells.load(cell_name, cells_dir)
    base = Path(cells_dir) if cells_dir else cells.CELLS_DIR
    netlist = cells.read_cdl(base / cell_name / f"{cell_name}.cdl")
    rows = build_columns(cell, netlist)
    gates, slots, last = positions(rows)
    width = math.ceil((x_of(last + 1) + WIRE / 2 + 0.1 - 1e-9) / SITE_WIDTH) * SITE_WIDTH
    grid, routes, iterations = route(gates, slots, last, cell, width)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def add(name, shape):
        top.shapes(layer[name]).insert(shape)

    wn = rows["nmos"][0]["w"] * 1e6
    wp = rows["pmos"][0]["w"] * 1e6
    n_bottom, n_top = N_ACTIV_BOTTOM, N_ACTIV_BOTTOM + wn
    p_bottom, p_top = P_ACTIV_TOP - wp, P_ACTIV_TOP
    enclosure, size = rule("Cnt_c"), rule("Cnt_a")
    pitch = size + rule("Cnt_b")
    endcap = rule("M1_c1")
    strap = {}

    # Diffusion, contacts and straps
    for kind, (bottom, top_edge) in (("nmos", (n_bottom, n_top)), ("pmos", (p_bottom, p_top))):
        present = sorted(slots[kind])
        gate_positions = {gate[0] for gate in gates}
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
        count = contact_count(top_edge - bottom)
        for position in present:
            x = x_of(position)
            first = (bottom + top_edge) / 2 - (count * size + (count - 1) * rule("Cnt_b")) / 2
            for index in range(count):
                y = first + index * pitch
                add("Cont", box(x - size / 2, y, x + size / 2, y + size))
            low = first - endcap
            high = first + (count - 1) * pitch + size + endcap
            net = slots[kind][position]
            half = WIRE / 2
            if net == "VSS":
                low = 0.0
            elif net == "VDD":
                high = ROW_HEIGHT
            elif (high - low) * WIRE < rule("M1_d"):
                # Grow a short strap toward the rail, and wider, to meet the least Metal1 area
                if kind == "nmos":
                    low = RAIL_HALF + rule("M1_b")
                else:
                    high = ROW_HEIGHT - RAIL_HALF - rule("M1_b")
                half = max(half, math.ceil((rule("M1_d") / (high - low) / 2 + 0.001) / 0.005) * 0.005)
            add("Metal1", box(x - half, low, x + half, high))
            strap[(position, N_ROW if kind == "nmos" else P_ROW)] = (low, high)
        for position in present:
            if slots[kind].get(position + 1) == slots[kind][position]:
                low, high = strap[(position, N_ROW if kind == "nmos" else P_ROW)]
                add("Metal1", box(x_of(position), low, x_of(position + 1), high))

    # Gates and poly bridges
    endcap_poly = rule("Gat_c")
    length = rows["nmos"][0]["l"] * 1e6
    for position, net, _ in gates:
        x = x_of(position)
        add("GatPoly", box(x - length / 2, n_bottom - endcap_poly, x + length / 2, p_top + endcap_poly))
    for net, groups in grid.gate_groups.items():
        for group in groups:
            for first, second in zip(group, group[1:]):
                add("GatPoly", box(x_of(first) - length / 2, 1.43, x_of(second) + length / 2, 1.56))

    # Gate contacts
    pad = size / 2 + rule("Cnt_d")
    contact_metal = {}
    for (net, _), (position, row) in sorted(grid.contacts.items()):
        x, y = x_of(position), TRACK_Y[row]
        add("GatPoly", box(x - pad, y - pad, x + pad, y + pad))
        add("Cont", box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        contact_metal.setdefault(net, []).append(
            box(x - WIRE / 2, y - size / 2 - endcap, x + WIRE / 2, y + size / 2 + endcap))
    for net, groups in grid.gate_groups.items():
        for index in range(len(groups)):
            if (net, index) not in grid.contacts:
                raise LayoutError(f"{cell_name}: gate group {index} of {net} got no contact")

    # Wires on Metal1 and Metal2, and vias between them
    def strap_end(position, row, toward):
        low, high = strap[(position, row)]
        return high if toward > (low + high) / 2 else low

    pins = set(cell["inputs"]) | set(cell["outputs"])
    pin_shapes = {}
    net_metal1 = {}
    metal2_nets = []
    via_half = VIA / 2
    for net, edges in routes.items():
        metal1 = db.Region()
        metal2 = db.Region()
        nodes = {node for edge in edges for node in edge}
        for shape in contact_metal.get(net, []):
            metal1.insert(shape)
        for first, second in edges:
            x1, x2 = x_of(first[0]), x_of(second[0])
            if first[2] != second[2]:
                x, y = x1, M2_Y[first[1]]
                add("Via1", box(x - via_half, y - via_half, x + via_half, y + via_half))
                if first[1] in TRACK_Y:
                    metal1.insert(box(x - 0.145, y - WIDE_WIRE / 2, x + 0.145, y + WIDE_WIRE / 2))
                else:
                    metal1.insert(box(x - WIDE_WIRE / 2, y - 0.145, x + WIDE_WIRE / 2, y + 0.145))
                metal2.insert(box(x - 0.145, y - M2_WIDTH / 2, x + 0.145, y + M2_WIDTH / 2))
                for step in (-1, 1):
                    for layer_index, region, half in ((1, metal1, WIRE / 2), (2, metal2, M2_WIDTH / 2)):
                        if (first[0] + step, first[1], layer_index) in nodes:
                            region.insert(box(x, y - half, x_of(first[0] + step), y + half))
            elif first[2] == 2:
                y1, y2 = M2_Y[first[1]], M2_Y[second[1]]
                metal2.insert(box(x1 - M2_WIDTH / 2, y1 - M2_WIDTH / 2, x2 + M2_WIDTH / 2, y2 + M2_WIDTH / 2)
                              if first[1] == second[1] else
                              box(x1 - M2_WIDTH / 2, y1, x1 + M2_WIDTH / 2, y2))
            elif first[0] == second[0]:
                if first[1] in TRACK_Y and second[1] in TRACK_Y:
                    y1, y2 = TRACK_Y[first[1]], TRACK_Y[second[1]]
                elif first[1] in TRACK_Y:
                    y1 = TRACK_Y[first[1]]
                    y2 = strap_end(second[0], second[1], y1)
                else:
                    y2 = TRACK_Y[second[1]]
                    y1 = strap_end(first[0], first[1], y2)
                metal1.insert(box(x1 - WIRE / 2, y1, x1 + WIRE / 2, y2))
            else:
                half = WIDE_WIRE / 2
                y = TRACK_Y[first[1]]
                metal1.insert(box(x1 - WIRE / 2, y - half, x2 + WIRE / 2, y + half))
        for node in {node for edge in edges for node in edge}:
            if node[2] == 1 and node[1] in TRACK_Y:
                half = WIDE_WIRE / 2
                y = TRACK_Y[node[1]]
                metal1.insert(box(x_of(node[0]) - WIRE / 2, y - half, x_of(node[0]) + WIRE / 2, y + half))
            if node[2] == 2:
                y = M2_Y[node[1]]
                metal2.insert(box(x_of(node[0]) - M2_WIDTH / 2, y - M2_WIDTH / 2,
                                  x_of(node[0]) + M2_WIDTH / 2, y + M2_WIDTH / 2))
        metal1.merge()
        metal2.merge()
        grown = db.Region()
        least = rule("Mn_d")
        for polygon in metal2.each():
            area = polygon.area() * 1e-6
            if area < least:
                frame = polygon.bbox()
                height = frame.height() / 1000
                extra = um(((least + 0.005) / height - frame.width() / 1000) / 2)
                grown.insert(db.Box(frame.left - extra, frame.bottom, frame.right + extra, frame.top))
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
            frame = polygon.bbox()
            need = int(math.ceil((least * 1e6 / frame.height() - frame.width()) / 5.0)) * 5 + 5
            half = int(math.ceil(need / 10.0)) * 5
            for extension in (db.Box(frame.left, frame.bottom, frame.right + need, frame.top),
                              db.Box(frame.left - need, frame.bottom, frame.right, frame.top),
                              db.Box(frame.left - half, frame.bottom, frame.right + half, frame.top)):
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

    record = {
        "cell": cell_name, "width_um": round(width, 3), "sites": int(round(width / SITE_WIDTH)),
        "positions": last + 1, "iterations": iterations, "metal2_nets": metal2_nets,
        "contacts": {f"{net}/{index}": list(node) for (net, index), node in sorted(grid.contacts.items())},
    }
    return layout, top, layer, width, pin_shapes, record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw an ig_ cell with klayout.db")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--record")
    args = parser.parse_args(argv)
    print(f"drawing {args.cell}")
    layout, top, layer, width, pin_shapes, record = draw(args.cell)
    finish.finish(top, layer, width, pin_shapes, cells.load(args.cell), ACCESS_Y.values())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"{args.cell}: {record['sites']} sites, routed in {record['iterations']} iterations, "
          f"Metal2 on {record['metal2_nets']}")
    if args.record:
        Path(args.record).write_text(json.dumps(record, indent=2) + "\n")
        route = {"cell": args.cell, "route": "klayout.db", "sites": record["sites"],
                 "metal2_nets": record["metal2_nets"],
                 "reason": "drawn by the klayout.db route from the same placement, every drain fully contacted"}
        Path(args.record).with_name(f"{args.cell}.route.json").write_text(json.dumps(route, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
