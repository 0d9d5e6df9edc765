"""Placement of ig_ cells: gate columns, diffusion and routing rows, and the cell frame"""
import math
from dataclasses import dataclass

from ignis_carry import kit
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


# Width target (um): this much a gate column plus the fixed part, rounded up to whole sites
COLUMN_TARGET_UM = 0.55
EDGES_UM = 0.48


def width_target_sites(columns):
    """Sites that a cell of this many gate columns may take: 0.55 um a column plus 0.48 um."""
    if columns < 1:
        raise LayoutError(f"a cell needs at least one gate column, not {columns}")
    return math.ceil((columns * COLUMN_TARGET_UM + EDGES_UM) / SITE_WIDTH - 1e-9)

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


# Cell frame: diffusion rows, routing rows and column positions

N_ROW = 0

# Keys of Metal2 rows that have no Metal1 row under them
M2_ONLY = 100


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


def step_widening(spread, step):
    """Widening of one column step: SPREAD is one length for every step, or a mapping
    from step (the position on its right) to length."""
    if isinstance(spread, dict):
        return spread.get(step, 0.0)
    return spread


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
        xs.append(round(xs[-1] + step + step_widening(spread, position), 3))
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


def tie(frame, gates, first, second, bottom, length):
    """GatPoly tie between the gates at positions FIRST and SECOND, from BOTTOM up Gat.a:
    (left, bottom, right, top) in um.

    The tie lies inside the band between the diffusions and keeps Gat.d from both, so that
    every gate stays a straight rectangle over its diffusion, and no other gate stands
    between the two that it ties.
    """
    nets = {position: net for position, net, _ in gates}
    if first not in nets or second not in nets:
        raise LayoutError(f"tie from {first} to {second}: both ends must be gate columns")
    if nets[first] != nets[second]:
        raise LayoutError(f"tie from {first} to {second} joins gates {nets[first]} and {nets[second]}")
    low, high = sorted((first, second))
    between = [position for position in nets if low < position < high]
    if between:
        raise LayoutError(f"tie from {first} to {second} crosses the gate at {between[0]}")
    top = bottom + rule("Gat_a")
    if bottom < frame.n_activ[1] + rule("Gat_d") - 1e-9 or top > frame.p_activ[0] - rule("Gat_d") + 1e-9:
        raise LayoutError(f"tie from {first} to {second} at {bottom:.3f} to {top:.3f} um would bend a gate "
                          f"over its diffusion: the band is {frame.n_activ[1]:.3f} to {frame.p_activ[0]:.3f} um "
                          f"less Gat.d")
    return (frame.x(low) - length / 2, bottom, frame.x(high) + length / 2, top)
