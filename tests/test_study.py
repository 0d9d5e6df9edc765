"""Sizing study: the schematic scaler, the width estimate, the choice rule and the study's own runs"""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ignis_carry import cells, kit
from ignis_carry.characterise.decks import find_corner, schematic_netlist
from ignis_carry.study import POINTS, StudyError, decks, report, scale
from ignis_carry.study.choose import Row, choose, margins, predict
from ignis_carry.study.run import Study, finger_widths, sizing, study_schematic
from ignis_carry.study.window import DRAWN, point_netlist
from ignis_carry.upset.netlist import read as read_netlist
from ignis_carry.upset.bench import corner_header

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = {"nmos": 0.74, "pmos": 1.12}
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

CDL = """.SUBCKT demo X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP0 X A VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
.ENDS
"""


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("M")]


# Scaler

def test_scaler_sets_finger_width_and_count_and_keeps_m_and_l():
    print("scaling a two-device schematic to four fingers")
    point = scale.Point("p", 4, 0.46, 0.70)
    lines = device_lines(scale.scale_cdl(CDL, point, 2, LIMITS))
    assert lines[0][6:] == ["m=1", "w=1840.00n", "l=130.00n", "ng=4"]
    assert lines[1][6:] == ["m=1", "w=2800.00n", "l=130.00n", "ng=4"]


def test_scaler_at_written_count_keeps_ng_and_m():
    point = scale.Point("p", 2, 0.56, 0.90)
    out = scale.scale_cdl(CDL, point, 2, LIMITS)
    found = scale.devices(out)
    assert [(name, ng) for name, _, _, ng, _ in found] == [("MN0", 2), ("MP0", 2)]
    assert [width for *_, width in found] == pytest.approx([1.12, 1.80])
    assert all("m=1" in line for line in out.splitlines() if line.startswith("M"))


def test_finger_at_row_diffusion_passes_and_just_past_fails():
    scale.scale_cdl(CDL, scale.Point("edge", 2, 0.74, 1.12), 2, LIMITS)
    with pytest.raises(StudyError, match="wider than the row's nmos diffusion"):
        scale.scale_cdl(CDL, scale.Point("over", 2, 0.745, 1.12), 2, LIMITS)
    with pytest.raises(StudyError, match="wider than the row's pmos diffusion"):
        scale.scale_cdl(CDL, scale.Point("over", 2, 0.74, 1.125), 2, LIMITS)


@pytest.mark.parametrize("line", [
    "MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng",
    "MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n",
    "MN0 X A VSS sg13_lv_nmos m=1",
    "MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.1x2u l=130.00n ng=2",
    "MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=two",
    "MN0 X A VSS VSS nokit_nmos m=1 w=1.12u l=130.00n ng=2",
])
def test_garbled_device_line_fails(line):
    text = CDL.replace("MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2", line)
    with pytest.raises(StudyError):
        scale.scale_cdl(text, scale.Point("p", 2, 0.56, 0.90), 2, LIMITS)


def test_split_device_refuses_an_odd_count():
    text = CDL.replace("w=1.12u l=130.00n ng=2", "w=0.56u l=130.00n ng=1")
    with pytest.raises(StudyError, match="give it 1.5"):
        scale.scale_cdl(text, scale.Point("p", 3, 0.56, 0.90), 2, LIMITS)


def test_group_counts_and_unknown_group_device():
    point = scale.Point("p", 2, 0.56, 0.84)
    found = scale.devices(scale.scale_cdl(CDL, point, 2, LIMITS, {"MP0": 4}))
    assert [ng for _, _, _, ng, _ in found] == [2, 4]
    with pytest.raises(StudyError, match="unknown devices"):
        scale.scale_cdl(CDL, point, 2, LIMITS, {"MP9": 4})


