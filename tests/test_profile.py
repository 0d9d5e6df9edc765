"""Transient profile tests"""
from pathlib import Path

import numpy as np
import pytest

from ignis_carry.characterise import decks, profile
from ignis_carry.characterise.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def test_counts_are_each_transients_own():
    records = profile.read_profile((CASES / "char_profile_ok.log").read_text())
    print(records)
    assert [record["point"] for record in records] == [(0, 0), (0, 0), (0, 1), (0, 1), (0, 1)]
    assert [record["edge"] for record in records] == [1, 2, 1, 1, 2]
    assert [record["accepted"] for record in records] == [394, 386, 417, 300, 310]
    assert [record["rejected"] for record in records] == [0, 1, 2, 0, 0]
    assert records[3]["run"] == 1 and records[2]["window"] == pytest.approx(1.84e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Accepted timepoints = 1197", "Accepted timepoints = many"), "garbled"),
    (lambda text: text.replace("Rejected timepoints = 3\nprofile 0 1 0", "profile 0 1 0"), "lacks its counts"),
    (lambda text: text.replace("profile 0 0 0 1 3.1e-12 5.31e-10 6.31e-10", "profile 0 0 0 1 3.1e-12 5.31e-10"),
     "garbled"),
    (lambda text: text.replace("profile 0 0 0 2 3.1e-12", "profile 0 0 0 3 3.1e-12"), "names edge 3"),
    (lambda text: text.replace("Accepted timepoints = 1497", "Accepted timepoints = 700"), "went down"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("profile")), "no profile"),
])
def test_bad_profile_log_fails(edit, message):
    with pytest.raises(MeasureError, match=message):
        profile.read_profile(edit((CASES / "char_profile_ok.log").read_text()))


def waves(settle_level):
    """Output Y rises after the rising input edge and falls after the falling one, each in a
    transient of 1 ns, reaching SETTLE_LEVEL of the supply from its final level at 0.5 ns and
    its final level at 0.8 ns. The supply delivers 1 mA while Y moves and 0.1 mA after."""
    times = np.linspace(0, 1e-9, 1001)
    rising = np.interp(times, [0, 0.2e-9, 0.5e-9, 0.8e-9, 1e-9], [0, 0.5, 1 - settle_level, 1, 1]) * VDD
    current = np.where(times < 0.5e-9, -1e-3, -1e-4)
    return {"rise": {"time": times, "v(y)": rising, "i(v_vdd)": current},
            "fall": {"time": times, "v(y)": VDD - rising, "i(v_vdd)": current}}


def test_settled_share_just_inside_and_just_past_the_band():
    arc = decks.Arc("A", (), (("Y", "negative"),))
    powers = [("i(v_vdd)", VDD)]
    inside = profile.settled_share(waves(0.019), arc, VDD, 0.0, 1e-9, powers)
    past = profile.settled_share(waves(0.021), arc, VDD, 0.0, 1e-9, powers)
    print(f"inside the band from 0.5 ns: {inside}; just past it until 0.8 ns: {past}")
    # Settled from 0.5 ns of each 1 ns window, so half the time and 0.05 of 0.55 pC of the charge
    assert inside[0] == pytest.approx(0.5, abs=0.002) and inside[1] == pytest.approx(0.5, abs=0.002)
    assert inside[2] == pytest.approx(0.05 / 0.55, abs=0.002)
    # Just past the band at 0.5 ns, the output enters it 0.3 ns * 0.1 / 2.1 later
    assert past[0] == pytest.approx(0.5 - 0.3 * 0.1 / 2.1, abs=0.002) and past[0] < inside[0]


@pytest.mark.parametrize("late", ["rise", "fall"])
def test_settled_share_counts_each_edge_in_either_order(late):
    """One edge settles from 0.5 ns and the other only at 0.8 ns, whichever of the two it is."""
    arc = decks.Arc("A", (), (("Y", "negative"),))
    found = waves(0.019)
    found[late] = waves(0.021)[late]
    time_share = profile.settled_share(found, arc, VDD, 0.0, 1e-9, [("i(v_vdd)", VDD)])[0]
    print(f"{late} settles late: {time_share}")
    assert time_share == pytest.approx((0.5 + 0.5 - 0.3 * 0.1 / 2.1) / 2, abs=0.002)


def test_settled_share_needs_points_in_each_window():
    arc = decks.Arc("A", (), (("Y", "negative"),))
    with pytest.raises(MeasureError, match="no time points"):
        profile.settled_share(waves(0.0), arc, VDD, 3e-9, 5e-9, [("i(v_vdd)", VDD)])
    idle = waves(0.0)
    for wave in idle.values():
        wave["i(v_vdd)"] = np.zeros(1001)
    with pytest.raises(MeasureError, match="supplies gave"):
        profile.settled_share(idle, arc, VDD, 0.0, 1e-9, [("i(v_vdd)", VDD)])


def test_report_names_its_run_and_refuses_no_rows():
    row = {"cell": "ig_fa_1", "arc": "A_B0CI0", "corner": "typ", "point": [0, 0], "slew_ns": 0.0248,
           "load_pf": 0.001, "runs": 1, "step_ps": 3.1, "window_ns": 0.531, "transient_ns": 1.162,
           "accepted": 394, "rejected": 0, "settled_time_share": 0.679, "settled_point_share": 0.654,
           "settled_energy_share": 0.155}
    text = profile.report([row], "python -m ignis_carry.characterise.profile ig_fa_1 A_B0CI0", "abc1234")
    assert "at commit abc1234" in text
    assert "| typ | 0.0248 | 0.001 | 1 | 3.1 | 0.531 | 1.162 | 394 | 0 | 0.679 | 0.654 | 0.155 |" in text
    with pytest.raises(Exception, match="no profiled point"):
        profile.report([], "x", "y")
