"""klayout.db route: placement, contacts, rules"""
import pytest

from ignis_carry import cells
from ignis_carry.layout import draw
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
    assert draw.contact_count(0.64) == 2
    assert draw.contact_count(0.635) == 1
    assert draw.contact_count(0.98) == 3
    assert draw.contact_count(0.975) == 2


def finger(name, gate, drain, source):
    return {"name": name, "gate": gate, "terminals": (drain, source), "w": 0.56e-6}


def test_orient_shares_diffusion():
    row = [finger("M1", "A", "y", "VSS"), finger("M2", "B", "VSS", "z")]
    sides = draw.orient(row)
    assert sides[0][1] == sides[1][0] == "VSS"


def test_orient_either_order():
    row = [finger("M1", "A", "VSS", "y"), finger("M2", "B", "z", "VSS")]
    sides = draw.orient(row)
    assert sides[0][1] == sides[1][0] == "VSS"


def test_break_gets_an_empty_column():
    rows = {
        "pmos": [finger("P1", "A", "y", "VDD"), finger("P2", "B", "z", "w")],
        "nmos": [finger("N1", "A", "y", "VSS"), finger("N2", "B", "VSS", "z")],
    }
    gates, slots, last = draw.positions(rows)
    assert [gate[0] for gate in gates] == [1, 5]
    assert 3 not in slots["pmos"]
    assert slots["nmos"][3] == "VSS"


def test_placement_of_unknown_finger_fails():
    description = cells.load("ig_xor2_1")
    netlist = cells.read_cdl(cells.cell_dir("ig_xor2_1") / "ig_xor2_1.cdl")
    description["placement"]["columns"][0]["pmos"] = "MP9"
    with pytest.raises(draw.LayoutError, match="unknown finger"):
        draw.build_columns(description, netlist)


def test_finger_placed_twice_fails():
    description = cells.load("ig_xor2_1")
    netlist = cells.read_cdl(cells.cell_dir("ig_xor2_1") / "ig_xor2_1.cdl")
    columns = description["placement"]["columns"]
    columns[1]["nmos"] = columns[0]["nmos"]
    with pytest.raises(draw.LayoutError, match="twice"):
        draw.build_columns(description, netlist)


def test_column_with_two_gate_nets_fails():
    description = cells.load("ig_xor2_1")
    netlist = cells.read_cdl(cells.cell_dir("ig_xor2_1") / "ig_xor2_1.cdl")
    columns = description["placement"]["columns"]
    columns[0]["nmos"], columns[1]["nmos"] = columns[1]["nmos"], columns[0]["nmos"]
    with pytest.raises(draw.LayoutError, match="two gate nets"):
        draw.build_columns(description, netlist)


# Column pitch

def pitch_case(nmos, pmos):
    """Rows of fingers from (gate, drain, source) triples."""
    def row(items, kind):
        return [{"name": f"{kind}{index}", "gate": gate, "terminals": (drain, source), "w": 0.74e-6}
                for index, (gate, drain, source) in enumerate(items)]
    return {"nmos": row(nmos, "N"), "pmos": row(pmos, "P")}


def gate_gaps(rows, pins=("A", "B", "Y")):
    gates, slots, last = draw.positions(rows)
    kinds = draw.slot_kinds(gates, slots, set(pins))
    xs = draw.column_xs(gates, slots, last, kinds)
    positions = [gate[0] for gate in gates]
    return [round(xs[second] - xs[first], 3) for first, second in zip(positions, positions[1:])], xs


def test_pitches_from_the_rules_by_hand():
    # Gat.a / 2 + Cnt.f + Cnt.a / 2 = 0.065 + 0.11 + 0.08; two pads and Gat.b = 0.30 + 0.18
    assert draw.CONTACTED_PITCH == pytest.approx(0.51)
    assert 2 * draw.CLOSE_HALF == pytest.approx(0.48)
    assert 2 * draw.BREAK_HALF == pytest.approx(0.51)
    assert draw.EDGE == pytest.approx(0.255)


def test_contact_between_gates_takes_the_contacted_pitch():
    rows = pitch_case([("A", "Y", "VSS"), ("B", "VSS", "Y")], [("A", "Y", "VDD"), ("B", "VDD", "Y")])
    gaps, xs = gate_gaps(rows)
    assert gaps == [0.51]
    assert xs[0] == pytest.approx(draw.EDGE)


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
    table, m2_y, *_ = draw.rows_for(0.74, 1.12)
    contact_rows = [row.y for row in table[1:-1] if row.contact]
    assert contact_rows == [1.68]
    table, m2_y, *_ = draw.rows_for(0.56, 0.85)
    assert [row.y for row in table[1:-1] if row.contact] == [1.26, 1.68, 2.1]


def test_finger_past_the_nwell_spacing_fails():
    # NMOS from 0.48 um may reach NW.d short of the NWell at 1.75 um: 0.96 um, so 0.97 fails
    draw.rows_for(0.74, 1.12)
    with pytest.raises(draw.LayoutError, match="NW.d"):
        draw.rows_for(0.97, 1.12)


# Route settings in the cell description

def test_route_settings_are_taken_as_written():
    assert draw.route_attempts({"name": "ig_test_1", "route": {"spread_um": 0.135, "order": 1}}) == [(0.135, 1)]
    search = draw.route_attempts({"name": "ig_test_1"})
    assert search[0] == (0.0, 0) and len(search) == len(draw.SPREADS) * len(draw.ORDERS)


@pytest.mark.parametrize("settings", [
    {"spread_um": -0.005, "order": 0},
    {"spread_um": 1.005, "order": 0},
    {"spread_um": "wide", "order": 0},
    {"spread_um": 0.1, "order": -1},
    {"spread_um": 0.1, "order": 1.5},
    {"spread_um": 0.1},
    {"spread_um": 0.1, "order": 0, "passes": 9},
    "dense",
])
def test_garbled_route_settings_fail(settings):
    with pytest.raises(draw.LayoutError):
        draw.route_attempts({"name": "ig_test_1", "route": settings})


def test_full_adder_placement_fits_its_target_at_the_densest_pitch():
    cell = cells.load("ig_fa_1")
    rows = draw.build_columns(cell, cells.read_cdl(cells.cell_dir("ig_fa_1") / "ig_fa_1.cdl"))
    gates, slots, last = draw.positions(rows)
    pins = set(cell["inputs"]) | set(cell["outputs"])
    frame = draw.frame_for(rows, gates, slots, last, pins)
    sites = round(frame.width / draw.SITE_WIDTH)
    print(f"ig_fa_1: {len(gates)} gate columns, {sites} sites at the densest pitch")
    assert len(gates) == 23
    assert sites <= draw.width_target_sites(len(gates)) == 28
