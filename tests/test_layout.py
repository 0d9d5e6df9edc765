"""klayout.db route: placement, contacts, rules"""
import klayout.db as db
import pytest

from ignis_carry import cells
from ignis_carry.layout import draw, place, route
from ignis_carry.rules import RuleError, rule


def test_rule_by_name():
    assert rule("Gat.b") == pytest.approx(0.18)
    assert rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_rule_fails():
    with pytest.raises(RuleError):
        rule("Gat.zz")


def test_unknown_kit_fails():
    with pytest.raises(RuleError):
        rule("Gat_b", kit_name="nokit")


def test_contact_count_at_and_just_under_two():
    # Two contacts need 2 x Cnt.a + Cnt.b + 2 x Cnt.c = 0.64 um of width
    assert place.contact_count(0.64) == 2
    assert place.contact_count(0.635) == 1
    assert place.contact_count(0.98) == 3
    assert place.contact_count(0.975) == 2


def finger(name, gate, drain, source):
    return {"name": name, "gate": gate, "terminals": (drain, source), "w": 0.56e-6}


def test_orient_shares_diffusion():
    row = [finger("M1", "A", "y", "VSS"), finger("M2", "B", "VSS", "z")]
    sides = place.orient(row)
    assert sides[0][1] == sides[1][0] == "VSS"


def test_orient_either_order():
    row = [finger("M1", "A", "VSS", "y"), finger("M2", "B", "z", "VSS")]
    sides = place.orient(row)
    assert sides[0][1] == sides[1][0] == "VSS"


def test_break_gets_an_empty_column():
    rows = {
        "pmos": [finger("P1", "A", "y", "VDD"), finger("P2", "B", "z", "w")],
        "nmos": [finger("N1", "A", "y", "VSS"), finger("N2", "B", "VSS", "z")],
    }
    gates, slots, last = place.positions(rows)
    assert [gate[0] for gate in gates] == [1, 5]
    assert 3 not in slots["pmos"]
    assert slots["nmos"][3] == "VSS"


def test_placement_of_unknown_finger_fails():
    description = cells.load("ig_xor2_1")
    netlist = cells.read_cdl(cells.cell_dir("ig_xor2_1") / "ig_xor2_1.cdl")
    description["placement"]["columns"][0]["pmos"] = "MP9"
    with pytest.raises(place.LayoutError, match="unknown finger"):
        place.build_columns(description, netlist)


def test_finger_placed_twice_fails():
    description = cells.load("ig_xor2_1")
    netlist = cells.read_cdl(cells.cell_dir("ig_xor2_1") / "ig_xor2_1.cdl")
    columns = description["placement"]["columns"]
    columns[1]["nmos"] = columns[0]["nmos"]
    with pytest.raises(place.LayoutError, match="twice"):
        place.build_columns(description, netlist)


def test_column_with_two_gate_nets_fails():
    description = cells.load("ig_xor2_1")
    netlist = cells.read_cdl(cells.cell_dir("ig_xor2_1") / "ig_xor2_1.cdl")
    columns = description["placement"]["columns"]
    columns[0]["nmos"], columns[1]["nmos"] = columns[1]["nmos"], columns[0]["nmos"]
    with pytest.raises(place.LayoutError, match="two gate nets"):
        place.build_columns(description, netlist)


# Column pitch

def pitch_case(nmos, pmos):
    """Rows of fingers from (gate, drain, source) triples."""
    def row(items, kind):
        return [{"name": f"{kind}{index}", "gate": gate, "terminals": (drain, source), "w": 0.74e-6}
                for index, (gate, drain, source) in enumerate(items)]
    return {"nmos": row(nmos, "N"), "pmos": row(pmos, "P")}


def gate_gaps(rows, pins=("A", "B", "Y")):
    gates, slots, last = place.positions(rows)
    kinds = place.slot_kinds(gates, slots, set(pins))
    xs = place.column_xs(gates, slots, last, kinds)
    positions = [gate[0] for gate in gates]
    return [round(xs[second] - xs[first], 3) for first, second in zip(positions, positions[1:])], xs


