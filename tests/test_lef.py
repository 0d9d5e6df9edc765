"""LEF writer tests"""
from pathlib import Path

import klayout.db as kdb
import pytest

from ignis_carry import lef

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "lef_cells"
EXPECTED = CASES / "lef_demo.lef"


def demo():
    """lef_demo, four sites wide: pins A and X, an inner net and a Metal2 strap."""
    return {
        "boundary": [(0, 0, 1.92, 3.78)],
        "metal1": [
            (0, -0.22, 1.92, 0.22),
            (0, 3.56, 1.92, 4.0),
            (0.375, 1.115, 0.585, 2.245),
            (1.335, 0.695, 1.545, 3.0),
            [(0.765, 0.5), (1.155, 0.5), (1.155, 0.9), (0.965, 0.9), (0.965, 3.0), (0.765, 3.0)],
        ],
        "pin": [
            (0, -0.22, 1.92, 0.22),
            (0, 3.56, 1.92, 4.0),
            (0.375, 1.115, 0.585, 2.245),
            (1.335, 0.695, 1.545, 2.665),
        ],
        "via1": [(0.77, 2.78, 0.96, 2.97)],
        "metal2": [(0.72, 2.73, 1.30, 3.02)],
        "label": [("VSS", 0.96, 0.0), ("VDD", 0.96, 3.78), ("A", 0.48, 1.68), ("X", 1.44, 1.68)],
    }


def draw(folder, shapes, name="lef_demo"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    numbers = lef.layer_numbers()
    for key, items in shapes.items():
        layer = layout.layer(*numbers[key])
        for item in items:
            if key == "label":
                top.shapes(layer).insert(kdb.DText(item[0], item[1], item[2]))
            elif len(item) == 4:
                top.shapes(layer).insert(kdb.DBox(*item))
            else:
                top.shapes(layer).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in item]))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def abstract_of(folder, shapes):
    return lef.read_abstract(draw(folder, shapes), "lef_demo", CELLS)


def counts(abstract):
    return {pin.name: len(pin.access) for pin in abstract.pins if pin.use == "SIGNAL"}


def box(left, bottom, right, top):
    return kdb.Box(lef.nm(left), lef.nm(bottom), lef.nm(right), lef.nm(top))


# drawn cell against its expected text

def test_demo_matches_expected(tmp_path):
    out = tmp_path / "lef_demo.lef"
    abstract = lef.write_lef(draw(tmp_path, demo()), "lef_demo", out, CELLS)
    print(lef.format_report(abstract))
    assert counts(abstract) == {"A": 3, "X": 4}
    assert out.read_text() == EXPECTED.read_text()


def test_demo_parses_as_lef(tmp_path):
    out = tmp_path / "lef_demo.lef"
    lef.write_lef(draw(tmp_path, demo()), "lef_demo", out, CELLS)
    layout = kdb.Layout()
    options = kdb.LoadLayoutOptions()
    options.lefdef_config.macro_resolution_mode = 1
    layout.read(str(out), options)
    assert [cell.name for cell in layout.top_cells()] == ["lef_demo"]


def test_report_lists_points(tmp_path, capsys):
    lef.main(["--gds", str(draw(tmp_path, demo())), "--cell", "lef_demo",
              "--out", str(tmp_path / "lef_demo.lef"), "--cells", str(CELLS), "--report"])
    printed = capsys.readouterr().out
    assert "lef_demo A: 3 access points: 0.480,1.260 V  0.480,1.680 V  0.480,2.100 V" in printed
    assert "lef_demo X: 4 access points" in printed


# access rule

def test_pin_under_obs_fails(tmp_path):
    shapes = demo()
    shapes["metal2"].append((0.30, 1.0, 0.66, 2.4))
    with pytest.raises(lef.LefError, match=r"A \(0\)"):
        lef.write_lef(draw(tmp_path, shapes), "lef_demo", tmp_path / "lef_demo.lef", CELLS)
    assert not (tmp_path / "lef_demo.lef").exists()


def test_two_points_pass_one_fails(tmp_path):
    shapes = demo()
    shapes["metal1"][2] = shapes["pin"][2] = (0.375, 1.115, 0.585, 1.825)
    assert counts(abstract_of(tmp_path, shapes))["A"] == 2
    lef.write_lef(draw(tmp_path, shapes), "lef_demo", tmp_path / "two.lef", CELLS)

    shapes["metal1"][2] = shapes["pin"][2] = (0.375, 1.115, 0.585, 1.820)
    print("pin top 1.820 um:", lef.format_report(abstract_of(tmp_path, shapes)))
    with pytest.raises(lef.LefError, match=r"A \(1\)"):
        lef.write_lef(draw(tmp_path, shapes), "lef_demo", tmp_path / "one.lef", CELLS)
    assert not (tmp_path / "one.lef").exists()


@pytest.mark.parametrize("layer, limit", [("metal1", 0.18), ("metal2", 0.21)])
def test_spacing_limit(layer, limit):
    via = lef.via_rules()
    pin = kdb.Region(box(0.375, 1.115, 0.585, 1.825))
    far = box(1.5, 0.0, 1.7, 3.0)

    # the upper point's landing spans 1.535 to 1.825 um, so this obstruction only reaches that point
    for gap, expected in ((limit, 2), (limit - 0.005, 1)):
        near = box(0.585 + gap, 1.6, 0.9, 1.7)
        for obstructions in ([far, near], [near, far]):
            metal1 = obstructions if layer == "metal1" else []
            metal2 = obstructions if layer == "metal2" else []
            points = lef.access_points(pin, metal1, metal2, 1920, 3780, via)
            print(f"{layer} gap {gap:.3f} um: {len(points)} points")
            assert len(points) == expected


