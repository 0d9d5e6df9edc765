"""Kit facts tests"""
from pathlib import Path

import klayout.db as kdb
import pytest

from ignis_carry import kit

CASES = Path(__file__).parent / "cases" / "kit"


@pytest.fixture(scope="module")
def facts():
    print(f"reading the kit facts of {kit.KIT}")
    return kit.read_facts(kit.KIT)


def test_reference_facts(facts):
    values = kit.row_geometry(kit.KIT)
    assert values["site"] == "CoreSite"
    assert (values["site_width"], values["site_height"]) == (0.48, 3.78)
    assert values["row_height"] == 3.78
    assert values["rail_width"] == 0.44
    assert values["rail_centres"] == (0.0, 3.78)
    assert values["nwell"] == (0.24, 1.75, 0.24, 4.17)
    assert values["psd_pmos"] == (0.07, 1.76, 0.07, 3.6)
    assert values["psd_tap"] == (0.07, -0.18, 0.07, 0.18)
    assert values["tap_strips"] == ((0.0, -0.15, 0.0, 0.15), (0.0, 3.63, 0.0, 3.93))
    assert (values["tap_contact_size"], values["tap_contact_pitch"], values["tap_contact_first"]) == (0.16, 0.48, 0.24)
    assert facts.cell_count == 84


def test_differing_cells_are_named(facts):
    by_key = {fact.key: fact for fact in facts.facts}
    assert "sg13g2_nor3_2" in by_key["rails"].differing
    assert "sg13g2_a21oi_1" in by_key["tap_contacts"].differing
    assert "sg13g2_slgcp_1" in by_key["nwell"].differing
    assert all("sg13g2_inv_1" not in fact.differing for fact in facts.facts)
    assert by_key["site"].differing == {}


def test_layer_numbers():
    layers = kit.layer_numbers(kit.KIT)
    assert layers["Activ"] == (1, 0)
    assert layers["GatPoly"] == (5, 0)
    assert layers["Cont"] == (6, 0)
    assert (layers["Metal1"], layers["Metal1.pin"], layers["Metal1.label"]) == ((8, 0), (8, 2), (8, 25))
    assert (layers["Via1"], layers["Metal2"]) == ((19, 0), (10, 0))
    assert (layers["NWell"], layers["pSD"], layers["nSD"]) == ((31, 0), (14, 0), (7, 0))
    assert layers["prBoundary"] == (189, 4)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError):
        kit.kit_paths("nokit")
    with pytest.raises(kit.KitError):
        kit.read_facts("nokit")
    with pytest.raises(kit.KitError):
        kit.rule_table("nokit")


@pytest.mark.parametrize("name", ["unclosed_macro.lef", "bad_size.lef", "unended_statement.lef"])
def test_garbled_lef_fails(name):
    print(f"reading {name}")
    with pytest.raises(kit.KitError):
        kit.read_facts(lef_path=CASES / name)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_lef(tmp_path / "none.lef")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_facts(gds_path=tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(kit.KitError):
        kit.read_facts(gds_path=path)


def _reference_layout():
    paths = kit.kit_paths(kit.KIT)
    source = kit.read_gds(paths.gds)
    layout = kdb.Layout()
    layout.dbu = source.dbu
    copy = layout.create_cell("sg13g2_inv_1")
    copy.copy_tree(source.cell("sg13g2_inv_1"))
    return layout, copy


def test_nwell_just_past_the_reference_is_named():
    layout, cell = _reference_layout()
    layers = kit.layer_numbers(kit.KIT)
    lef = kit.read_lef(kit.kit_paths(kit.KIT).stdcell_lef)
    macro = lef.macros["sg13g2_inv_1"]
    reference = kit.reference_facts(kit.CellShapes(layout, cell, layers), macro, "CoreSite", lef.sites["CoreSite"])
    same = kit.row_differences(kit.CellShapes(layout, cell, layers), macro, reference, "CoreSite")
    assert same == {}

    # Move the NWell bottom edge down by one 5 nm grid step
    nwell = layout.find_layer(*layers["NWell"])
    cell.shapes(nwell).insert(kdb.Box(-240, 1745, 1680, 1750))
    moved = kit.row_differences(kit.CellShapes(layout, cell, layers), macro, reference, "CoreSite")
    assert set(moved) == {"nwell"}


def _two_cell_layout(first_gap, second_gap):
    layers = kit.layer_numbers(kit.KIT)
    layout = kdb.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(*layers["prBoundary"])
    active = layout.layer(*layers["Activ"])
    made = []
    for name, gap in (("first", first_gap), ("second", second_gap)):
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(kdb.Box(0, 0, 960, 3780))
        cell.shapes(active).insert(kdb.Box(gap, 600, 700, 1200))
        made.append(cell)
    return layout, made, layers


@pytest.mark.parametrize("gaps, cell", [((100, 200), "first"), ((200, 100), "second")])
def test_least_distance_from_the_side(gaps, cell):
    layout, cells, layers = _two_cell_layout(*gaps)
    rows = {row["layer"]: row for row in kit.boundary_distances(layout, cells, layers)}
    assert rows["Activ"]["left"] == (0.1, cell)
    assert rows["Activ"]["right"] == (0.26, "first")


def test_spec_update_keeps_the_text_around_the_markers(tmp_path):
    from ignis_carry import spec

    path = tmp_path / "spec.rst"
    path.write_text(f"Title\n=====\n\n{spec.BEGIN}\nold table\n{spec.END}\n\nSizing\n------\n")
    spec.update(path, f"{spec.BEGIN}\nnew table\n{spec.END}")
    text = path.read_text()
    assert "new table" in text and "old table" not in text
    assert text.startswith("Title\n") and text.endswith("Sizing\n------\n")


def test_spec_update_without_markers_fails(tmp_path):
    from ignis_carry import spec

    path = tmp_path / "spec.rst"
    path.write_text("Title\n=====\n")
    with pytest.raises(spec.SpecError):
        spec.update(path, f"{spec.BEGIN}\n{spec.END}")
    with pytest.raises(spec.SpecError):
        spec.update(tmp_path / "none.rst", f"{spec.BEGIN}\n{spec.END}")


def test_spec_blocks_match_the_code(facts):
    from ignis_carry import spec

    text = spec.SPEC.read_text()
    print("comparing the kit facts and grid blocks of the spec with the code")
    assert spec.marked_block(text, spec.BEGIN, spec.END) == spec.render(facts)
    assert spec.marked_block(text, spec.GRID_BEGIN, spec.GRID_END) == spec.render_grid()


def test_spec_grid_follows_a_changed_grid(monkeypatch):
    from ignis_carry import characterise, spec

    text = spec.SPEC.read_text()
    monkeypatch.setattr(characterise, "LOADS_PF", characterise.LOADS_PF[:-1] + (0.301,))
    rendered = spec.render_grid()
    assert "0.301" in rendered
    assert spec.marked_block(text, spec.GRID_BEGIN, spec.GRID_END) != rendered


def test_spec_markers_out_of_order_fail(tmp_path):
    from ignis_carry import spec

    path = tmp_path / "spec.rst"
    path.write_text(f"Title\n\n{spec.GRID_END}\ntable\n{spec.GRID_BEGIN}\n")
    with pytest.raises(spec.SpecError, match="after it"):
        spec.update(path, spec.render_grid(), spec.GRID_BEGIN, spec.GRID_END)
    path.write_text(f"Title\n\n{spec.GRID_BEGIN}\ntable\n")
    with pytest.raises(spec.SpecError):
        spec.update(path, spec.render_grid(), spec.GRID_BEGIN, spec.GRID_END)