def test_pitches_from_the_rules_by_hand():
    # Gat.a / 2 + Cnt.f + Cnt.a / 2 = 0.065 + 0.11 + 0.08; two pads and Gat.b = 0.30 + 0.18
    assert place.CONTACTED_PITCH == pytest.approx(0.51)
    assert 2 * place.CLOSE_HALF == pytest.approx(0.48)
    assert 2 * place.BREAK_HALF == pytest.approx(0.51)
    assert place.EDGE == pytest.approx(0.255)


def test_contact_between_gates_takes_the_contacted_pitch():
    rows = pitch_case([("A", "Y", "VSS"), ("B", "VSS", "Y")], [("A", "Y", "VDD"), ("B", "VDD", "Y")])
    gaps, xs = gate_gaps(rows)
    assert gaps == [0.51]
    assert xs[0] == pytest.approx(place.EDGE)


def test_shared_series_node_takes_the_close_pitch():
    rows = pitch_case([("A", "Y", "m"), ("B", "m", "VSS")], [("A", "Y", "p"), ("B", "p", "VDD")])
    assert gate_gaps(rows)[0] == [0.48]


def test_series_node_with_a_contact_in_the_other_row_is_contacted():
    rows = pitch_case([("A", "Y", "m"), ("B", "m", "VSS")], [("A", "Y", "VDD"), ("B", "VDD", "Y")])
    assert gate_gaps(rows)[0] == [0.51]


def test_series_node_that_is_a_pin_keeps_its_contact():
    rows = pitch_case([("A", "Y", "B"), ("A", "B", "VSS")], [("A", "Y", "Z"), ("A", "Z", "VDD")])
    assert gate_gaps(rows, pins=("A", "B", "Y"))[0] == [0.51]


def test_break_takes_two_contacted_pitches():
    rows = pitch_case([("A", "Y", "VSS"), ("B", "Z", "W")], [("A", "Y", "VDD"), ("B", "Z", "W")])
    assert gate_gaps(rows)[0] == [1.02]


def test_routing_rows_of_the_chosen_fingers():
    table, m2_y, *_ = place.rows_for(0.74, 1.12)
    contact_rows = [row.y for row in table[1:-1] if row.contact]
    assert contact_rows == [1.68]
    table, m2_y, *_ = place.rows_for(0.56, 0.85)
    assert [row.y for row in table[1:-1] if row.contact] == [1.26, 1.68, 2.1]


def test_metal2_rows_by_hand():
    # Rows 0.41 um apart (Mn.a + Mn.b). The block's power grid lands a via pad reaching
    # 0.145 um from each rail's middle, so a row keeps 0.145 + 0.21 + 0.10 = 0.455 um from the
    # cell's edges. The strap vias sit at the middle of the NMOS contacts (0.80 um) and at the
    # first pitch above the routing rows that lies on the PMOS contacts (2.92 um), with Metal2
    # alone on the 0.42 um grid between the NMOS via and the routing rows (1.26) and at 2.51.
    table, m2_y, *_ = place.rows_for(0.74, 1.12)
    assert sorted(m2_y.values()) == pytest.approx([0.8, 1.26, 1.68, 2.1, 2.51, 2.92])
    assert m2_y[place.N_ROW] == pytest.approx(0.8)
    assert m2_y[len(table) - 1] == pytest.approx(2.92)
    levels = sorted(m2_y.values())
    assert min(high - low for low, high in zip(levels, levels[1:])) >= 0.41 - 1e-9
    assert levels[0] >= 0.455 - 1e-9 and levels[-1] <= place.ROW_HEIGHT - 0.455 + 1e-9