def test_points_follow_the_row_ratio():
    point = scale.make_point(2, 0.37, LIMITS)
    assert (point.nmos, point.pmos) == (0.37, 0.56)
    assert scale.make_point(2, 0.74, LIMITS).pmos == 1.12


def test_row_diffusion_from_the_kit():
    limits = scale.row_diffusion()
    print(f"kit row diffusions: {limits}")
    assert 0 < limits["nmos"] < limits["pmos"] < kit.row_geometry()["row_height"] / 2


def test_every_point_family_fits_every_central_cell():
    limits = scale.row_diffusion()
    for name in ("ig_xor2_1", "ig_maj3_1", "ig_fa_1", "ig_cmp42_1"):
        cell = cells.load(name)
        data = sizing(cell)
        text = study_schematic(cell).read_text()
        for fingers, nmos in POINTS[data["points"]]:
            scale.scale_cdl(text, scale.make_point(fingers, nmos, limits), data["fingers"], limits)


# Width estimate

def test_gate_columns_by_hand():
    found = [("MN0", "nmos", "A", 2, 1.0), ("MP0", "pmos", "A", 3, 1.0),
             ("MN1", "nmos", "B", 1, 1.0), ("MN2", "nmos", "B", 1, 1.0), ("MP1", "pmos", "B", 1, 1.0)]
    assert scale.gate_columns(found) == 5


def test_sites_at_and_just_past_a_whole_site():
    # 24 columns: 24 * 0.55 + 0.48 = 13.68 um = 28.5 sites; 2 columns: 1.58 um = 3.29 sites
    assert scale.estimated_sites(24, 0.48) == 29
    assert scale.estimated_sites(2, 0.48) == 4
    # 0.55 * 12 + 0.48 = 7.08 um = 14.75 sites
    assert scale.estimated_sites(12, 0.48) == 15
    with pytest.raises(StudyError):
        scale.estimated_sites(0, 0.48)


