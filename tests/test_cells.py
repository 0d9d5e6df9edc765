"""Cell descriptions and schematics"""
from pathlib import Path

import pytest

from ignis_carry import cells

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", cells.SCHEMATICS)
def test_schematic_matches_description(name):
    description = cells.load(name)
    netlist = cells.read_cdl(cells.cell_dir(name) / f"{name}.cdl")
    ports = set(description["inputs"]) | set(description["outputs"]) | {"VDD", "VSS"}
    assert set(netlist["ports"]) == ports
    for device in netlist["devices"]:
        assert device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.mark.parametrize("name", cells.SCHEMATICS)
def test_inputs_drive_gates_only(name):
    description = cells.load(name)
    netlist = cells.read_cdl(cells.cell_dir(name) / f"{name}.cdl")
    cells.inputs_on_gates_only(netlist, description["inputs"])


def test_pass_gate_input_fails():
    netlist = cells.read_cdl(CASES / "cells_passgate.cdl")
    with pytest.raises(cells.CellError, match="input B"):
        cells.inputs_on_gates_only(netlist, ["A", "B"])


def test_input_without_gate_fails():
    netlist = cells.read_cdl(CASES / "cells_passgate.cdl")
    with pytest.raises(cells.CellError, match="drives no gate"):
        cells.inputs_on_gates_only({"name": "x", "devices": netlist["devices"][:2]}, ["A", "C"])


def test_device_without_ng_fails():
    with pytest.raises(cells.CellError, match="lacks ng"):
        cells.read_cdl(CASES / "cells_no_ng.cdl")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cells.CellError):
        cells.read_cdl(tmp_path / "none.cdl")


def test_truth_tables():
    xor = cells.truth_table(cells.load("ig_xor2_1"))
    assert [row[1]["X"] for row in xor] == [0, 1, 1, 0]
    majority = cells.truth_table(cells.load("ig_maj3_1"))
    assert [row[1]["X"] for row in majority] == [0, 0, 0, 1, 0, 1, 1, 1]


def test_garbled_function_fails():
    with pytest.raises(cells.CellError):
        cells.evaluate("A + __import__", {"A": 1})


def test_function_with_unknown_pin_fails():
    with pytest.raises(cells.CellError, match="needs"):
        cells.evaluate("A & C", {"A": 1, "B": 0})


def test_missing_description_fails(tmp_path):
    with pytest.raises(cells.CellError):
        cells.load("nocell", tmp_path)