def test_metal2_row_just_past_the_rail_pad_is_left_out():
    # One more pitch above the PMOS via would stand at 3.33 um, 5 nm past 3.78 - 0.455 = 3.325
    table, m2_y, *_ = place.rows_for(0.74, 1.12)
    assert round(max(m2_y.values()) + 0.41, 3) == pytest.approx(3.33)
    assert 3.33 > place.ROW_HEIGHT - (place.VIA_END + rule("Mn_b") + place.M2_WIDTH / 2)


def test_finger_past_the_nwell_spacing_fails():
    # NMOS from 0.48 um may reach NW.d short of the NWell at 1.75 um: 0.96 um, so 0.97 fails
    place.rows_for(0.74, 1.12)
    with pytest.raises(place.LayoutError, match="NW.d"):
        place.rows_for(0.97, 1.12)


# Route settings in the cell description

def test_route_settings_are_taken_as_written():
    settings = {"spread_um": 0.135, "order": 1, "reason": "closes only at net order 1"}
    assert route.route_attempts({"name": "ig_test_1", "route": settings}) == [(0.135, 1)]
    assert route.route_attempts({"name": "ig_test_1"}) is None


@pytest.mark.parametrize("settings", [
    {"spread_um": -0.005, "order": 0, "reason": "r"},
    {"spread_um": 1.005, "order": 0, "reason": "r"},
    {"spread_um": "wide", "order": 0, "reason": "r"},
    {"spread_um": 0.1, "order": -1, "reason": "r"},
    {"spread_um": 0.1, "order": 1.5, "reason": "r"},
    {"spread_um": 0.1, "order": 0},
    {"spread_um": 0.1, "order": 0, "reason": " "},
    {"spread_um": 0.1, "order": 0, "reason": "r", "passes": 9},
    "dense",
])
def test_garbled_route_settings_fail(settings):
    with pytest.raises(place.LayoutError):
        route.route_attempts({"name": "ig_test_1", "route": settings})


# Widening only the steps where clashes remain

def test_only_the_steps_beside_a_clash_are_widened():
    # A Metal1 clash at position 5 asks steps 5 and 6 (positions 4-5 and 5-6) for the widening at
    # which a gate contact clears a wire: 0.13 + 0.08 + 0.18 - 0.255 = 0.135 um; step 3 is left
    grown = route.next_widening({}, {(5, 2, 1)}, 10)
    assert grown == {5: pytest.approx(0.135), 6: pytest.approx(0.135)}
    assert 3 not in grown


