"""Routing of ig_ cells on a grid of columns and rows, by negotiated congestion"""
import heapq
import math
import random

from ignis_carry.layout.place import (
    GATE_TO_CONTACT, M2_ONLY, M2_WIDTH, N_ROW, SITE_WIDTH, TRACK_X, VIA_END, WIDE_WIRE, WIRE, LayoutError, frame_for,
    snap, step_widening)
from ignis_carry.rules import rule


class RouteStall(LayoutError):
    """A route that did not converge, with the clashing nodes of its pass with the fewest."""

    def __init__(self, message, bad):
        super().__init__(message)
        self.bad = bad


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


def route_attempts(cell):
    """Widening and net order of the cell's own [route] setting, or None where it has none."""
    settings = cell.get("route")
    if settings is None:
        return None
    if not isinstance(settings, dict) or set(settings) != {"spread_um", "order", "reason"}:
        raise LayoutError(f"{cell['name']}: [route] needs exactly spread_um, order and reason, not {settings!r}")
    spread, order, reason = settings["spread_um"], settings["order"], settings["reason"]
    if isinstance(spread, bool) or not isinstance(spread, (int, float)) or not 0 <= spread <= 1:
        raise LayoutError(f"{cell['name']}: [route] spread_um must be a length from 0 to 1 um, not {spread!r}")
    if isinstance(order, bool) or not isinstance(order, int) or order < 0:
        raise LayoutError(f"{cell['name']}: [route] order must be a whole number from 0, not {order!r}")
    if not isinstance(reason, str) or not reason.strip():
        raise LayoutError(f"{cell['name']}: [route] reason must say why the cell needs its own setting")
    return [(float(spread), order)]


# Step costs against one Metal1 step
VIA_COST = 5.0
METAL2_COST = 2.0

# Negotiation: passes an attempt may take, net orders a search tries, and the
# growth of the price of sharing a node from pass to pass
ROUTE_PASSES = 300
ORDERS = tuple(range(8))
GROWTH = 1.05

# A route stops once this many passes have gone by without fewer clashes than its fewest
STALL_PASSES = 100

# Repair: tried once a pass leaves this many clashing nodes or fewer, from this pass on
REPAIR_AT = 12
REPAIR_AFTER = 20

# Least height between an access point and Metal2 that the access check accepts
ACCESS_CLEAR = 0.415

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

        # Room over a series stack: over an uncontacted series node and the gates on both
        # sides of it the diffusion row holds no strap, so a Metal1 run may cross the device
        # there. A node within a wire's reach of a strap is open to the strap's net only and
        # only as a run along the row: a rise from it into the band would leave a notch
        # narrower than M1.b beside the strap. A node within a via's reach (a via's landing is
        # WIDE_WIRE across in a diffusion row) takes no via, for the same reason.
        self.pockets = set()
        self.no_via = set()
        self.no_rise = set()
        via_reach = WIDE_WIRE / 2 + HALF[1]["contact"] + SPACE[1]
        for kind, row in (("nmos", N_ROW), ("pmos", frame.p_row)):
            straps = [position for position in slots[kind] if frame.kinds[(kind, position)] == "contact"]
            for slot in sorted(slots[kind]):
                if frame.kinds[(kind, slot)] != "open":
                    continue
                for position in (slot - 1, slot, slot + 1):
                    def owners(distance):
                        return {slots[kind][other] for other in straps
                                if abs(frame.xs[other] - frame.xs[position]) < distance - 1e-9}
                    wire_owners = owners(reach(1, "wire", "contact"))
                    if len(wire_owners) > 1:
                        continue
                    node = (position, row, 1)
                    self.blocked.discard(node)
                    self.pockets.add(node)
                    if wire_owners:
                        self.fixed[node] = next(iter(wire_owners))
                        self.no_rise.add(node)
                    if owners(via_reach):
                        self.no_via.add(node)

        # Gates of one net in neighbouring columns, with no other gate between, are tied in GatPoly
        self.gate_groups = {}
        previous = None
        for position, net, _ in gates:
            groups = self.gate_groups.setdefault(net, [])
            if groups and groups[-1][-1] == previous:
                groups[-1].append(position)
            else:
                groups.append([position])
            previous = position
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

    def via_allowed(self, node):
        """A via at a node: anywhere but in the room within a via's reach of a strap."""
        position, row, _ = node
        return (position, row, 1) not in self.no_via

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
            if row in frame.mid_rows() or node in self.pockets:
                for step in (-1, 1):
                    steps.append(((position + step, row, 1), 1.0))
            else:
                # From a strap into the room over a series stack beside it
                for step in (-1, 1):
                    if (position + step, row, 1) in self.pockets:
                        steps.append(((position + step, row, 1), 1.0))
            for other in (row - 1, row + 1):
                if 0 <= other <= frame.p_row and not {node, (position, other, 1)} & self.no_rise:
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
                    if target[2] != node[2] and not self.grid.via_allowed(node):
                        continue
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
        fewest = None
        for iteration in range(iterations):
            for net in self.nets:
                if net in self.routes:
                    self.occupy(net, self.routes[net], -1)
                edges = self.route_one(net, present)
                if edges is None:
                    raise RouteStall(f"net {net} cannot reach its terminals", set())
                self.routes[net] = edges
                self.occupy(net, edges, 1)
            bad = self.conflicts()
            if bad and len(bad) <= REPAIR_AT and iteration + 1 >= REPAIR_AFTER:
                bad = self.repair(bad, present)
            if not bad:
                metal2 = [node for node, users in self.usage.items() if node[2] == 2 and users]
                if all(len(access_points(self.grid, net, self.routes[net], metal2)) >= 2 for net in self.pins):
                    return iteration + 1
            if fewest is None or len(bad) < len(fewest):
                fewest, since = set(bad), iteration
            elif iteration - since >= STALL_PASSES:
                raise RouteStall(f"routing stalled: {len(fewest)} clashing nodes at the fewest, at pass "
                                 f"{since + 1}, and no fewer in the {STALL_PASSES} passes after", fewest)
            for node in bad:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            present = min(present * GROWTH, 1e4)
        raise RouteStall(f"routing did not converge in {iterations} iterations "
                         f"({len(fewest or ())} clashing nodes at the fewest)", fewest or set())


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


