"""Timing group tests for cells of more than three inputs"""
import math
from pathlib import Path

import numpy as np
import pytest

from ignis_carry import cells
from ignis_carry.characterise import LOADS_PF, MIDDLE, SLEWS_NS, CharacteriseError, decks, groups, run

from test_measure import ramp_response_time

CASES = Path(__file__).parent / "cases"
RC_CELLS = CASES / "char_cells"
VDD = 1.2


# Screen selection

def screen(first, second):
    """Two states screened at two points, for the rising output edge only."""
    return {"S0": {((0, 0), "rise"): first[0], ((6, 6), "rise"): first[1]},
            "S1": {((0, 0), "rise"): second[0], ((6, 6), "rise"): second[1]}}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_state_slower_at_one_point_is_kept_in_either_order(order):
    found = screen((100.0, 500.0), (120.0, 300.0))
    if order == "reversed":
        found = dict(reversed(list(found.items())))
    slow, fast = groups.select(found)
    print(f"{order}: slow {slow}, fast {fast}")
    assert sorted(slow) == ["S0", "S1"] and sorted(fast) == ["S0", "S1"]


def test_state_just_inside_and_just_past_the_share():
    inside = groups.select(screen((100.0, 100.0), (95.3, 95.3)))
    past = groups.select(screen((100.0, 100.0), (94.9, 94.9)))
    print(f"inside: {inside}, past: {past}")
    assert inside == (["S0", "S1"], ["S0", "S1"])
    assert past == (["S0"], ["S1"])


def test_negative_delays_keep_the_share_of_their_size():
    slow, fast = groups.select(screen((-100.0, -100.0), (-104.9, -104.9)))
    assert slow == ["S0", "S1"] and fast == ["S0", "S1"]
    slow, fast = groups.select(screen((-100.0, -100.0), (-106.0, -106.0)))
    assert slow == ["S0"] and fast == ["S1"]


def test_state_missing_from_the_screen_fails():
    found = screen((100.0, 500.0), (120.0, 300.0))
    del found["S1"][((6, 6), "rise")]
    with pytest.raises(CharacteriseError, match="S1 was not screened like the others"):
        groups.select(found)
    with pytest.raises(CharacteriseError, match="no side state"):
        groups.select({})
    with pytest.raises(CharacteriseError, match="not finite"):
        groups.select(screen((100.0, math.nan), (120.0, 300.0)))


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_pointwise_takes_each_point_from_its_own_state(order):
    tables = {"S0": np.array([[1.0, 5.0], [2.0, 2.0]]), "S1": np.array([[3.0, 4.0], [1.0, 2.0]])}
    if order == "reversed":
        tables = dict(reversed(list(tables.items())))
    slowest, states = groups.pointwise(tables, slowest=True)
    fastest, quick = groups.pointwise(tables, slowest=False)
    print(f"{order}: slowest from {states.tolist()}, fastest from {quick.tolist()}")
    assert slowest.tolist() == [[3.0, 5.0], [2.0, 2.0]]
    assert fastest.tolist() == [[1.0, 4.0], [1.0, 2.0]]
    assert states[0, 0] == "S1" and states[0, 1] == "S0" and states[1, 0] == "S0"
    # A tie goes to the state given first
    assert states[1, 1] == list(tables)[0]


def test_pointwise_refuses_tables_that_differ():
    with pytest.raises(CharacteriseError, match="differ in shape"):
        groups.pointwise({"S0": np.zeros((2, 2)), "S1": np.zeros((2, 3))})
    with pytest.raises(CharacteriseError, match="not finite"):
        groups.pointwise({"S0": np.full((2, 2), np.nan)})
    with pytest.raises(CharacteriseError, match="no table"):
        groups.pointwise({})


def test_conditions_of_several_states():
    sides = [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert groups.when_any(sides, decks.when) == "(!B * C) + (B * !C)"
    assert groups.sdf_any(sides, decks.sdf_cond) == "((B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0))"
    assert groups.when_any(sides[:1], decks.when) == "(!B * C)"


def test_screen_points_are_the_corners_and_the_middle():
    assert groups.screen_points() == ((0, 0), (0, 6), (6, 0), (6, 6), (MIDDLE, MIDDLE))


# Whole characterisation against hand values

def rc_delay(ramp_time, tau):
    """50% delay of an RC driven by a ramp, from the ramp's own 50% point."""
    return ramp_response_time(0.5, ramp_time, tau) - ramp_time / 2


@pytest.fixture(scope="module")
def rcside(tmp_path_factory):
    """char_rcside_1 at typ: Y rises slowest with B, C and D high (40 kohm) and falls slowest with
    all three low (40 kohm), and fastest the other way round (5 kohm)."""
    corner = decks.find_corner("typ_1p20V_25C")
    print("characterising char_rcside_1 at typ_1p20V_25C")
    logged = []
    library, figures = run.characterise(["char_rcside_1"], corner, RC_CELLS / "char_rcside_1",
                                        {"char_rcside_1": 1.0}, cells_dir=RC_CELLS,
                                        run_dir=tmp_path_factory.mktemp("rcside"), count=2,
                                        log=lambda line: (print(line), logged.append(line)))
    pins = {pin["name"]: pin for pin in library[0]["pins"]}
    return pins, figures["cells"]["char_rcside_1"], logged


def assert_rc(table, ohms, where):
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            hand = rc_delay(slew / 0.8 * 1e-9, ohms * load * 1e-12) * 1e9
            assert table[i, j] == pytest.approx(hand, rel=0.01, abs=0.5e-3), (where, i, j)


def test_screen_keeps_the_slowest_and_fastest_states(rcside):
    pins, record, logged = rcside
    assert groups.grouped(cells.load("char_rcside_1", RC_CELLS))
    assert record["screened"] == 14 and record["chosen"] == 8
    chosen = [line for line in logged if line.startswith("A to Y")]
    assert chosen == ["A to Y (negative): 8 side states screened, slowest A_B0C0D0, A_B1C1D1, "
                      "fastest A_B0C0D0, A_B1C1D1"]
    timing = [group for group in pins["Y"]["timing"] if group["related_pin"] == "A"]
    assert len(timing) == 2 and all(group["timing_sense"] == "negative_unate" for group in timing)
    assert timing[0]["when"].count(" + ") == 7 and timing[1]["when"] == "(!B * !C * !D) + (B * C * D)"
    assert len(pins["Y"]["internal_power"]) == 1
    assert pins["B"]["capacitance"] == pytest.approx(0.005, rel=0.005)


def test_slow_group_against_hand_values(rcside):
    slow = [group for group in rcside[0]["Y"]["timing"] if group["related_pin"] == "A"][0]
    assert_rc(slow["cell_rise"], 40e3, "slow rise")
    assert_rc(slow["cell_fall"], 40e3, "slow fall")


def test_fast_fall_against_hand_values(rcside):
    fast = [group for group in rcside[0]["Y"]["timing"] if group["related_pin"] == "A"][1]
    assert_rc(fast["cell_fall"], 5e3, "fast fall")


def test_fast_rise_against_hand_values(rcside):
    fast = [group for group in rcside[0]["Y"]["timing"] if group["related_pin"] == "A"][1]
    assert_rc(fast["cell_rise"], 5e3, "fast rise")