def test_step_widening_moves_only_the_columns_after_it():
    rows = pitch_case([("A", "Y", "VSS"), ("B", "VSS", "Z"), ("C", "Z", "W")],
                      [("A", "Y", "VDD"), ("B", "VDD", "Z"), ("C", "Z", "W")])
    gates, slots, last = place.positions(rows)
    kinds = place.slot_kinds(gates, slots, {"A", "B", "C", "Y"})
    plain = place.column_xs(gates, slots, last, kinds)
    wide = place.column_xs(gates, slots, last, kinds, {3: 0.135})
    assert wide[:3] == plain[:3]
    assert [round(b - a, 3) for a, b in zip(plain[3:], wide[3:])] == [0.135] * (last - 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_metal2_clash_asks_more_than_a_metal1_clash_in_either_order(reverse):
    # Metal2 nodes on neighbouring positions clear at 0.205 + 0.205 ... : reach(2) 0.41 - 0.255 = 0.155 um
    bad = [(5, 2, 1), (6, 3, 2)]
    grown = route.next_widening({}, set(bad[::-1] if reverse else bad), 10)
    assert grown[5] == pytest.approx(0.135) and grown[6] == pytest.approx(0.155)
    assert grown[7] == pytest.approx(0.155)


def test_clash_at_the_ends_widens_only_steps_inside_the_cell():
    assert set(route.next_widening({}, {(0, 2, 1)}, 10)) == {1}
    assert set(route.next_widening({}, {(10, 2, 1)}, 10)) == {10}


def test_widened_steps_keep_their_widening_and_new_ones_join():
    grown = route.next_widening({5: 0.135, 6: 0.135}, {(6, 2, 2)}, 10)
    assert grown == {5: 0.135, 6: 0.135, 7: pytest.approx(0.155)}


def test_clashes_only_on_widened_steps_fall_back_to_every_step():
    assert route.next_widening({5: 0.135, 6: 0.135}, {(5, 2, 1)}, 10) is None
    # A round that left no clash but missed pin access has no step to widen either
    assert route.next_widening({}, set(), 10) is None


def test_a_stalled_route_falls_back_to_every_step(monkeypatch):
    # Every round stalls with one clash at position 3: the first round widens steps 3 and 4,
    # the second finds only widened steps and the route goes on to widen every step
    calls = []

    def stalled(frame, gates, slots, cell, iterations, order):
        calls.append((tuple(frame.xs), order))
        if len(calls) < 4:
            raise route.RouteStall("stalled", {(3, 2, 1)})
        return "grid", {}, 7

    monkeypatch.setattr(route, "route", stalled)
    rows = pitch_case([("A", "Y", "VSS"), ("B", "VSS", "Z"), ("C", "Z", "W")],
                      [("A", "Y", "VDD"), ("B", "VDD", "Z"), ("C", "Z", "W")])
    gates, slots, last = place.positions(rows)
    frame, grid, routes, count, record = route.close({"name": "ig_test_1"}, rows, gates, slots, last,
                                                     {"A", "B", "C", "Y"}, log=lambda text: None)
    assert [item["rule"] for item in record["tried"]] == ["densest pitch", "clashing steps", "every step"]
    assert record["tried"][1]["widened_steps"] == [[3, 0.135], [4, 0.135]]
    assert record["rule"] == "every step" and record["order"] == 1
    assert len(record["widened_steps"]) == last


def test_cell_closed_at_the_densest_pitch_records_no_widening(monkeypatch):
    monkeypatch.setattr(route, "route", lambda *args: ("grid", {}, 3))
    rows = pitch_case([("A", "Y", "VSS")], [("A", "Y", "VDD")])
    gates, slots, last = place.positions(rows)
    *_, record = route.close({"name": "ig_test_1"}, rows, gates, slots, last, {"A", "Y"}, log=lambda text: None)
    assert record["rule"] == "densest pitch" and record["widened_steps"] == [] and record["tried"] == []


# GatPoly ties between gates of one net

def tie_case():
    rows = pitch_case([("A", "Y", "VSS"), ("A", "VSS", "Y"), ("B", "Y", "Z")],
                      [("A", "Y", "VDD"), ("A", "VDD", "Y"), ("B", "Y", "Z")])
    for finger in rows["pmos"]:
        finger["w"] = 1.12e-6
    gates, slots, last = place.positions(rows)
    frame = place.frame_for(rows, gates, slots, last, {"A", "B", "Y", "Z"})
    return frame, gates


def test_tie_in_the_band_joins_two_gates_of_one_net():
    frame, gates = tie_case()
    bottom = frame.n_activ[1] + rule("Gat_d")
    left, low, right, high = place.tie(frame, gates, 1, 3, bottom, 0.13)
    assert (left, right) == pytest.approx((frame.x(1) - 0.065, frame.x(3) + 0.065))
    assert high - low == pytest.approx(rule("Gat_a"))


@pytest.mark.parametrize("side", ["nmos", "pmos"])
def test_tie_that_would_bend_a_gate_over_its_diffusion_is_refused(side):
    frame, gates = tie_case()
    if side == "nmos":
        bottom = frame.n_activ[1] + rule("Gat_d") - 0.005
    else:
        bottom = frame.p_activ[0] - rule("Gat_d") - rule("Gat_a") + 0.005
    with pytest.raises(place.LayoutError, match="bend a gate over its diffusion"):
        place.tie(frame, gates, 1, 3, bottom, 0.13)


def test_tie_across_another_gate_or_between_nets_is_refused():
    frame, gates = tie_case()
    bottom = frame.n_activ[1] + rule("Gat_d")
    with pytest.raises(place.LayoutError, match="joins gates A and B"):
        place.tie(frame, gates, 3, 5, bottom, 0.13)
    with pytest.raises(place.LayoutError, match="both ends"):
        place.tie(frame, gates, 1, 2, bottom, 0.13)


def test_gates_of_one_net_across_a_break_are_tied():
    # A's gates stand on both sides of a break in the NMOS row: one group
    rows = pitch_case([("A", "Y", "VSS"), ("A", "Z", "W")], [("A", "Y", "VDD"), ("A", "VDD", "Z")])
    gates, slots, last = place.positions(rows)
    assert [position for position, _, _ in gates] == [1, 5]
    frame = place.frame_for(rows, gates, slots, last, {"A", "Y", "Z"})
    grid = route.Grid(frame, slots, gates)
    assert grid.gate_groups["A"] == [[1, 5]]


# Room for Metal1 over a series stack

def test_series_node_opens_room_in_its_diffusion_row():
    # NMOS A and B in series through m (no contact); the room over m is open to any net, and the
    # room over each gate, within reach of a strap, only to the strap's net
    grid, gates = one_row_grid([("A", "Y", "m"), ("B", "m", "VSS")], [("A", "Y", "VDD"), ("B", "VDD", "Y")])
    assert grid.frame.kinds[("nmos", 2)] == "open"
    assert {(1, 0, 1), (2, 0, 1), (3, 0, 1)} <= grid.pockets
    assert (2, 0, 1) not in grid.fixed
    assert grid.fixed[(1, 0, 1)] == "Y" and grid.fixed[(3, 0, 1)] == "VSS"
    assert (1, 0, 1) in dict(grid.neighbours((0, 0, 1)))
    assert {(0, 0, 1), (2, 0, 1)} <= set(dict(grid.neighbours((1, 0, 1))))
    assert (2, 1, 1) in dict(grid.neighbours((2, 0, 1)))


def test_contacted_row_has_no_room():
    grid, _ = one_row_grid([("A", "Y", "VSS"), ("B", "VSS", "Z")], [("A", "Y", "VDD"), ("B", "VDD", "Z")])
    assert not grid.pockets
    assert all(target[1] != 0 or target[0] == 0 for target, _ in grid.neighbours((0, 0, 1)))


def test_full_adder_placement_fits_its_target_at_the_densest_pitch():
    cell = cells.load("ig_fa_1")
    rows = place.build_columns(cell, cells.read_cdl(cells.cell_dir("ig_fa_1") / "ig_fa_1.cdl"))
    gates, slots, last = place.positions(rows)
    pins = set(cell["inputs"]) | set(cell["outputs"])
    frame = place.frame_for(rows, gates, slots, last, pins)
    sites = round(frame.width / place.SITE_WIDTH)
    print(f"ig_fa_1: {len(gates)} gate columns, {sites} sites at the densest pitch")
    assert len(gates) == 23
    assert sites <= place.width_target_sites(len(gates)) == 28


# Routing grid and pin corridors

def one_row_grid(nmos, pmos, spread=0.0):
    """Grid of fingers of 0.74 and 1.12 um, whose band holds one row of gate contacts."""
    rows = pitch_case(nmos, pmos)
    for finger in rows["pmos"]:
        finger["w"] = 1.12e-6
    gates, slots, last = place.positions(rows)
    frame = place.frame_for(rows, gates, slots, last, {"A", "B", "C", "Y"}, spread)
    return route.Grid(frame, slots, gates), gates


def test_single_column_contact_closes_its_neighbours():
    # Gates A, B, C at positions 1, 3, 5 on one contact row: each contact's neighbours are its own,
    # and a slot between two contacts of different nets is closed to every net
    grid, gates = one_row_grid([("A", "Y", "VSS"), ("B", "VSS", "m"), ("C", "m", "Z")],
                               [("A", "Y", "VDD"), ("B", "VDD", "n"), ("C", "n", "Z")])
    row = grid.contact_rows[0]
    assert [position for position, _, _ in gates] == [1, 3, 5]
    assert grid.fixed[(0, row, 1)] == grid.fixed[(1, row, 1)] == "A"
    assert grid.fixed[(5, row, 1)] == grid.fixed[(6, row, 1)] == "C"
    assert (2, row, 1) in grid.blocked and (4, row, 1) in grid.blocked


def test_group_of_two_columns_keeps_its_neighbours_open():
    grid, _ = one_row_grid([("A", "Y", "VSS"), ("A", "VSS", "Y")], [("A", "Y", "VDD"), ("A", "VDD", "Y")])
    row = grid.contact_rows[0]
    assert not any((position, row, 1) in grid.fixed or (position, row, 1) in grid.blocked
                   for position in range(grid.first, grid.last + 1))


def test_contact_just_out_of_reach_leaves_its_neighbour_open():
    # At 0.135 um of widening, a neighbour stands 0.39 um from the contact, which is just the
    # reach of a contact pad and a wire (0.13 + 0.08 + 0.18 um): open; at 0.13 um it is closed
    assert route.reach(1, "contact") == pytest.approx(0.39)
    nmos = [("A", "Y", "VSS"), ("B", "VSS", "Z")]
    pmos = [("A", "Y", "VDD"), ("B", "VDD", "Z")]
    grid, _ = one_row_grid(nmos, pmos, 0.135)
    row = grid.contact_rows[0]
    assert (0, row, 1) not in grid.fixed and (2, row, 1) not in grid.blocked
    grid, _ = one_row_grid(nmos, pmos, 0.13)
    assert grid.fixed[(0, grid.contact_rows[0], 1)] == "A"


def corridor_case():
    grid, _ = one_row_grid([("A", "Y", "VSS"), ("B", "VSS", "Y"), ("A", "Y", "VSS"), ("B", "VSS", "Y")],
                           [("A", "Y", "VDD"), ("B", "VDD", "Y"), ("A", "Y", "VDD"), ("B", "VDD", "Y")])
    return grid, route.Router(grid, ["A", "B", "Y"], {"A", "B", "Y"})


def test_corridor_holds_metal2_on_its_side_only():
    grid, router = corridor_case()
    row = grid.pin_rows[-1]
    window = next(window for window in router.windows if window[0] == row)
    y = grid.frame.rows[row].y
    points = route.run_points(grid, row, window[1], window[2])[:2]
    for upward in (False, True):
        nodes = router.corridor_nodes(window, upward)
        levels = {grid.frame.m2_y[node[1]] for node in nodes}
        assert nodes
        if upward:
            assert min(levels) > y - route.ACCESS_CLEAR
        else:
            assert max(levels) < y + route.ACCESS_CLEAR
        for position, _, _ in nodes:
            assert min(abs(grid.frame.x(position) - x) for x, _ in points) < 0.56


def test_metal2_in_a_corridor_clashes_and_out_of_it_does_not():
    grid, router = corridor_case()
    row = grid.pin_rows[-1]
    window = next(window for window in router.windows if window[0] == row)
    router.set_corridor("A", router.corridor_nodes(window, True))
    inside = sorted(router.corridor_nodes(window, True))[0]
    outside = next((position, key, 2) for position in range(grid.first, grid.last + 1) for key in grid.frame.m2_y
                   if not any((other, key, 2) in router.holders and router.holders[(other, key, 2)]
                              for other in range(position - 3, position + 4)))
    router.occupy("B", [(outside, outside)], 1)
    assert router.conflicts() == set()
    router.occupy("B", [(inside, inside)], 1)
    assert inside in router.conflicts()
    router.set_corridor("A", ())
    assert router.conflicts() == set()


# Growing a short Metal1 piece to the least area

def room_around(left, right, below, above, space=180):
    """Other nets' Metal1 that leaves the given room (nm) on each side of a 290 by 210 nm piece."""
    others = db.Region()
    others.insert(db.Box(-left - space - 200, -1000, -left - space, 1000))
    others.insert(db.Box(290 + right + space, -1000, 290 + right + space + 200, 1000))
    others.insert(db.Box(-1000, -below - space - 200, 1000, -below - space))
    others.insert(db.Box(-1000, 210 + above + space, 1000, 210 + above + space + 200))
    return others


def grow(others):
    piece = db.Box(0, 0, 290, 210)
    return draw.grow_box(piece, db.Region(piece), others, 90000, 180)


def test_short_piece_grows_along_one_side_where_there_is_room():
    # 0.09 um2 at 210 nm tall is 428.6 nm long: 145 nm more, on the 5 nm grid, to the right
    assert grow(db.Region()) == db.Box(0, 0, 435, 210)


def test_short_piece_between_neighbours_grows_wide_then_tall():
    # 60 nm of room at each side and 50 above and below: 410 nm wide needs 15 nm more height
    box = grow(room_around(60, 60, 50, 50))
    assert box == db.Box(-60, -15, 350, 210)
    assert box.area() >= 90000


def test_short_piece_just_without_room_is_not_grown():
    # 20 nm of room all round: 330 by 250 nm at most, 82,500 nm2, short of 90,000
    assert grow(room_around(20, 20, 20, 20)) is None


def test_short_piece_with_room_just_enough_in_height():
    # No room at the sides; 110 nm below is the whole rise that 290 nm of width needs
    assert grow(room_around(0, 0, 110, 0)) == db.Box(0, -110, 290, 210)
    assert grow(room_around(0, 0, 105, 0)) is None


@pytest.mark.parametrize("spread, wire_owned, via_owned", [
    (0.13, True, True), (0.135, False, True), (0.155, False, True), (0.16, False, False)])
def test_room_beside_a_strap_takes_other_nets_once_they_clear_it(spread, wire_owned, via_owned):
    # The gate beside Y's 0.26 um strap stands 0.255 um plus the widening from it. A wire keeps
    # M1.b from the strap at 0.08 + 0.13 + 0.18 = 0.39 um, and a via's landing, 0.21 um across
    # in a diffusion row, at 0.105 + 0.13 + 0.18 = 0.415 um; nearer, Y's own via would leave a
    # notch, so no net takes a via there
    grid, _ = one_row_grid([("A", "Y", "m"), ("B", "m", "VSS")], [("A", "Y", "VDD"), ("B", "VDD", "Y")], spread)
    node = (1, 0, 1)
    assert node in grid.pockets
    assert (grid.fixed.get(node) == "Y") == wire_owned
    assert grid.via_allowed(node) == (not via_owned)
    assert grid.via_allowed((2, 0, 1))
    # A rise into the band from the room beside the strap, or down into it, would leave a notch
    rises = {target for target, _ in grid.neighbours(node) if target[1] != 0}
    assert bool(rises) == (not wire_owned)
    assert (node in dict(grid.neighbours((1, 1, 1)))) == (not wire_owned)


def test_an_error_other_than_a_stall_stops_the_search(monkeypatch):
    # A drawing error (here a gate group without a contact) is a fault of the route, not a
    # round to widen after: it reaches the caller at once
    def broken(*args):
        raise place.LayoutError("gate group 0 of A got no contact")

    monkeypatch.setattr(route, "route", lambda *args: ("grid", {}, 3))
    rows = pitch_case([("A", "Y", "VSS")], [("A", "Y", "VDD")])
    gates, slots, last = place.positions(rows)
    with pytest.raises(place.LayoutError, match="got no contact"):
        route.close({"name": "ig_test_1"}, rows, gates, slots, last, {"A", "Y"}, log=lambda text: None,
                    check=broken)
