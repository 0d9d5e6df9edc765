"""lclayout technology file tests"""
import ast
import importlib.util
from pathlib import Path

import pytest

from ignis_carry import kit

TECH = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_lclayout.py"


def load_tech(name="sg13g2_lclayout_test"):
    spec = importlib.util.spec_from_file_location(name, TECH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _calls(function):
    tree = ast.parse(TECH.read_text())
    return [node.args[0].value for node in ast.walk(tree)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == function
            and node.args and isinstance(node.args[0], ast.Constant)]


def test_every_rule_name_is_in_the_table():
    table = kit.rule_table(kit.KIT)
    names = _calls("rule") + _calls("area")
    print(f"{len(set(names))} rule names used")
    assert names
    assert sorted(set(names) - set(table)) == []


def test_quoted_rules_are_not_in_the_table():
    table = kit.rule_table(kit.KIT)
    quoted = _calls("quoted")
    assert quoted == ["Mn.c1"]
    assert all(name.replace(".", "_") not in table for name in quoted)


def test_unknown_rule_name_raises():
    tech = load_tech()
    with pytest.raises(kit.KitError):
        tech.rule("Gat_zz")
    with pytest.raises(kit.KitError):
        tech.area("M1_zz")
    with pytest.raises(kit.KitError, match="section 5.14"):
        tech.quoted("Cnt.a", "5.14", 0.16)


def test_derived_values():
    tech = load_tech()
    assert tech.contacted_gate_pitch == 510
    assert tech.unit_cell_height == 3780
    assert tech.power_rail_width == 440
    assert tech.transistor_offset_y == 400
    assert tech.minimum_enclosure[(tech.l_metal2, tech.l_via1)] == 50


def test_tracks_next_to_the_rails_are_dropped():
    tech = load_tech()
    # The clearance is 480 nm, so the track at 420 nm is just inside it and 840 nm is free
    assert tech.rail_clearance == 480
    assert 420 not in tech.grid_ys and 840 in tech.grid_ys
    assert 3360 not in tech.grid_ys and 2940 in tech.grid_ys
    assert tech.grid_ys[0] == 0 and tech.grid_ys[-1] == 3780


def test_off_grid_value_raises():
    tech = load_tech()
    assert tech.on_grid(255) == 255
    with pytest.raises(kit.KitError):
        tech.on_grid(256)


def test_metal2_switch(monkeypatch):
    monkeypatch.setenv("IGNIS_LCLAYOUT_METAL2", "no")
    assert "metal2" not in load_tech("tech_no_metal2").routing_layers
    monkeypatch.setenv("IGNIS_LCLAYOUT_METAL2", "yes")
    assert "metal2" in load_tech("tech_metal2").routing_layers
    monkeypatch.setenv("IGNIS_LCLAYOUT_METAL2", "maybe")
    with pytest.raises(kit.KitError):
        load_tech("tech_bad_switch")