# Closing a cell: widen the steps where clashes remain, then every step

RULES = ("densest pitch", "clashing steps", "every step", "cell's own setting")


def clash_steps(bad, last):
    """Widening that each clashing node asks of the column steps on both sides of its column:
    {step: um}, where step N joins positions N-1 and N.

    A clash on Metal1 asks the widening at which a gate contact keeps its spacing from a
    wire on the next position, and one on Metal2 the widening at which two Metal2 nodes on
    neighbouring positions keep theirs.
    """
    asked = {1: snap(max(0.0, reach(1, "contact") - GATE_TO_CONTACT)),
             2: snap(max(0.0, reach(2) - GATE_TO_CONTACT))}
    steps = {}
    for position, _, layer in bad:
        for step in (position, position + 1):
            if 1 <= step <= last:
                steps[step] = max(steps.get(step, 0.0), asked[layer])
    return steps


def next_widening(widened, bad, last):
    """Widening of each step for the next round, or None where every clashing step is widened.

    Each clashing step that is not widened yet is widened once, and every other step keeps
    its widening; once the clashes stand only on steps already widened, the route widens
    every step instead.
    """
    new = {step: um for step, um in clash_steps(bad, last).items() if widened.get(step, 0.0) <= 1e-9}
    if not new:
        return None
    return {**widened, **new}


def close(cell, rows, gates, slots, last, pins, iterations=ROUTE_PASSES, log=print, check=None):
    """Route a cell by the rule that closes it: the densest pitch, then widening only the steps
    where clashes remain, round by round, then every step as in the whole search.

    Returns the frame, the grid, the routes, the passes, and a record of the rule, the widened
    steps and every round tried; or, with CHECK, what CHECK makes of them. CHECK raises a
    RouteStall where a route that converged still leaves clashes, which then count as the round's.
    Only a route that stalls ends an attempt; any other error stops the search.
    """
    tried = []

    def attempt(spread, order, rule_name):
        frame = frame_for(rows, gates, slots, last, pins, spread)
        try:
            grid, routes, count = route(frame, gates, slots, cell, iterations, order)
            result = {"rule": rule_name, "order": order, "widened_steps": widened_list(spread, last),
                      "steps": last, "tried": tried}
            if rule_name == "cell's own setting":
                result["setting_reason"] = cell["route"]["reason"]
            done = (frame, grid, routes, count, result)
            if check is not None:
                done = check(*done)
        except RouteStall as error:
            bad = error.bad
            tried.append({"rule": rule_name, "sites": int(round(frame.width / SITE_WIDTH)), "order": order,
                          "widened_steps": widened_list(spread, last), "clashes": len(bad), "error": str(error)})
            log(f"{cell['name']}: no route by {rule_name} at {tried[-1]['sites']} sites, "
                f"{len(tried[-1]['widened_steps'])} steps widened, net order {order} ({error})")
            return None, bad
        return done, None

    own = route_attempts(cell)
    if own is not None:
        for spread, order in own:
            done, _ = attempt(spread, order, "cell's own setting")
            if done:
                return done
        raise LayoutError(f"{cell['name']}: no route with the cell's own [route] setting")

    widened = {}
    while True:
        done, bad = attempt(dict(widened), 0, "clashing steps" if widened else "densest pitch")
        if done:
            return done
        grown = next_widening(widened, bad, last)
        if grown is None:
            break
        widened = grown
    for spread in SPREADS[1:]:
        for order in ORDERS:
            done, _ = attempt(spread, order, "every step")
            if done:
                return done
    raise LayoutError(f"{cell['name']}: no route at any widening and net order tried")


def widened_list(spread, last):
    """[step, um] of every widened step."""
    return [[step, round(step_widening(spread, step), 3)] for step in range(1, last + 1)
            if step_widening(spread, step) > 1e-9]
