"""Characterisation measurement tests"""
import math
from pathlib import Path

import numpy as np
import pytest

from ignis_carry import cells
from ignis_carry.characterise import LOADS_PF, SLEWS_NS, STEP_MAX_S, CharacteriseError, decks, measure, run
from ignis_carry.characterise.measure import MeasureError

CASES = Path(__file__).parent / "cases"
RC_CELLS = CASES / "char_cells"
VDD = 1.2


def ramp(start, duration, rising=True):
    times = [0.0, start, start + duration, start + duration + 1e-9]
    values = [0.0, 0.0, VDD, VDD] if rising else [VDD, VDD, 0.0, 0.0]
    return np.array(times), np.array(values)


# Crossings, slews and delays

def test_crossing_is_interpolated():
    times, values = ramp(1e-9, 1e-9)
    assert measure.crossing(times, values, 0.3, "rise", 0, 3e-9) == pytest.approx(1.25e-9, rel=1e-12)


def test_crossing_just_past_the_window_fails():
    times, values = ramp(1e-9, 1e-9)
    assert measure.crossing(times, values, 0.6, "rise", 0, 1.5e-9 + 1e-15) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError, match="outside the window"):
        measure.crossing(times, values, 0.6, "rise", 0, 1.5e-9 - 1e-15)
    with pytest.raises(MeasureError, match="outside the window"):
        measure.crossing(times, values, 0.6, "rise", 1.5e-9 + 1e-15, 3e-9)


def test_missing_crossing_fails():
    times, values = ramp(1e-9, 1e-9)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(times, values, 0.6, "fall", 0, 3e-9)
    with pytest.raises(MeasureError, match="direction"):
        measure.crossing(times, values, 0.6, "up", 0, 3e-9)


def test_slew_of_a_straight_ramp_is_four_fifths_of_it():
    times, values = ramp(1e-9, 0.5e-9, rising=False)
    assert measure.transition(times, values, VDD, "fall", 0, 3e-9) == pytest.approx(0.4e-9, rel=1e-12)


def test_delay_between_two_ramps():
    times = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    rising = np.array([0, 0, VDD, VDD, VDD])
    falling = np.array([VDD, VDD, VDD, 0, 0])
    assert measure.delay(times, rising, falling, VDD, "rise", "fall", 0, 4e-9) == pytest.approx(1e-9)
    with pytest.raises(MeasureError):
        measure.delay(times, rising, falling, VDD, "rise", "rise", 0, 4e-9)


def test_backwards_time_fails():
    with pytest.raises(MeasureError, match="backwards"):
        measure.crossing([0, 2e-9, 1e-9], [0, 1, 2], 0.5, "rise", 0, 2e-9)


# Worst-case picks

def test_step_limit_takes_the_smaller_slew_in_either_order():
    assert measure.step_limit([40e-12, 24e-12]) == pytest.approx(3e-12)
    assert measure.step_limit([24e-12, 40e-12]) == pytest.approx(3e-12)


def test_step_limit_is_capped():
    assert measure.step_limit([2e-9, 1e-9]) == STEP_MAX_S
    assert measure.step_limit([STEP_MAX_S * 8 * 1.001]) == STEP_MAX_S
    assert measure.step_limit([STEP_MAX_S * 8 * 0.999]) < STEP_MAX_S


def test_step_limit_without_a_slew_fails():
    with pytest.raises(MeasureError):
        measure.step_limit([])
    with pytest.raises(MeasureError):
        measure.step_limit([30e-12, 0.0])


def test_span_in_either_order():
    assert measure.span([5.2, 4.9]) == (4.9, 5.2)
    assert measure.span([4.9, 5.2]) == (4.9, 5.2)
    with pytest.raises(MeasureError):
        measure.span([4.9, float("nan")])


# Charge and energy

def test_integral_of_a_constant_current():
    times = np.array([0, 1e-9, 2e-9])
    current = np.array([-1e-3, -1e-3, -1e-3])
    assert measure.integral(times, current, 0.5e-9, 1.5e-9) == pytest.approx(-1e-12)