def test_via_rules_from_deck():
    via = lef.via_rules()
    pads = lef.via_pads(0, 0, via)
    assert (pads["H"].width(), pads["H"].height()) == (290, 210)
    assert (pads["V"].width(), pads["V"].height()) == (210, 290)
    assert (via.metal1_space, via.metal2_space) == (180, 210)


# labels and pin shapes

def test_label_outside_its_shape_fails(tmp_path):
    shapes = demo()
    shapes["label"][2] = ("A", 0.59, 1.68)
    with pytest.raises(lef.LefError, match="label A .* outside"):
        abstract_of(tmp_path, shapes)


def test_label_on_shape_edge_passes(tmp_path):
    shapes = demo()
    shapes["label"][2] = ("A", 0.585, 1.68)
    assert counts(abstract_of(tmp_path, shapes))["A"] == 3


def test_pin_shape_without_label_fails(tmp_path):
    shapes = demo()
    del shapes["label"][3]
    with pytest.raises(lef.LefError, match="has no label"):
        abstract_of(tmp_path, shapes)


def test_two_labels_in_one_shape_fail(tmp_path):
    shapes = demo()
    shapes["label"].append(("X", 0.48, 1.3))
    with pytest.raises(lef.LefError, match="holds labels A, X"):
        abstract_of(tmp_path, shapes)


def test_pin_missing_from_layout_fails(tmp_path):
    shapes = demo()
    del shapes["label"][3]
    del shapes["pin"][3]
    with pytest.raises(lef.LefError, match="pins X have no"):
        abstract_of(tmp_path, shapes)


def test_pin_shape_off_metal_fails(tmp_path):
    shapes = demo()
    shapes["pin"][2] = (0.375, 1.115, 0.585, 2.3)
    with pytest.raises(lef.LefError, match="no drawn Metal1"):
        abstract_of(tmp_path, shapes)


# layout file and boundary

def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.read_abstract(tmp_path / "lef_demo.gds", "lef_demo", CELLS)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "lef_demo.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 40)
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.read_abstract(path, "lef_demo", CELLS)


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path, demo())
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.read_abstract(path, "lef_demo", CELLS)


def test_cli_refuses_without_writing(tmp_path):
    out = tmp_path / "views" / "lef_demo.lef"
    status = lef.main(["--gds", str(tmp_path / "lef_demo.gds"), "--cell", "lef_demo",
                       "--out", str(out), "--cells", str(CELLS)])
    assert status == 1
    assert not out.exists()


def test_wrong_top_cell_fails(tmp_path):
    path = draw(tmp_path, demo(), name="lef_other")
    with pytest.raises(lef.LefError, match="top cell must be exactly lef_demo"):
        lef.read_abstract(path, "lef_demo", CELLS)


def test_boundary_off_site_fails(tmp_path):
    shapes = demo()
    shapes["boundary"] = [(0, 0, 1.925, 3.78)]
    with pytest.raises(lef.LefError, match="not whole CoreSite sites"):
        abstract_of(tmp_path, shapes)


# rectangle split

def test_ring_splits_into_exact_cover():
    ring = kdb.Region(box(0, 0, 1.0, 1.0)) - kdb.Region(box(0.4, 0.4, 0.6, 0.6))
    pieces = lef.rectangles(ring)
    rebuilt = kdb.Region()
    for piece in pieces:
        rebuilt.insert(piece)
    assert len(pieces) == 4
    assert (rebuilt ^ ring).is_empty()
    assert sum(piece.area() for piece in pieces) == ring.area()


def test_diagonal_edge_fails():
    triangle = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(500, 0), kdb.Point(0, 500)]))
    with pytest.raises(lef.LefError, match="non-rectilinear"):
        lef.rectangles(triangle)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(lef.LefError, match="PDK_ROOT"):
        lef.layer_numbers()


def test_metal2_on_one_side_of_the_track_passes(tmp_path):
    shapes = demo()
    shapes["metal2"].append((0.40, 2.9, 0.56, 3.3))
    assert counts(abstract_of(tmp_path, shapes))["A"] == 3


def test_metal2_on_both_sides_of_the_track_fails(tmp_path):
    shapes = demo()
    shapes["metal2"] += [(0.40, 2.9, 0.56, 3.3), (0.40, 0.35, 0.56, 0.75)]
    with pytest.raises(lef.LefError, match=r"A \(0\)"):
        lef.write_lef(draw(tmp_path, shapes), "lef_demo", tmp_path / "lef_demo.lef", CELLS)


def test_metal2_just_off_the_track_passes(tmp_path):
    # The track band is half a cut, the enclosure and the Metal2 space either side: 0.315 um
    shapes = demo()
    shapes["metal2"] += [(0.795, 2.9, 0.995, 3.3), (0.795, 0.35, 0.995, 0.75)]
    assert counts(abstract_of(tmp_path, shapes))["A"] == 3
    shapes["metal2"] += [(0.79, 2.9, 0.795, 3.3), (0.79, 0.35, 0.795, 0.75)]
    assert counts(abstract_of(tmp_path, shapes))["A"] == 0
