"""Liberty writer tests"""
import copy
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ignis_carry import liberty
from ignis_carry.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
SLEWS = (0.0248, 0.4392, 3.3432)
LOADS = (0.001, 0.0648)


@dataclass(frozen=True)
class Corner:
    name: str = "typ_1p20V_25C"
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 25


def table(base):
    return np.array([[base, base + 0.4], [base + 0.05, base + 0.45], [base + 0.3, base + 0.8]])


def small_cell():
    """lib_nand2_1 with one arc, in library units."""
    return {
        "name": "lib_nand2_1",
        "area": 7.2576,
        "cell_leakage_power": 150.5,
        "leakage": [("!A&!B", 120.25), ("!A&B", 140.5), ("A&!B", 141.0), ("A&B", 200.25)],
        "pins": [
            {"name": "Y", "direction": "output", "function": "!(A & B)", "max_capacitance": 0.0648,
             "min_capacitance": 0.001,
             "timing": [{"related_pin": "A", "when": "B", "sdf_cond": "(B == 1'b1)",
                         "timing_sense": "negative_unate",
                         "cell_rise": table(0.031), "rise_transition": table(0.021),
                         "cell_fall": table(0.027), "fall_transition": table(0.018)}],
             "internal_power": [{"related_pin": "A", "when": "B",
                                 "rise_power": table(0.0031), "fall_power": table(-0.0004)}]},
            {"name": "A", "direction": "input", "capacitance": 0.00251, "rise_capacitance": 0.00255,
             "fall_capacitance": 0.00247, "rise_capacitance_range": (0.0024, 0.0026),
             "fall_capacitance_range": (0.0023, 0.0025), "max_transition": 3.3432},
        ],
    }


def written(cells, tmp_path):
    path = liberty.write_library(tmp_path / "ignis_carry_typ_1p20V_25C.lib", Corner(), cells, SLEWS, LOADS,
                                 "python -m ignis_carry.characterise --corner typ_1p20V_25C")
    return path, liberty.read(path)


def test_round_trip_of_a_small_library(tmp_path):
    print("writing and reading lib_nand2_1")
    _, library = written([small_cell()], tmp_path)
    assert library.kind == "library" and library.name == "ignis_carry_typ_1p20V_25C"
    assert float(library.value("nom_voltage")) == 1.2
    assert float(library.value("nom_temperature")) == 25
    assert library.value("slew_lower_threshold_pct_rise") == "10"
    assert library.value("slew_upper_threshold_pct_fall") == "90"
    assert library.value("input_threshold_pct_rise") == "50"
    assert library.child("operating_conditions", "typ_1p20V_25C").value("voltage") == "1.2"

    cell = library.child("cell", "lib_nand2_1")
    assert float(cell.value("area")) == 7.2576
    leakage = {group.value("when"): float(group.value("value")) for group in cell.children("leakage_power")}
    assert leakage == {"!A&!B": 120.25, "!A&B": 140.5, "A&!B": 141.0, "A&B": 200.25}

    output = cell.child("pin", "Y")
    assert output.value("function") == "(!(A & B))"
    timing = output.child("timing")
    assert timing.value("when") == "B"
    assert timing.value("sdf_cond") == "(B == 1'b1)"
    assert timing.value("timing_sense") == "negative_unate"
    expected = small_cell()["pins"][0]["timing"][0]
    for kind in liberty.TIMING_TABLES:
        first, second, values = timing.table(kind)
        assert list(first) == list(SLEWS) and list(second) == list(LOADS)
        assert np.allclose(values, expected[kind], rtol=1e-6)
    power = output.child("internal_power")
    assert np.allclose(power.table("fall_power")[2], table(-0.0004), rtol=1e-6)

    pin = cell.child("pin", "A")
    assert float(pin.value("rise_capacitance")) == 0.00255
    assert pin.complex["rise_capacitance_range"] == [["0.0024", "0.0026"]]


def test_two_outputs_keep_their_own_groups(tmp_path):
    cell = small_cell()
    second = copy.deepcopy(cell["pins"][0])
    second.update(name="Z", function="A & B")
    second["timing"][0].update(timing_sense="positive_unate", cell_rise=table(0.045))
    cell["pins"].insert(1, second)
    print("writing and reading lib_nand2_1 with a second output Z")
    _, library = written([cell], tmp_path)
    read = library.child("cell", "lib_nand2_1")
    assert [pin.name for pin in read.children("pin")] == ["Y", "Z", "A"]
    for name, sense, rise in (("Y", "negative_unate", 0.031), ("Z", "positive_unate", 0.045)):
        pin = read.child("pin", name)
        assert pin.value("direction") == "output"
        timing = pin.child("timing")
        assert timing.value("timing_sense") == sense and timing.value("when") == "B"
        assert np.allclose(timing.table("cell_rise")[2], table(rise), rtol=1e-6)
        assert pin.child("internal_power").value("related_pin") == "A"
    assert read.child("pin", "Z").value("function") == "(A & B)"


def test_header_says_how_it_was_made(tmp_path):
    path, _ = written([small_cell()], tmp_path)
    head = path.read_text().splitlines()[:6]
    assert any("Generated by `python -m ignis_carry.characterise" in line for line in head)
    assert any("straight ramps" in line for line in head)


def test_missing_table_fails(tmp_path):
    cell = small_cell()
    del cell["pins"][0]["timing"][0]["fall_transition"]
    with pytest.raises(LibertyError, match="fall_transition is missing"):
        written([cell], tmp_path)
    assert not (tmp_path / "ignis_carry_typ_1p20V_25C.lib").exists()


def test_table_of_the_wrong_size_fails(tmp_path):
    cell = small_cell()
    cell["pins"][0]["timing"][0]["cell_rise"] = table(0.031)[:2]
    with pytest.raises(LibertyError, match="not 3 by 2"):
        written([cell], tmp_path)


@pytest.mark.parametrize("value, message", [(0.0, "holds a zero"), (np.nan, "not finite")])
def test_lost_delay_fails(tmp_path, value, message):
    cell = small_cell()
    cell["pins"][0]["timing"][0]["cell_fall"][1, 1] = value
    with pytest.raises(LibertyError, match=message):
        written([cell], tmp_path)


def test_bad_pin_figures_fail(tmp_path):
    for path, value in ((("pins", 1, "capacitance"), 0.0), (("leakage",), []), (("area",), -1.0)):
        cell = copy.deepcopy(small_cell())
        target = cell
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
        with pytest.raises(LibertyError):
            written([cell], tmp_path)


def test_reader_refuses_a_missing_table():
    library = liberty.read(CASES / "lib_missing_table.lib")
    timing = library.child("cell", "lib_buf_1").child("pin", "X").child("timing")
    assert timing.table("cell_rise")[2][1, 1] == 0.447
    with pytest.raises(LibertyError, match="0 tables cell_fall"):
        timing.table("cell_fall")


def test_reader_refuses_garbled_text():
    text = (CASES / "lib_missing_table.lib").read_text()
    with pytest.raises(LibertyError):
        liberty.parse(text[: text.index("cell (lib_buf_1)") + 30])
    with pytest.raises(LibertyError):
        liberty.parse(text.replace('values ("0.021, 0.601", "0.05, 0.62");', 'values ("0.021, 0.601");'))\
            .child("cell", "lib_buf_1").child("pin", "X").child("timing").table("rise_transition")
