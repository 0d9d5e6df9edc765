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