def test_integral_past_the_waveform_fails():
    times = np.array([0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="leaves the waveform"):
        measure.integral(times, np.ones(3), 0.5e-9, 2e-9 + 1e-15)


def test_pin_capacitance_is_charge_over_swing():
    assert measure.pin_capacitance(6e-15, 1.2) == pytest.approx(5e-15)
    assert measure.pin_capacitance(-6e-15, -1.2) == pytest.approx(5e-15)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.pin_capacitance(-6e-15, 1.2)
    with pytest.raises(MeasureError):
        measure.pin_capacitance(6e-15, 0.0)


def test_internal_energy_takes_the_load_only_where_the_supply_charges_it():
    load, leakage, duration = 10e-15, 1e-9, 1e-9
    supply = load * VDD * VDD + 4e-15 + leakage * duration
    assert measure.internal_energy(supply, leakage, duration, load, VDD, VDD) == pytest.approx(4e-15)
    assert measure.internal_energy(4e-15, 0.0, duration, load, VDD, -VDD) == pytest.approx(4e-15)
    # Half-settled output: only the charge that reached the load is taken off
    assert measure.internal_energy(supply, leakage, duration, load, VDD, VDD / 2) == \
        pytest.approx(4e-15 + load * VDD * VDD / 2)
    with pytest.raises(MeasureError):
        measure.internal_energy(float("nan"), leakage, duration, load, VDD, VDD)


# ngspice output

def test_log_records():
    records = measure.read_log((CASES / "char_log_ok.log").read_text(), "leakage", 3)
    assert records == [(0.0, 1.73571e-10, 0.0), (1.0, 1.38258e-10, 3.49431e-11)]
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_log((CASES / "char_log_ok.log").read_text(), "leakage", 2)


@pytest.mark.parametrize("case, message", [
    ("char_log_cut.log", "stopped early"),
    ("char_log_error.log", "out of interval"),
    ("char_log_timestep.log", "Timestep too small"),
    ("char_log_garbled.log", "garbled"),
])
def test_bad_log_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(MeasureError, match=message):
        measure.read_log((CASES / case).read_text(), "point", 8)


def test_log_without_records_fails():
    with pytest.raises(MeasureError, match="no 'point' record"):
        measure.read_log((CASES / "char_log_ok.log").read_text(), "point", 8)


def test_waveform_file():
    wave = measure.read_wrdata((CASES / "char_wave_ok.txt").read_text(), ["v(a)", "v(x)", "i(v_vdd)", "i(vin_a)"])
    assert wave["time"][-1] == pytest.approx(4e-10)
    assert measure.crossing(wave["time"], wave["v(x)"], 0.6, "fall", 0, 4e-10) == pytest.approx(2.5e-10)


@pytest.mark.parametrize("case, names, message", [
    ("char_wave_short_row.txt", ["v(a)", "v(x)", "i(v_vdd)", "i(vin_a)"], "fields"),
    ("char_wave_garbled.txt", ["v(a)", "v(x)", "i(v_vdd)", "i(vin_a)"], "garbled"),
    ("char_wave_ok.txt", ["v(a)", "v(y)", "i(v_vdd)", "i(vin_a)"], "header"),
])
def test_bad_waveform_fails(case, names, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata((CASES / case).read_text(), names)


# Reading one arc run, each input edge from its own waveform

DEMO = {"name": "char_demo_1", "inputs": ["A"], "outputs": ["X"], "supplies": ["VDD", "VSS"]}
DEMO_ARC = decks.Arc("A", (), (("X", "negative"),))


def arc_run(folder, edit=None):
    """A run folder of char_demo_1 at one point: the rising input edge from char_wave_ok.txt
    and the falling one as its mirror image about half the supply."""
    folder.mkdir(parents=True, exist_ok=True)
    rise = (CASES / "char_wave_ok.txt").read_text()
    lines = rise.splitlines()
    mirrored = [lines[0]]
    for line in lines[1:]:
        time, a, x, supply, pin = (float(field) for field in line.split())
        mirrored.append(f" {time:.8e} {VDD - a:.8e} {VDD - x:.8e} {supply:.8e} {-pin:.8e}")
    files = {"wave_0_0_rise.txt": rise, "wave_0_0_fall.txt": "\n".join(mirrored) + "\n",
             "ngspice.log": "point 0 0 1e-11 1e-10 3e-10 4e-10 1 2\ncharacterise done\n"}
    if edit:
        files = edit(files)
    for name, text in files.items():
        (folder / name).write_text(text)
    corner = decks.find_corner("typ_1p20V_25C")
    return run.Job(DEMO, corner, folder / "unused.spice", folder, DEMO_ARC, ((0, 0),))


def test_each_edge_is_read_from_its_own_waveform(tmp_path):
    point = run.read_arc(arc_run(tmp_path))["points"][(0, 0)]
    print(point)
    assert point["transients"] == 2 and point["runs"] == 1
    # X falls after the rising input and rises after the falling one, each 50 ps after the input
    assert point["outputs"]["X"]["fall"]["delay"] == pytest.approx(50e-12)
    assert point["outputs"]["X"]["rise"]["delay"] == pytest.approx(50e-12)
    assert point["outputs"]["X"]["fall"]["edge"] == 0 and point["outputs"]["X"]["rise"]["edge"] == 1
    assert [edge["input"] for edge in point["edges"]] == ["rise", "fall"]
    # 50 uA for 200 ps into the input over a 1.2 V swing
    for edge in point["edges"]:
        assert edge["capacitance"] == pytest.approx(5e-5 * 2e-10 / VDD, rel=0.01)
        assert edge["duration"] == pytest.approx(3e-10)


@pytest.mark.parametrize("edit, message", [
    (lambda files: {name: text for name, text in files.items() if name != "wave_0_0_fall.txt"},
     "no waveform wave_0_0_fall.txt"),
    (lambda files: dict(files, **{"wave_0_0_rise.txt": files["wave_0_0_rise.txt"].replace("3.00000000e-01", "3.0O")}),
     "wave_0_0_rise.txt: waveform line 5 is garbled"),
    (lambda files: dict(files, **{"ngspice.log": "point 0 0 1e-11 1e-10 3e-10 6e-10 1 2\ncharacterise done\n"}),
     "wave_0_0_rise.txt ends at"),
    (lambda files: dict(files, **{"ngspice.log": "point 0 0 1e-11 1e-10 3e-10 4e-10 1\ncharacterise done\n"}),
     "garbled"),
])
def test_arc_run_with_a_missing_or_bad_waveform_fails(tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        run.read_arc(arc_run(tmp_path, edit))


# Arcs from the cell descriptions

def test_arcs_of_the_central_cells():
    xor = decks.arcs(cells.load("ig_xor2_1"))
    assert [(arc.name, arc.outputs) for arc in xor] == [
        ("A_B0", (("X", "positive"),)), ("A_B1", (("X", "negative"),)),
        ("B_A0", (("X", "positive"),)), ("B_A1", (("X", "negative"),)),
    ]
    majority = decks.arcs(cells.load("ig_maj3_1"))
    assert [arc.name for arc in majority] == ["A_B0C1", "A_B1C0", "B_A0C1", "B_A1C0", "C_A0B1", "C_A1B0"]
    assert all(arc.outputs == (("X", "positive"),) for arc in majority)


def test_arcs_of_the_full_adder():
    arcs = decks.arcs(cells.load("ig_fa_1"))
    print(f"{len(arcs)} arcs of ig_fa_1")
    assert len(arcs) == 12 and len({(arc.pin, arc.side) for arc in arcs}) == 12
    pairs = [arc.name for arc in arcs if len(arc.outputs) == 2]
    assert pairs == ["A_B0CI1", "A_B1CI0", "B_A0CI1", "B_A1CI0", "CI_A0B1", "CI_A1B0"]
    for arc in arcs:
        ones = sum(value for _, value in arc.side)
        if ones == 1:
            assert arc.outputs == (("S", "negative"), ("CO", "positive")), arc.name
        else:
            assert arc.outputs == (("S", "positive"),), arc.name


def test_conditions_in_the_kits_form():
    assert decks.when((("B", 0),)) == "!B"
    assert decks.sdf_cond((("B", 0),)) == "(B == 1'b0)"
    assert decks.when((("A", 1), ("C", 0))) == "(A * !C)"
    assert decks.sdf_cond((("A", 1), ("C", 0))) == "(A == 1'b1 && C == 1'b0)"
    assert decks.when(()) is None


# Whole characterisation against hand values

def ramp_response_time(level, ramp_time, tau):
    """Time at which an RC driven by a unit ramp of ramp_time reaches level."""
    def response(time):
        if time <= ramp_time:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp_time
        return 1 - (tau / ramp_time) * math.expm1(ramp_time / tau) * math.exp(-time / tau)
    low, high = 0.0, ramp_time + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < level else (low, middle)
    return (low + high) / 2


def test_rc_inverter_against_hand_values(tmp_path):
    """char_rcinv_1 is an inverter with a closed-form response: pull-up 10 kohm,
    pull-down 5 kohm, an inner 3 fF node, 5 fF on the input, 1.2 Gohm across the supply
    and 12 Gohm from the input to ground."""
    corner = decks.find_corner("typ_1p20V_25C")
    assert corner.vdd == VDD
    print("characterising char_rcinv_1 at typ_1p20V_25C")
    library, figures = run.characterise(["char_rcinv_1"], corner, RC_CELLS / "char_rcinv_1", {"char_rcinv_1": 1.0},
                                        cells_dir=RC_CELLS, run_dir=tmp_path, count=2)
    print(f"{figures['transients']} transients in {figures['seconds']:.1f} s")
    cell = library[0]
    pins = {pin["name"]: pin for pin in cell["pins"]}
    timing = pins["Y"]["timing"][0]
    assert timing["timing_sense"] == "negative_unate"

    for direction, resistance in (("rise", 10e3), ("fall", 5e3)):
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                ramp_time, tau = slew / 0.8 * 1e-9, resistance * load * 1e-12
                delay = (ramp_response_time(0.5, ramp_time, tau) - ramp_time / 2) * 1e9
                slew_out = (ramp_response_time(0.9, ramp_time, tau) - ramp_response_time(0.1, ramp_time, tau)) * 1e9
                where = (direction, i, j)
                assert timing[f"cell_{direction}"][i, j] == pytest.approx(delay, rel=0.01, abs=0.5e-3), where
                assert timing[f"{direction}_transition"][i, j] == pytest.approx(slew_out, rel=0.01), where

    inner = 3e-15 * VDD * VDD * 1e12
    power = pins["Y"]["internal_power"][0]
    assert np.allclose(power["rise_power"], inner, rtol=0.02)
    assert np.all(np.abs(power["fall_power"]) < 0.02 * inner)
    assert pins["A"]["rise_capacitance"] == pytest.approx(0.005, rel=0.005)
    assert pins["A"]["fall_capacitance"] == pytest.approx(0.005, rel=0.005)
    assert cell["leakage"][0] == ("!A", pytest.approx(1200.0, rel=0.005))
    assert cell["leakage"][1] == ("A", pytest.approx(1320.0, rel=0.005))


def test_two_outputs_against_hand_values(tmp_path):
    """char_rcpair_1 drives Y = !A and Z = A from one input edge: each output keeps its own
    delays and sense, and the inner node's energy of the falling input edge is shared
    between the two outputs that the edge moves."""
    corner = decks.find_corner("typ_1p20V_25C")
    print("characterising char_rcpair_1 at typ_1p20V_25C")
    library, figures = run.characterise(["char_rcpair_1"], corner, RC_CELLS / "char_rcpair_1",
                                        {"char_rcpair_1": 1.0}, cells_dir=RC_CELLS, run_dir=tmp_path, count=2)
    print(f"{figures['transients']} transients in {figures['seconds']:.1f} s")
    pins = {pin["name"]: pin for pin in library[0]["pins"]}
    assert [pin["name"] for pin in library[0]["pins"]] == ["Y", "Z", "A"]

    resistances = {"Y": {"rise": 10e3, "fall": 5e3}, "Z": {"rise": 4e3, "fall": 8e3}}
    senses = {"Y": "negative_unate", "Z": "positive_unate"}
    for output in ("Y", "Z"):
        assert len(pins[output]["timing"]) == 1
        timing = pins[output]["timing"][0]
        assert timing["related_pin"] == "A" and timing["timing_sense"] == senses[output]
        for direction, resistance in resistances[output].items():
            for i, slew in enumerate(SLEWS_NS):
                for j, load in enumerate(LOADS_PF):
                    ramp_time, tau = slew / 0.8 * 1e-9, resistance * load * 1e-12
                    delay = (ramp_response_time(0.5, ramp_time, tau) - ramp_time / 2) * 1e9
                    where = (output, direction, i, j)
                    assert timing[f"cell_{direction}"][i, j] == pytest.approx(delay, rel=0.01, abs=0.5e-3), where

    half = 3e-15 * VDD * VDD * 1e12 / 2
    assert np.allclose(pins["Y"]["internal_power"][0]["rise_power"], half, rtol=0.02)
    assert np.allclose(pins["Z"]["internal_power"][0]["fall_power"], half, rtol=0.02)
    assert np.all(np.abs(pins["Y"]["internal_power"][0]["fall_power"]) < 0.02 * half)
    assert np.all(np.abs(pins["Z"]["internal_power"][0]["rise_power"]) < 0.02 * half)
    assert pins["A"]["capacitance"] == pytest.approx(0.005, rel=0.005)


def test_area_from_the_lef_size(tmp_path):
    assert run.lef_area(CASES / "char_area.lef") == pytest.approx(9.072)
    sizeless = tmp_path / "sizeless.lef"
    sizeless.write_text((CASES / "char_area.lef").read_text().replace("  SIZE 2.4 BY 3.78 ;\n", ""))
    with pytest.raises(CharacteriseError, match="no SIZE"):
        run.lef_area(sizeless)
    with pytest.raises(CharacteriseError, match="no LEF"):
        run.lef_area(tmp_path / "missing.lef")


def test_deck_takes_the_corner_from_the_limits_file():
    corner = decks.find_corner("slow_1p08V_125C")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, 125)
    cell = cells.load("ig_xor2_1")
    deck = decks.arc_deck(cell, decks.arcs(cell)[1], corner, CASES / "char_cells" / "char_xor2_ports.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* ig_xor2_1 arc A_B1")
    assert [line for line in lines if line.startswith(".lib")][0].endswith("cornerMOSlv.lib mos_ss")
    assert ".temp 125" in lines
    assert "v_vdd vdd 0 1.08" in lines
    assert "vside_b b 0 1.08" in lines
    assert "xdut x a b vdd 0 ig_xor2_1" in lines
    with pytest.raises(CharacteriseError, match="nocorner"):
        decks.find_corner("nocorner")


def assert_labelled(deck, expected):
    lines = deck.splitlines()
    places = [lines.index(label) for label, _ in expected]
    print(f"deck labels at lines {places}")
    assert places == sorted(places)
    for (label, card), place in zip(expected, places):
        assert lines[place + 1].startswith(card), label


def test_decks_label_each_section_above_its_cards():
    corner = decks.find_corner("typ_1p20V_25C")
    cell = cells.load("ig_xor2_1")
    netlist = CASES / "char_cells" / "char_xor2_ports.spice"
    assert_labelled(decks.arc_deck(cell, decks.arcs(cell)[1], corner, netlist), [
        ("* supplies", "v_vdd "), ("* input ramp", "vin_a "), ("* side inputs", "vside_b "),
        ("* device under test", "xdut "), ("* loads", "cload_x "), ("* measurements", ".control")])
    assert_labelled(decks.leakage_deck(cell, corner, netlist), [
        ("* supplies", "v_vdd "), ("* inputs, set by each state below", "vin_a "),
        ("* device under test", "xdut "), ("* measurements", ".control")])


def test_deck_refuses_ports_that_differ_from_the_description():
    cell = dict(cells.load("ig_xor2_1"), inputs=["A", "C"])
    corner = decks.find_corner("typ_1p20V_25C")
    with pytest.raises(CharacteriseError, match="not in the cell description"):
        decks.leakage_deck(cell, corner, CASES / "char_cells" / "char_xor2_ports.spice")
    with pytest.raises(CharacteriseError, match="one power and one ground"):
        decks.supply_levels(dict(cell, supplies=["VDD", "VDDA"]), corner)


# Earlier points that size a point's step and window

def test_whole_grid_takes_the_previous_load_or_the_previous_row():
    points = decks.grid_points()
    sources = [decks.neighbour(points, index) for index in range(len(points))]
    assert sources[0] is None
    for index, (i, j) in enumerate(points[1:], 1):
        expected = (i, j - 1) if j > 0 else (i - 1, 0)
        assert points[sources[index]] == expected, (i, j)


@pytest.mark.parametrize("order", [[(0, 0), (0, 6)], [(0, 6), (0, 0)]])
def test_neighbour_is_the_nearest_load_in_either_order(order):
    points = order + [(0, 3)]
    chosen = points[decks.neighbour(points, 2)]
    print(f"{order}: 64.8 fF takes {chosen}")
    assert chosen == (0, 6)


def test_neighbour_at_another_slew_is_the_nearest_load_then_slew():
    points = [(0, 0), (6, 6), (3, 3)]
    assert points[decks.neighbour(points, 2)] == (6, 6)
    points = [(6, 6), (6, 0), (0, 0), (5, 0)]
    assert points[decks.neighbour(points, 3)] == (6, 0)


def test_deck_refuses_points_off_the_grid_or_twice():
    corner = decks.find_corner("typ_1p20V_25C")
    cell = cells.load("ig_xor2_1")
    netlist = CASES / "char_cells" / "char_xor2_ports.spice"
    with pytest.raises(CharacteriseError, match="off the grid"):
        decks.arc_deck(cell, decks.arcs(cell)[0], corner, netlist, points=[(0, 0), (7, 0)])
    with pytest.raises(CharacteriseError, match="distinct grid points"):
        decks.arc_deck(cell, decks.arcs(cell)[0], corner, netlist, points=[(0, 0), (0, 0)])
    deck = decks.arc_deck(cell, decks.arcs(cell)[0], corner, netlist, points=[(0, 0), (6, 6)])
    assert "compose m_pi values 0 6" in deck and "compose m_from values -1 0" in deck
    assert ".option klu" in deck