def drawn_sites(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    width = float(re.search(r"SIZE\s+([0-9.]+)\s+BY", text).group(1))
    return round(width / kit.row_geometry()["site_width"])


WIDER_THAN_ESTIMATE = pytest.mark.xfail(strict=True, reason=(
    "listed miss: at 0.74 and 1.12 um fingers the band between the diffusions holds one row of gate "
    "contacts, and ig_fa_1 routes only with every column step widened by 0.155 um (42 sites against "
    "28 estimated); widening only the steps beside the clashes stalls at 39 sites"))


@pytest.mark.parametrize("name", ["ig_xor2_1", "ig_maj3_1", pytest.param("ig_fa_1", marks=WIDER_THAN_ESTIMATE)])
def test_estimate_within_one_site_of_drawn(name):
    found = scale.devices((cells.CELLS_DIR / name / f"{name}.cdl").read_text())
    estimate = scale.estimated_sites(scale.gate_columns(found), kit.row_geometry()["site_width"])
    drawn = drawn_sites(name)
    print(f"{name}: estimate {estimate} sites, drawn {drawn} sites")
    assert abs(estimate - drawn) <= 1


def test_study_schematic_from_the_sizing_block():
    print("reading [sizing] schematic of ig_fa_1 and ig_xor2_1")
    assert study_schematic(cells.load("ig_fa_1")) == cells.CELLS_DIR / "ig_fa_1" / "ig_fa_1_study.cdl"
    assert study_schematic(cells.load("ig_xor2_1")) == cells.CELLS_DIR / "ig_xor2_1" / "ig_xor2_1.cdl"
    cell = cells.load("ig_fa_1")
    cell["sizing"] = {**cell["sizing"], "schematic": "none.cdl"}
    with pytest.raises(StudyError, match="no study schematic"):
        study_schematic(cell)


def test_drawn_finger_widths():
    found = scale.devices((cells.CELLS_DIR / "ig_xor2_1" / "ig_xor2_1.cdl").read_text())
    assert finger_widths(found) == {"nmos": 0.74, "pmos": 1.12}
    mixed = found + [("MN9", "nmos", "A", 1, 0.56)]
    assert finger_widths(mixed)["nmos"] is None


# Choice

def row(point, sites, width, typ, slow, checks=0):
    item = Row("demo", point, 2, 0.5, 0.75, width, sites, sites, sites * 1.8)
    item.vs_kit = {TYP: typ, SLOW: slow}
    item.checks = {TYP: checks, SLOW: checks}
    return item


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_fewest_sites(reverse):
    rows = [row("small", 13, 10.0, 1.52, 1.51), row("large", 17, 14.0, 2.0, 1.9)]
    assert choose(rows[::-1] if reverse else rows, [TYP, SLOW]).point == "small"


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_breaks_a_tie_by_device_width(reverse):
    rows = [row("narrow", 13, 10.0, 1.6, 1.55), row("wide", 13, 12.0, 1.9, 1.8)]
    assert choose(rows[::-1] if reverse else rows, [TYP, SLOW]).point == "narrow"


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_needs_both_corners(reverse):
    rows = [row("typ_only", 13, 10.0, 1.6, 1.49), row("both", 15, 12.0, 1.6, 1.5)]
    assert choose(rows[::-1] if reverse else rows, [TYP, SLOW]).point == "both"


def test_no_passing_point_is_a_missed_target():
    rows = [row("a", 13, 10.0, 1.2, 1.1), row("largest", 30, 40.0, 1.49, 1.48)]
    assert choose(rows, [TYP, SLOW]) is None


def test_failed_bench_checks_are_not_chosen():
    rows = [row("dirty", 13, 10.0, 2.0, 2.0, checks=1), row("clean", 15, 12.0, 1.6, 1.6)]
    assert choose(rows, [TYP, SLOW]).point == "clean"


def test_choice_without_a_corner_fails():
    item = row("a", 13, 10.0, 1.6, 1.6)
    del item.vs_kit[SLOW]
    with pytest.raises(StudyError):
        choose([item], [TYP, SLOW])


@pytest.mark.parametrize("reverse", [False, True])
def test_margin_is_the_least_ratio(reverse):
    pairs = {"one": {TYP: (10.0, 12.0)}, "two": {TYP: (10.0, 11.0)}}
    if reverse:
        pairs = dict(reversed(pairs.items()))
    assert margins(pairs, [TYP])[TYP] == pytest.approx(1.1)


def test_margin_without_a_figure_fails():
    with pytest.raises(StudyError):
        margins({"one": {TYP: (10.0, None)}}, [TYP])
    with pytest.raises(StudyError):
        margins({"one": {TYP: (10.0, 12.0)}}, [TYP, SLOW])


def test_prediction_by_hand():
    item = row("a", 13, 10.0, 0, 0)
    item.qcrit = {TYP: 20.0, SLOW: 14.0}
    predict([item], {TYP: 1.1, SLOW: 1.2}, {TYP: 13.0, SLOW: 10.0}, [TYP, SLOW])
    assert item.vs_kit[TYP] == pytest.approx(22.0 / 13.0)
    assert item.vs_kit[SLOW] == pytest.approx(1.68)


# Function and capacitance runs

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = find_corner(TYP)
    folder = tmp_path_factory.mktemp("study")
    header = folder / "corner.spice"
    header.write_text(corner_header(corner))
    return corner, header, folder


@pytest.mark.parametrize("name", ["ig_fa_1", "ig_cmp42_1", "ig_xor2_1", "ig_maj3_1"])
def test_schematic_holds_its_function(name, typical):
    corner, header, folder = typical
    netlist = folder / f"{name}.spice"
    netlist.write_text(schematic_netlist(cells.CELLS_DIR / name / f"{name}.cdl"))
    count = decks.check_function(cells.load(name), netlist, header, corner.vdd, folder / name)
    print(f"{name}: {count} vectors hold")
    assert count == 2 ** len(cells.load(name)["inputs"])


def test_study_schematic_holds_its_function(typical):
    corner, header, folder = typical
    cell = cells.load("ig_fa_1")
    netlist = folder / "ig_fa_1_study.spice"
    netlist.write_text(schematic_netlist(study_schematic(cell)))
    count = decks.check_function(cell, netlist, header, corner.vdd, folder / "ig_fa_1_study")
    print(f"ig_fa_1 study schematic: {count} vectors hold")
    assert count == 2 ** len(cell["inputs"])


def test_cut_inner_carry_fails_its_function(typical):
    corner, header, folder = typical
    copy = folder / "cut"
    copy.mkdir()
    shutil.copy(study_schematic(cells.load("ig_fa_1")), copy / "ig_fa_1.cdl")
    print("applying the deliberate test bug study_fa_carry_cut.patch to a copy of the study's schematic")
    subprocess.run(["patch", "-s", "-p0", "-i", str(CASES / "study_fa_carry_cut.patch")], cwd=copy, check=True)
    netlist = copy / "ig_fa_1.spice"
    netlist.write_text(schematic_netlist(copy / "ig_fa_1.cdl"))
    with pytest.raises(StudyError, match="fails its function"):
        decks.check_function(cells.load("ig_fa_1"), netlist, header, corner.vdd, copy / "run")


def test_function_judge_and_reader():
    cell = cells.load("ig_xor2_1")
    good = {0: [0.0], 1: [1.2], 2: [1.2], 3: [0.0]}
    assert decks.judge_function(cell, good, 1.2) == []
    bad = {**good, 3: [0.2]}
    assert decks.judge_function(cell, bad, 1.2) == ["X = 0.200 V under A1B1, expected 0 V"]
    with pytest.raises(StudyError, match="garbled"):
        decks.read_levels("OUT 0 0.0\nOUT 1 x\nOUT done\n", 2, 1)
    with pytest.raises(StudyError, match="missing"):
        decks.read_levels("OUT 0 0.0\nOUT done\n", 2, 1)
    with pytest.raises(StudyError, match="no end line"):
        decks.read_levels("OUT 0 0.0\nOUT 1 1.2\n", 2, 1)


def test_capacitance_reader():
    # 12 fC in and 12 fC out over 1.2 V is 10 fF
    assert decks.read_capacitance("CAP 0 -1.2e-14 1.2e-14\nCAP done\n", 1, 1.2) == pytest.approx(10.0)
    with pytest.raises(StudyError, match="wrong sign"):
        decks.read_capacitance("CAP 0 1.2e-14 1.2e-14\nCAP done\n", 1, 1.2)
    with pytest.raises(StudyError, match="missing"):
        decks.read_capacitance("CAP 1 -1.2e-14 1.2e-14\nCAP done\n", 2, 1.2)
    with pytest.raises(StudyError, match="garbled"):
        decks.read_capacitance("CAP 0 -1.2e-14\nCAP done\n", 1, 1.2)


def liberty_capacitance(pin):
    text = (ROOT / "lib" / "ignis_carry_typ_1p20V_25C.lib").read_text()
    block = text[text.index("cell (ig_xor2_1)"):]
    block = block[block.index(f"pin ({pin})"):]
    return float(re.search(r"\bcapacitance : ([0-9.e-]+);", block).group(1)) * 1000


def test_capacitance_against_the_liberty(typical):
    corner, header, folder = typical
    netlist = folder / "cap_xor2.spice"
    netlist.write_text(schematic_netlist(cells.CELLS_DIR / "ig_xor2_1" / "ig_xor2_1.cdl"))
    found = decks.input_capacitance(cells.load("ig_xor2_1"), netlist, header, corner.vdd, folder / "cap")
    for pin in ("A", "B"):
        # The schematic lacks the layout's wiring, so it reads a little low
        print(f"pin {pin}: schematic {found[pin]:.2f} fF, Liberty {liberty_capacitance(pin):.2f} fF")
        assert 0.8 <= found[pin] / liberty_capacitance(pin) <= 1.05


# Report

def test_report_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(StudyError, match="no study run"):
        report.read_study(tmp_path)
    (tmp_path / "study.json").write_text(json.dumps({"corners": [TYP]}))
    (tmp_path / "points.csv").write_text("cell,point\ndemo\n")
    with pytest.raises(StudyError, match="garbled row 2"):
        report.read_study(tmp_path)


def test_total_width_by_hand():
    # 2 x 0.56 + 2 x 0.90 um
    assert scale.total_width(scale.devices(CDL)) == pytest.approx(2.92)


def study_dir(tmp_path, rows):
    from ignis_carry.study.run import write_rows
    record = {"commit": "demo", "cores": 2, "seconds": 1.0, "cell_seconds": {"demo": 1.0}, "corners": [TYP, SLOW],
              "target": 1.5, "limits": LIMITS, "anchor_fc": {TYP: 13.0, SLOW: 9.5},
              "kit_schematic": {TYP: [13.2, "X"], SLOW: [9.6, "X"]}, "margin": {TYP: 1.0, SLOW: 1.0},
              "pairs": {"demo": {TYP: [10.0, 10.0], SLOW: [8.0, 8.0]}}, "extracted": {}, "chosen": {}}
    (tmp_path / "study.json").write_text(json.dumps(record))
    for item in rows:
        item.pin, item.cin_ff = "A", 5.0
        item.qcrit = {TYP: 13.0 * item.vs_kit[TYP], SLOW: 9.5 * item.vs_kit[SLOW]}
        item.node = {TYP: "X under A1", SLOW: "X under A1"}
        item.transients = {TYP: 10, SLOW: 10}
        item.seconds = {TYP: 1.0, SLOW: 1.0}
    write_rows(rows, [TYP, SLOW], tmp_path / "points.csv")
    return tmp_path


def test_report_names_a_missed_target(tmp_path):
    folder = study_dir(tmp_path, [row("a", 13, 10.0, 1.2, 1.1), row("largest", 30, 40.0, 1.49, 1.48)])
    report.write_report(folder, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "No point meets 1.5 at both corners, so demo misses its target." in text
    assert "(chosen)" not in text


def test_report_marks_the_chosen_point(tmp_path):
    folder = study_dir(tmp_path, [row("large", 17, 14.0, 2.0, 1.9), row("small", 13, 10.0, 1.52, 1.51)])
    report.write_report(folder, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "Chosen: small, 13 sites, 1.520 at typ_1p20V_25C, 1.510 at slow_1p08V_125C." in text
    assert text.count("(chosen)") == 1
    # 13.0 fC x 1.52 over 13 sites of 1.8 um2
    assert "| 0.844 | yes (chosen) |" in text


# The window's schematic runs

def test_window_points_and_refusals(tmp_path):
    study = Study(tmp_path / "study", log=lambda _: None)
    drawn = point_netlist("ig_xor2_1", DRAWN, tmp_path / "xor", study)
    assert (tmp_path / "xor" / "ig_xor2_1.cdl").read_text() == (ROOT / "cells" / "ig_xor2_1" /
                                                               "ig_xor2_1.cdl").read_text()
    assert read_netlist(drawn, "ig_xor2_1").devices
    chosen = point_netlist("ig_cmp42_1", "f1_n0.74_sum2", tmp_path / "cmp", study)
    assert len(read_netlist(chosen, "ig_cmp42_1").devices) > 50
    with pytest.raises(StudyError, match="not drawn"):
        point_netlist("ig_cmp42_1", DRAWN, tmp_path / "none", study)
    with pytest.raises(StudyError, match="no sizing point"):
        point_netlist("ig_cmp42_1", "f9_n9", tmp_path / "none", study)
