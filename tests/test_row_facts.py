"""Row facts of drawn cells"""
import shutil

import klayout.db as kdb
import pytest

from ignis_carry import kit, row_facts, spec
from ignis_carry.layout import draw

CELL = "ig_xor2_1"


@pytest.fixture(scope="module")
def facts():
    print(f"reading the kit facts of {spec.SPEC}")
    return row_facts.spec_facts()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    gds = folder / f"{CELL}.gds"
    print(f"drawing {CELL} into {folder}")
    draw.main([CELL, "--out", str(gds), "--record", str(folder / f"{CELL}.json")])
    return gds


def edited(source, target, change):
    """A copy of SOURCE's cell with CHANGE(layout, cell, layers) applied, written to TARGET."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(CELL)
    change(layout, cell, kit.layer_numbers())
    layout.write(str(target))
    return target


def tap_contacts(layout, cell, layers, centre_y):
    index = layout.find_layer(*layers["Cont"])
    found = [shape for shape in cell.shapes(index).each()
             if shape.is_box() and shape.box.center().y == centre_y]
    return index, sorted(found, key=lambda shape: shape.box.left)


# Read the kit facts

def test_spec_states_the_kit_values(facts):
    assert facts == kit.row_geometry(kit.KIT)


def test_garbled_spec_value_fails(tmp_path):
    text = spec.SPEC.read_text()
    garbled = tmp_path / "spec.rst"
    garbled.write_text(text.replace("the first centred 0.24 um from the left side", "the first centred near the left"))
    with pytest.raises(row_facts.RowFactsError, match="Tap contacts"):
        row_facts.spec_facts(garbled)


def test_spec_without_a_fact_row_fails(tmp_path):
    text = spec.SPEC.read_text()
    cut = tmp_path / "spec.rst"
    cut.write_text(text.replace("   * - Tap Activ strips\n", "   * - Tap strips\n", 1))
    with pytest.raises(row_facts.RowFactsError, match="Tap Activ strips"):
        row_facts.spec_facts(cut)


def test_spec_without_markers_fails(tmp_path):
    bare = tmp_path / "spec.rst"
    bare.write_text(spec.SPEC.read_text().replace(spec.END, ""))
    with pytest.raises(row_facts.RowFactsError):
        row_facts.spec_facts(bare)
    with pytest.raises(row_facts.RowFactsError):
        row_facts.spec_facts(tmp_path / "missing.rst")


# Measure a drawn cell

def test_drawn_cell_whole_passes(drawn, facts):
    assert row_facts.measure(drawn, CELL, facts) == {}


@pytest.mark.parametrize("centre_y, step", [(0, 5), (3780, -5)])
def test_one_tap_contact_moved_fails(drawn, facts, tmp_path, centre_y, step):
    def move(layout, cell, layers):
        _, contacts = tap_contacts(layout, cell, layers, centre_y)
        contacts[0].transform(kdb.Trans(step, 0))

    moved = edited(drawn, tmp_path / "moved.gds", move)
    found = row_facts.measure(moved, CELL, facts)
    print(found)
    assert set(found) == {"tap_contacts"}
    assert f"strip at {centre_y / 1000:g}: missing at x = 0.24; off pitch at x = {(240 + step) / 1000:g}" \
        == found["tap_contacts"]


def test_two_leftmost_tap_contacts_lost_on_both_strips_fails(drawn, facts, tmp_path):
    def drop(layout, cell, layers):
        for centre_y in (0, 3780):
            index, contacts = tap_contacts(layout, cell, layers, centre_y)
            for shape in contacts[:2]:
                cell.shapes(index).erase(shape)

    dropped = edited(drawn, tmp_path / "dropped.gds", drop)
    found = row_facts.measure(dropped, CELL, facts)
    assert set(found) == {"tap_contacts"}
    assert found["tap_contacts"] == "strip at 0: missing at x = 0.24, 0.72; strip at 3.78: missing at x = 0.24, 0.72"


def test_no_tap_strip_fails(drawn, facts, tmp_path):
    def strip_off(layout, cell, layers):
        index = layout.find_layer(*layers["Activ"])
        strips = [shape for shape in cell.shapes(index).each() if shape.is_box() and shape.box.bottom == -150]
        assert len(strips) == 1
        cell.shapes(index).erase(strips[0])

    bare = edited(drawn, tmp_path / "bare.gds", strip_off)
    assert set(row_facts.measure(bare, CELL, facts)) == {"tap_strips"}


def test_nwell_edge_just_past_fails(drawn, facts, tmp_path):
    def lower(layout, cell, layers):
        index = layout.find_layer(*layers["NWell"])
        cell.shapes(index).insert(kdb.Box(-240, 1745, 480, 1750))

    low = edited(drawn, tmp_path / "low.gds", lower)
    assert set(row_facts.measure(low, CELL, facts)) == {"nwell"}


def test_rail_just_past_the_side_fails(drawn, facts, tmp_path):
    def spill(layout, cell, layers):
        width = cell.bbox_per_layer(layout.find_layer(*layers["prBoundary"])).right
        cell.shapes(layout.find_layer(*layers["Metal1"])).insert(kdb.Box(width, -220, width + 5, 220))

    spilled = edited(drawn, tmp_path / "spilled.gds", spill)
    found = row_facts.measure(spilled, CELL, facts)
    assert set(found) == {"rails"}
    assert "0/0.005 past the left/right side" in found["rails"]


def test_garbled_gds_fails(drawn, tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(drawn.read_bytes()[:200] + b"\x00\x06\x00\x02 not a stream")
    with pytest.raises(row_facts.RowFactsError):
        row_facts.measure(garbled, CELL, row_facts.spec_facts())
    assert row_facts.main([CELL, "--gds", str(garbled)]) == 1
    assert "facts_differing" not in capsys.readouterr().out


def test_missing_gds_or_cell_fails(drawn, facts, tmp_path):
    with pytest.raises(row_facts.RowFactsError, match="no GDS file"):
        row_facts.measure(tmp_path / "missing.gds", CELL, facts)
    other = tmp_path / "other.gds"
    shutil.copy(drawn, other)
    with pytest.raises(row_facts.RowFactsError, match="no cell ig_maj3_1"):
        row_facts.measure(other, "ig_maj3_1", facts)


def test_bench_prints_the_count_and_exits_zero_on_a_difference(drawn, tmp_path, capsys):
    def drop(layout, cell, layers):
        index, contacts = tap_contacts(layout, cell, layers, 0)
        cell.shapes(index).erase(contacts[-1])

    dropped = edited(drawn, tmp_path / "dropped.gds", drop)
    assert row_facts.main([CELL, "--gds", str(dropped)]) == 0
    out = capsys.readouterr().out
    assert "facts_measured = 8" in out
    assert "facts_differing = 1" in out
    assert row_facts.main([CELL, "--gds", str(drawn)]) == 0
    assert "facts_differing = 0" in capsys.readouterr().out


def test_gate_exits_two_on_a_difference_only(drawn, tmp_path):
    def drop(layout, cell, layers):
        index, contacts = tap_contacts(layout, cell, layers, 3780)
        cell.shapes(index).erase(contacts[-1])

    dropped = edited(drawn, tmp_path / "dropped.gds", drop)
    assert row_facts.main([CELL, "--gds", str(dropped), "--gate"]) == 2
    assert row_facts.main([CELL, "--gds", str(drawn), "--gate"]) == 0


# Second measurement: the kit cells from their GDS alone, against the kit-facts table from LEF and GDS

def test_kit_cells_differ_in_the_facts_that_the_kit_table_names(facts):
    table = kit.read_facts(kit.KIT)
    named = {}
    for fact in table.facts:
        for name in fact.differing:
            named.setdefault(name, set()).add(fact.key)
    layout = kit.read_gds(kit.kit_paths(kit.KIT).gds)
    lef = kit.read_lef(kit.kit_paths(kit.KIT).stdcell_lef)
    measured = {}
    for name in sorted(lef.macros):
        found = row_facts.measure_cell(layout, layout.cell(name), facts)
        if found:
            measured[name] = set(found)
    print(f"{len(lef.macros)} kit cells, {len(measured)} differ")
    assert measured == named
    assert measured["sg13g2_a21oi_1"] == {"tap_contacts"}
    assert "sg13g2_inv_1" not in measured
