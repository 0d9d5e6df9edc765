"""Upset bench: netlist reading, the search and its checks, the kit anchor, and the hand case"""
import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ignis_carry import kit
from ignis_carry.characterise.decks import find_corner
from ignis_carry.upset import (ANCHOR, CHECK_FACTORS, FALL_S, HALVINGS, PULSE_END_S, QMAX_FC, RESOLUTION_FC,
                               SETTLE_SHARE, STEP_MAX_S, STOP_S, STRIKE_AT_S, TAIL_STEP_S, WINDOW_S, UpsetError)
from ignis_carry.upset import __main__ as cli
from ignis_carry.upset import bench, deck, kit_cell, netlist, report, runner, search
from ignis_carry.upset.deck import CHECK, DECIDED, DOWN, HALVE, SCREEN, UP

CASES = Path(__file__).parent / "cases"
VDD = 1.2
RES = RESOLUTION_FC


# Netlists

def test_pieces_diffusions_and_strike_piece():
    cell = netlist.read(CASES / "upset_rc_cell.spice", "upset_rc_cell")
    found = {node.name: node for node in netlist.nodes(cell, ["A"])}
    assert sorted(found) == ["X", "mid", "stack"]
    # mid__t1 holds 0.30 + 0.05 um2 of drain against 0.10 um2 on mid__t0
    assert found["mid"].piece == "mid__t1" and found["mid"].kinds == "np"
    assert found["mid"].area == pytest.approx(0.35e-12)
    assert found["X"].piece == "X__t1" and found["X"].kinds == "np"
    assert found["stack"].kinds == "n"


def test_strike_goes_on_the_collecting_drain():
    """Design review finding 17: X's largest piece is its PMOS drain X__t1, but a strike toward
    ground goes on the NMOS drain X__t0, which collects it, and one toward VDD on X__t1. The
    NMOS-only stack node struck toward VDD (only under a planted fault) goes on its largest piece."""
    cell = netlist.read(CASES / "upset_rc_cell.spice", "upset_rc_cell")
    found = {node.name: node for node in netlist.nodes(cell, ["A"])}
    assert found["X"].struck_piece(bench.strike_kind(DOWN)) == "X__t0"
    assert found["X"].struck_piece(bench.strike_kind(UP)) == "X__t1"
    # mid: NMOS only on mid__t0, the most PMOS on mid__t1 (0.35 against none)
    assert found["mid"].struck_piece("n") == "mid__t0" and found["mid"].struck_piece("p") == "mid__t1"
    assert found["stack"].struck_piece("p") == "stack" and found["stack"].p_piece == ""
    assert found["X"].pieces == ("X__t0", "X__t1")


def test_strike_piece_does_not_depend_on_device_order(tmp_path):
    text = (CASES / "upset_rc_cell.spice").read_text()
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    body = others[:-1] + devices[::-1] + others[-1:]
    path = tmp_path / "reversed.spice"
    path.write_text("\n".join(body) + "\n")
    cell = netlist.read(path, "upset_rc_cell")
    found = {node.name: (node.piece, node.n_piece, node.p_piece) for node in netlist.nodes(cell, ["A"])}
    assert found == {"X": ("X__t1", "X__t0", "X__t1"), "mid": ("mid__t1", "mid__t0", "mid__t1"),
                     "stack": ("stack", "stack", "")}


def test_passgate_input_fails():
    cell = netlist.read(CASES / "cells_passgate.cdl", "cells_passgate")
    with pytest.raises(UpsetError, match="input port B touches the source of MN1"):
        netlist.check_inputs(cell, ["A", "B"])


def test_passgate_bench_exits_nonzero(capsys):
    code = cli.main(["cells_passgate", "--netlist", str(CASES / "cells_passgate.cdl"),
                     "--corner", "typ_1p20V_25C", "--no-anchor"])
    assert code != 0
    assert "input port B touches the source of MN1" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    code = cli.main(["ig_xor2_1", "--netlist", str(tmp_path / "none.spice"), "--corner", "typ_1p20V_25C",
                     "--workdir", str(tmp_path), "--out-dir", str(tmp_path)])
    assert code != 0
    assert "no netlist" in capsys.readouterr().err


def test_nokit_fails(capsys):
    code = cli.main(["ig_xor2_1", "--netlist", str(CASES / "upset_rc_cell.spice"),
                     "--corner", "typ_1p20V_25C", "--kit", "nokit"])
    assert code != 0
    assert "nokit" in capsys.readouterr().err


def test_garbled_netlists_fail(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cut X A VDD VSS\nX0 X A VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(UpsetError, match="terminals"):
        netlist.read(path, "cut")
    path.write_text(".subckt cut X A VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(UpsetError, match="no .ends"):
        netlist.read(path, "cut")
    path.write_text(".subckt cut X A VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=one l=0.13u\n.ends\n")
    with pytest.raises(UpsetError, match="bad number"):
        netlist.read(path, "cut")
    with pytest.raises(UpsetError, match="no subcircuit"):
        netlist.read(CASES / "upset_rc_cell.spice", "other")


def test_struck_copy_adds_ports():
    cell = netlist.read(CASES / "upset_rc_cell.spice", "upset_rc_cell")
    text = netlist.struck_subckt(CASES / "upset_rc_cell.spice", cell, ("X__t1", "mid__t1"), "s")
    assert text.splitlines()[0] == ".subckt s X A VDD VSS X__t1 mid__t1"
    assert text.count("sg13_lv_") == 6


# Polarity (design review, finding 8)

@pytest.mark.parametrize("kinds, level, expected", [
    ("n", 1.2, DOWN), ("n", 0.0, 0), ("p", 0.0, UP), ("p", 1.2, 0),
    ("np", 1.2, DOWN), ("np", 0.0, UP), ("n", 0.61, DOWN), ("n", 0.59, 0),
])
def test_direction_follows_diffusions(kinds, level, expected):
    assert bench.direction(kinds, level, VDD) == expected


# Decks

def _bench(outputs=("Y",), inputs=("A",), extra=()):
    return deck.Bench("c", "c__struck", (*outputs, *inputs, "VDD", "VSS"), inputs, outputs, extra, VDD, "h", "n")


def test_step_window_and_pulse():
    assert STEP_MAX_S <= 5e-12
    plan = [deck.Strike(0, (0,), DOWN, (True,), "Y", 1.2)]
    text = deck.search_deck(_bench(), netlist.Node("Y", "Y", "np", 1.0), plan)
    assert STOP_S == pytest.approx(STRIKE_AT_S + WINDOW_S)
    assert PULSE_END_S == pytest.approx(STRIKE_AT_S + 5 * FALL_S)
    # The tran allows the tail's step; each run checks that the runner held it through the pulse
    assert f"tran 1e-12 {STOP_S:g} 0 {TAIL_STEP_S:g}" in text
    assert "let longest = vecmax(steps * (tbefore lt 2.7e-10))" in text and "if longest > 2.000002e-12" in text
    assert re.search(r"Bstrike0 Y ns I = v\(pick0\)\*v\(dn\)\*v\(qn\)\*1e-15/4\.5e-11\*"
                     r"\(exp\(-max\(time-2e-11,0\)/5e-11\)-exp\(-max\(time-2e-11,0\)/5e-12\)\)", text)
    assert f"let res = qmax / {2 ** HALVINGS}" in text and "while hi - lo > res" in text
    assert "let o0 = vecmin(v(Y))" in text and "let nx = vecmin(v(Y))" in text


def test_stop_is_written_from_the_level_not_the_strike():
    """Design review finding 18: a strike toward ground on a low node cannot set the stop."""
    node = netlist.Node("n1", "n1", "np", 1.0)
    b = _bench(extra=("n1",))
    high = deck.search_deck(b, node, [deck.Strike(0, (0,), DOWN, (True,), "n1", 1.2)])
    assert "stop when v(Y) < 0.6 when v(s0) < 0.6" in high
    wrong = deck.search_deck(b, node, [deck.Strike(0, (0,), DOWN, (False,), "n1", 0.05)])
    assert "stop when v(Y) > 0.6 when v(s0) > 0.65" in wrong
    assert "when v(s0) <" not in wrong
    # The moved extreme is also taken toward the other rail: the maximum of a low node
    assert "let nx = vecmax(v(s0))" in wrong


def test_every_run_deletes_the_stops_before_setting_its_own():
    """Design review finding 19: ngspice keeps every stop until it is deleted."""
    plan = [deck.Strike(0, (0,), DOWN, (True,), "Y", 1.2), deck.Strike(1, (1,), UP, (False,), "Y", 0.0)]
    lines = deck.search_deck(_bench(), netlist.Node("Y", "Y", "np", 1.0), plan).splitlines()
    trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert trans
    for number in trans:
        before = lines[:number]
        last_tran = max([index for index, line in enumerate(before) if line.startswith("tran ")], default=-1)
        since = before[last_tran + 1:]
        stops = [index for index, line in enumerate(since) if line.startswith("stop when")]
        assert stops and "delete all" in since[:stops[0]]


def test_two_pieces_are_picked_by_the_strike():
    node = netlist.Node("X", "X__t1", "np", 1.0, "X__t0", "X__t1")
    b = deck.Bench("c", "c__struck", ("X", "A", "VDD", "VSS"), ("A",), ("X",), ("X__t0", "X__t1"), VDD, "h", "n")
    plan = [deck.Strike(0, (0,), DOWN, (True,), "X__t0", 1.2), deck.Strike(1, (1,), UP, (False,), "X__t1", 0.0)]
    text = deck.search_deck(b, node, plan)
    assert "Bstrike0 s0 ns" in text and "Bstrike1 s1 ns" in text
    first, second = text.split("alter vin_a dc = 1.2")
    assert "alter vpick0 dc = 1" in first and "alter vpick1 dc = 0" in first
    assert "alter vpick0 dc = 0" in second and "alter vpick1 dc = 1" in second


def test_either_output_upsets():
    print("search deck and run lines of a cell with outputs S and CO")
    plan = [deck.Strike(1, (0, 0, 1), UP, (True, False), "CO", 0.0)]
    b = _bench(("S", "CO"), ("A", "B", "CI"))
    text = deck.search_deck(b, netlist.Node("CO", "CO", "np", 1.0), plan)
    assert "Cload_S S 0 4e-15" in text and "Cload_CO CO 0 4e-15" in text
    assert "let o0 = vecmin(v(S))" in text and "let o1 = vecmax(v(CO))" in text
    assert "if o0 < vhalf" in text and "if o1 > vhalf" in text
    assert "stop when v(S) < 0.6 when v(CO) > 0.6" in text and "stop when v(CO) > 0.6 when v(CO) > 0.6" in text
    assert re.search(r'echo "RUN .* \$&o0 \$&o1 \$&e0 \$&e1"', text)
    line = f"RUN 1 0 500 1 1 1e-10 0 1.1 1.1 0 5e-11 1e-10 1.19 0.9 0.01 0.02\nSEARCH done\n"
    run = search.parse_runs(line, "stand-in", 2)[0]
    assert run.outs == (1.19, 0.9) and run.ends == (0.01, 0.02) and run.ended == DECIDED
    with pytest.raises(UpsetError, match="garbled"):
        search.parse_runs(line, "stand-in", 1)


# The step rule

@pytest.mark.parametrize("time, expected", [(0.0, STEP_MAX_S), (STRIKE_AT_S, STEP_MAX_S),
                                            (PULSE_END_S - 1e-15, STEP_MAX_S), (PULSE_END_S, TAIL_STEP_S),
                                            (PULSE_END_S + 1e-15, TAIL_STEP_S), (STOP_S, TAIL_STEP_S)])
def test_step_grows_only_after_the_pulse(time, expected):
    assert runner.step_limit(time) == expected


@pytest.mark.parametrize("time", [None, "3e-10", True, float("nan"), float("inf"), -1e-15])
def test_step_rule_refuses_a_missing_or_garbled_time(time):
    with pytest.raises(UpsetError, match="no step rule"):
        runner.step_limit(time)


def test_runner_holds_the_step_and_lands_on_the_stop():
    assert runner.next_step(PULSE_END_S - 1e-15, 5e-11) == STEP_MAX_S
    assert runner.next_step(PULSE_END_S, 5e-11) == TAIL_STEP_S
    assert runner.next_step(PULSE_END_S, 1e-12) == 1e-12
    # A step across the window's end ends on it, never past it
    for time in (STOP_S - 7e-12, STOP_S - 1.3e-12, STOP_S - 1e-15):
        end = time + runner.next_step(time, TAIL_STEP_S)
        assert end <= STOP_S and end == pytest.approx(STOP_S, rel=1e-15)


# The search, against a stand-in for ngspice that follows the search deck

def fake_log(plan, qtrue, move=0.9, charge=1.0, failing_checks=0, vdd=VDD, stop=True, end_off=0.0,
             end_node=0.1, decision=100e-12):
    """RUN lines as the search deck prints them, for a node whose vectors upset from qtrue[vec].
    A hit stops once decided where STOP holds; a miss runs to the window's end."""
    lines, qleast = ["Circuit: * stand-in"], None
    for vec, _, direction, _, level in plan:
        top = qleast if qleast is not None else QMAX_FC
        high = level > vdd / 2

        def run(q, stage, force_miss=False):
            hit = qtrue[vec] is not None and q >= qtrue[vec] and not force_miss
            ended = DECIDED if hit and stop else deck.WINDOW
            tend = STRIKE_AT_S + decision if ended == DECIDED else STOP_S
            n0 = level
            nx = n0 - move if high else n0 + move
            nend = n0 - end_node if high else n0 + end_node
            qi = q * 1e-15 * charge * direction if ended == deck.WINDOW else 0.0
            tcross = STRIKE_AT_S + decision if hit else 1.0
            # A miss's outputs settle at twice a hit's decision
            tband = STRIKE_AT_S + 2 * decision
            lines.append(f"RUN {vec} {stage} {q:.6g} {int(hit)} {ended} {tend:.6g} {n0:g} {nx:.6g} {nend:.6g} "
                         f"{qi:.6g} {tcross:.6g} {tband:.6g} 0.1 {end_off:g}")
            return hit

        if not run(top, SCREEN):
            continue
        low, high_q = 0.0, top
        while high_q - low > RES:
            q = (low + high_q) / 2
            if run(q, HALVE):
                high_q = q
            else:
                low = q
        qleast = high_q
        misses = failing_checks
        for factor in CHECK_FACTORS:
            if factor * high_q < QMAX_FC:
                run(factor * high_q, CHECK, force_miss=misses > 0)
                misses -= 1
        if top < QMAX_FC:
            run(QMAX_FC, CHECK)
    lines.append("SEARCH done")
    return "\n".join(lines) + "\n"


def judge(plan, qtrue, **options):
    text = fake_log(plan, qtrue, **options)
    runs = search.parse_runs(text, "stand-in", 1)
    return search.judge("n1", "np", plan, runs, "stand-in", options.get("vdd", VDD))


PLAN2 = [(0, "A0", DOWN, "n1", 1.2), (1, "A1", DOWN, "n1", 1.2)]


def test_search_finds_charge_within_resolution():
    found = judge(PLAN2[:1], {0: 12.3})
    assert found[0].result == "searched"
    assert 12.3 <= found[0].qcrit <= 12.3 + RES * 1.001
    assert found[0].runs == 1 + HALVINGS + len(CHECK_FACTORS)


def test_later_vector_halves_only_to_the_resolution():
    """A later vector's bracket is its node's least charge so far, halved down to the first
    search's resolution: 9 halvings from 23 fC, not 13."""
    found = judge(PLAN2, {0: 23.0, 1: 20.0})
    assert found[1].result == "searched"
    assert 20.0 <= found[1].qcrit <= 20.0 + RES * 1.001
    halvings = found[1].runs - 1 - len(CHECK_FACTORS) - 1
    assert halvings == math.ceil(math.log2(found[0].qcrit / RES)) == 9


def test_halving_past_the_resolution_fails():
    runs = search.parse_runs(fake_log(PLAN2, {0: 23.0, 1: 20.0}), "stand-in", 1)
    # Cut the last halving of the later vector: its bracket is then twice the resolution
    index = max(number for number, run in enumerate(runs) if run.vec == 1 and run.stage == HALVE)
    cut = runs[:index] + runs[index + 1:]
    with pytest.raises(UpsetError, match="halvings|bisection|checks"):
        search.judge("n1", "np", PLAN2, cut, "stand-in", VDD)
    # One halving too many: a run at the midpoint of a bracket already within the resolution
    extra = search.Run(1, HALVE, runs[index].q, False, deck.WINDOW, STOP_S, VDD, 1.0, 1.1, 0.0, 1.0, 0.0,
                       (0.1,), (0.0,))
    with pytest.raises(UpsetError, match="within the resolution|bisection"):
        search.judge("n1", "np", PLAN2, runs[:index + 1] + [extra] + runs[index + 1:], "stand-in", VDD)


@pytest.mark.parametrize("first, second", [(12.0, 10.0), (10.0, 12.0)])
def test_least_vector_in_both_orders(first, second):
    found = judge(PLAN2, {0: first, 1: second})
    summary = search.Summary("c", "typ", VDD, found)
    assert summary.worst().qcrit == pytest.approx(10.0, abs=RES)
    assert summary.worst().vector == ("A1" if second < first else "A0")
    # The larger vector is bisected only when it comes first
    results = [item.result for item in found]
    assert results == (["searched", "searched"] if first > second else ["searched", "screened"])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_node_in_both_orders(order):
    charges = {"a": 9.0, "b": 11.0}
    searches = []
    for node in order:
        item = judge(PLAN2[:1], {0: charges[node]})[0]
        item.node = node
        searches.append(item)
    summary = search.Summary("c", "typ", VDD, searches)
    assert summary.worst().node == "a"
    assert summary.node_worst()["b"].qcrit == pytest.approx(11.0, abs=RES)


def test_move_just_under_half_vdd_is_unmoved():
    """A run that reached the window's end is judged by its move toward the other rail."""
    assert search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, move=0.599, stop=False)).unmoved == 1
    assert search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, move=0.601, stop=False)).unmoved == 0


def test_run_stopped_on_the_move_counts_as_moved():
    """Design review finding 18: the stop fired at the threshold from a level printed by another
    deck, so the move read here lies just under it; the stop decides."""
    found = judge(PLAN2[:1], {0: 5.0}, move=0.599983)
    assert found[0].stopped
    assert search.Summary("c", "typ", VDD, found).unmoved == 0


@pytest.mark.parametrize("level, move, expected", [(0.0, -1.0, 1), (0.0, 0.599, 1), (0.0, 0.601, 0),
                                                    (1.2, -0.3, 1), (1.2, 0.601, 0)])
def test_move_counts_only_toward_the_other_rail(level, move, expected):
    """A low node driven to -1 V has not moved; a move just under VDD/2 toward the other rail is
    unmoved, just over it moved. Every charge is a miss, so each search is judged at 500 fC."""
    plan = [(0, "A0", DOWN, "n1", level)]
    found = judge(plan, {0: None}, move=move)
    assert found[0].result == "no upset"
    assert search.Summary("c", "typ", VDD, found).unmoved == expected


def test_toward_other_rail_by_hand():
    run = search.Run(0, SCREEN, 500.0, False, deck.WINDOW, STOP_S, 0.0, -1.0, -0.2, 0.0, 1.0, 0.0, (0.1,), (0.0,))
    assert search.toward_other_rail(run, high=False) == -1.0
    assert search.toward_other_rail(run, high=True) == 1.0


def test_no_upset_counts_its_move():
    found = judge(PLAN2[:1], {0: None}, move=0.1)
    summary = search.Summary("c", "typ", VDD, found)
    assert found[0].result == "no upset" and found[0].qcrit is None
    assert summary.unmoved == 1 and summary.worst() is None
    names = [name for name, _ in search.figures(summary, 10.0)]
    assert "qcrit_min_fc" not in names and "qcrit_vs_kit" not in names


def test_charge_error_just_over_limit():
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, charge=1.0101))
    assert summary.charge_error_pct == pytest.approx(1.01, abs=0.002)
    assert summary.charge_error_pct > 1.0
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, charge=0.5))
    assert summary.charge_error_pct == pytest.approx(50.0, abs=0.01)


def test_charge_in_the_wrong_sense_is_an_error():
    found = judge([(0, "A0", UP, "n1", 0.0)], {0: 5.0}, charge=-1.0)
    assert search.Summary("c", "typ", VDD, found).charge_error_pct == pytest.approx(200.0, abs=0.01)


def test_charge_checked_only_on_runs_to_the_window_end():
    """A stopped run's charge is not integrated; a search whose every run stopped has no charge
    figure, and a cell with none prints no charge_error_pct, so its row fails."""
    found = judge(PLAN2[:1], {0: RES / 4})
    assert found[0].runs > 1 and found[0].charge_error_pct is None
    summary = search.Summary("c", "typ", VDD, found)
    assert summary.charge_error_pct is None
    assert "charge_error_pct" not in dict(search.figures(summary))
    # The same search run to the window's end has its figure
    found = judge(PLAN2[:1], {0: RES / 4}, stop=False)
    assert found[0].charge_error_pct == pytest.approx(0.0, abs=0.01)


def test_larger_charge_without_upset_is_nonmonotonic():
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, failing_checks=1))
    assert summary.nonmonotonic == 1
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}))
    assert summary.nonmonotonic == 0


@pytest.mark.parametrize("end_off, end_node, expected", [(0.059, 0.1, 0), (0.061, 0.1, 1),
                                                         (0.0, 0.599, 0), (0.0, 0.601, 1)])
def test_unsettled_just_past_each_limit(end_off, end_node, expected):
    """An output 5% of VDD (0.06 V) from its operating point at the window's end, or the struck
    piece past VDD/2 toward the other rail, is unsettled; every miss counts."""
    found = judge(PLAN2[:1], {0: 5.0}, end_off=end_off, end_node=end_node)
    misses = sum(1 for run in search.parse_runs(fake_log(PLAN2[:1], {0: 5.0}), "stand-in", 1) if not run.hit)
    assert found[0].unsettled == expected * misses
    assert search.Summary("c", "typ", VDD, found).unsettled == expected * misses


def test_recorded_stack_node_miss_is_settled():
    """Design review finding 16: a miss on ig_xor2_1's stack node under A0B1 leaves the node
    short of its operating point at the window's end, which is not unsettled."""
    text = (CASES / "upset_stack_miss.log").read_text()
    runs = search.parse_runs(text, "recorded", 1)
    misses = [run for run in runs if not run.hit and run.full]
    assert misses
    for run in misses:
        assert run.n0 - run.nend > SETTLE_SHARE * VDD
        assert not run.unsettled(VDD, high=True)
    # The same run with its output still 5% of VDD away is unsettled
    run = misses[0]
    off = search.Run(*[getattr(run, name) for name in ("vec", "stage", "q", "hit", "ended", "tend", "n0", "nx",
                                                        "nend", "qi", "tcross", "tband", "outs")],
                     (SETTLE_SHARE * VDD * 1.02,))
    assert off.unsettled(VDD, high=True)


def test_decision_times_and_latest_in_both_orders():
    found = judge(PLAN2[:1], {0: 5.0}, decision=150e-12)
    assert found[0].decision == pytest.approx(300e-12, rel=1e-3)
    early = judge(PLAN2[:1], {0: 5.0}, decision=50e-12)[0]
    late = judge(PLAN2[:1], {0: 5.0}, decision=200e-12)[0]
    for order in ((early, late), (late, early)):
        summary = search.Summary("c", "typ", VDD, list(order))
        figures = dict(search.figures(summary))
        assert figures["decision_max_ps"] == pytest.approx(400.0, abs=0.5)
        assert figures["window_margin"] == pytest.approx(WINDOW_S / 400e-12, rel=1e-3)


def test_figures_and_ratio():
    summary = search.Summary("c", "typ", VDD, judge(PLAN2, {0: 20.0, 1: 30.0}))
    found = dict(search.figures(summary, 10.0))
    assert found["qcrit_vs_kit"] == pytest.approx(2.0, abs=RES)
    assert found["unmoved"] == 0 and found["searches"] == 1 and found["unsettled"] == 0


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("SEARCH done", ""), "ends early"),
    (lambda text: text.replace(" 0.1 0\n", " abc 0\n", 1), "garbled"),
    (lambda text: text.replace(" 0.1 0\n", " 0\n", 1), "garbled"),
    (lambda text: text + "Error: measure  qi  INTEG : out of interval\n", "ngspice failed"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small\n", "ngspice failed"),
    (lambda text: re.sub(r"^(RUN \S+ \S+ \S+ 1) 1 \S+", r"\1 1 1e-11", text, count=1, flags=re.M), "before the strike"),
    (lambda text: re.sub(r"^(RUN \S+ \S+ \S+) 1 1", r"\1 0 1", text, count=1, flags=re.M), "stopped without"),
    (lambda text: re.sub(r"^(RUN \S+ \S+ \S+ 0 0) \S+", r"\1 5e-10", text, count=1, flags=re.M), "window's end"),
])
def test_garbled_or_failed_log_fails(damage, message):
    text = damage(fake_log(PLAN2[:1], {0: 5.0}))
    with pytest.raises(UpsetError, match=message):
        runs = search.parse_runs(text, "stand-in", 1)
        search.judge("n1", "np", PLAN2[:1], runs, "stand-in", VDD)


def test_truncated_search_fails():
    lines = fake_log(PLAN2[:1], {0: 5.0}).splitlines()
    cut = [line for number, line in enumerate(lines) if number != 4]
    runs = search.parse_runs("\n".join(cut), "stand-in", 1)
    with pytest.raises(UpsetError, match="bisection|halvings|checks"):
        search.judge("n1", "np", PLAN2[:1], runs, "stand-in", VDD)


def test_screen_at_wrong_charge_fails():
    text = fake_log(PLAN2, {0: 12.0, 1: 10.0})
    runs = search.parse_runs(text, "stand-in", 1)
    second = next(index for index, run in enumerate(runs) if run.vec == 1)
    runs[second] = search.Run(1, SCREEN, 499.0, True, DECIDED, 1e-10, VDD, 0.0, 0.0, 0.0, 5e-11, 5e-11,
                              (0.1,), (0.0,))
    with pytest.raises(UpsetError, match="screened at"):
        search.judge("n1", "np", PLAN2, runs, "stand-in", VDD)


# CSV and report

def test_csv_round_trip_and_garbled(tmp_path):
    summary = search.Summary("c", "typ", VDD, judge(PLAN2, {0: 20.0, 1: 30.0}))
    path = tmp_path / "c.csv"
    search.write_csv(summary, path)
    back = search.read_csv(path, "c", "typ", VDD)
    # A kept anchor must give the ratio that a fresh one gives
    assert back.worst().qcrit == pytest.approx(summary.worst().qcrit, rel=1e-5)
    assert back.searches[0].stopped and back.searches[0].decision == pytest.approx(summary.searches[0].decision)
    text = path.read_text().replace("searched", "searchd", 1)
    path.write_text(text)
    with pytest.raises(UpsetError, match="garbled"):
        search.read_csv(path, "c", "typ", VDD)
    path.write_text("node,qcrit\n")
    with pytest.raises(UpsetError, match="columns"):
        search.read_csv(path, "c", "typ", VDD)


def test_csv_writes_no_charge_figure_where_none_was_measured(tmp_path):
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: RES / 4}))
    path = tmp_path / "c.csv"
    search.write_csv(summary, path)
    row = path.read_text().splitlines()[1].split(",")
    assert row[search.CSV_FIELDS.index("charge_error_pct")] == ""
    assert search.read_csv(path, "c", "typ", VDD).searches[0].charge_error_pct is None


def _write_run(out_dir, cell, corner, qtrue, decision=100e-12):
    found = judge(PLAN2[:1], {0: qtrue}, decision=decision)
    summary = search.Summary(cell, corner, VDD, found, seconds=1.0, workers=1, core_seconds=2.0)
    runs = search.parse_runs(fake_log(PLAN2[:1], {0: qtrue}, decision=decision), "stand-in", 1)
    summary.run_rows = search.run_rows("n1", "A0", runs, VDD, True)
    search.write_csv(summary, out_dir / f"{cell}_{corner}.csv")
    search.write_runs(summary, out_dir / f"{cell}_{corner}_runs.csv")
    bench.write_record(summary, out_dir / f"{cell}_{corner}.json")


def test_report_ratio_decisions_and_missing_run(tmp_path):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        _write_run(tmp_path, "ig_xor2_1", corner, 20.0, decision=100e-12 if corner.startswith("typ") else 150e-12)
        _write_run(tmp_path, ANCHOR, corner, 10.0)
    text = report.render(["ig_xor2_1"], tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("| ig_xor2_1 | typ_1p20V_25C"))
    assert "| 2.000 |" in row and "| 1.5 |" in row
    # Misses settle at twice the hits' decision: the latest is the slow corner's 300 ps
    assert f"is 300 ps, and the window of {WINDOW_S * 1e12:g} ps is {WINDOW_S / 300e-12:.2f} times it" in text
    (tmp_path / f"{ANCHOR}_slow_1p08V_125C_runs.csv").unlink()
    with pytest.raises(UpsetError, match="no runs file"):
        report.render(["ig_xor2_1"], tmp_path)
    (tmp_path / f"{ANCHOR}_slow_1p08V_125C.csv").unlink()
    with pytest.raises(UpsetError, match="no bench output"):
        report.render(["ig_xor2_1"], tmp_path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_distribution_latest_in_both_orders(order):
    runs = [[(True, "decided", 40e-12, False), (True, "window", 90e-12, False)],
            [(False, "window", 250e-12, False), (False, "window", 120e-12, True)]]
    found = [run for index in order for run in runs[index]]
    hits, misses, stopped, unsettled = report.distribution(found)
    assert hits[0] == 2 and hits[3] == pytest.approx(90.0)
    assert misses[0] == 2 and misses[3] == pytest.approx(250.0) and misses[1] == pytest.approx(120.0)
    assert stopped == 1 and unsettled == 1


def test_runs_file_garbled_fails(tmp_path):
    path = tmp_path / "r.csv"
    path.write_text(",".join(search.RUN_CSV_FIELDS) + "\nn1,A0,screen,500,1,stopped,100,0\n")
    with pytest.raises(UpsetError, match="garbled"):
        search.read_runs(path)
    path.write_text(",".join(search.RUN_CSV_FIELDS) + "\n")
    with pytest.raises(UpsetError, match="no runs"):
        search.read_runs(path)


# Kit anchor

def test_anchor_missing_fails_loudly(tmp_path):
    with pytest.raises(UpsetError, match="no kit anchor netlist"):
        bench.anchor(tmp_path / "none.spice", CASES / "upset_rc_cell.spice", tmp_path, "typ", VDD, tmp_path)


def test_anchor_kept_while_digest_holds(tmp_path):
    netlist_path = tmp_path / "anchor.spice"
    header = tmp_path / "header.spice"
    netlist_path.write_text("* anchor\n")
    header.write_text("* header\n")
    summary = search.Summary(ANCHOR, "typ", VDD, judge(PLAN2[:1], {0: 10.0}))
    search.write_csv(summary, tmp_path / f"{ANCHOR}_typ.csv")
    (tmp_path / f"{ANCHOR}_typ.digest").write_text(bench.digest(netlist_path, header) + "\n")
    kept = bench.anchor(netlist_path, header, tmp_path / "runs", "typ", VDD, tmp_path, log=lambda _: None)
    assert kept.worst().qcrit == pytest.approx(10.0, abs=RES)
    # A changed netlist is measured again, which fails here on the stand-in netlist
    netlist_path.write_text("* anchor, changed\n")
    with pytest.raises(UpsetError):
        bench.anchor(netlist_path, header, tmp_path / "runs", "typ", VDD, tmp_path, log=lambda _: None)


def test_kit_cell_written_and_refused(tmp_path):
    box = kit_cell.write("sg13g2_inv_1", tmp_path / "inv.gds")
    assert (tmp_path / "inv.gds").is_file() and box.width() > 0
    with pytest.raises(UpsetError, match="no cell"):
        kit_cell.write("sg13g2_none_1", tmp_path / "none.gds")
    with pytest.raises(kit.KitError, match="nokit"):
        kit_cell.write("sg13g2_inv_1", tmp_path / "inv.gds", "nokit")


def test_pins_of_kit_and_ig_cells():
    assert bench.pins("sg13g2_xor2_1") == (("A", "B"), ("X",))
    assert bench.pins("ig_maj3_1") == (("A", "B", "C"), ("X",))
    assert bench.pins("ig_fa_1") == (("A", "B", "CI"), ("S", "CO"))
    with pytest.raises(UpsetError, match="neither"):
        bench.pins("upset_rc_cell")


# ngspice runs

def kit_spice():
    return kit.kit_paths().stdcell_spice


def kit_bench(tmp_path, name, corner_name):
    """A kit cell's schematic set up as the bench sets up a cell: its nodes, deck settings and
    operating points."""
    corner = find_corner(corner_name)
    header = tmp_path / "corner.spice"
    header.write_text(bench.corner_header(corner))
    parsed = netlist.read(kit_spice(), name)
    inputs, outputs = bench.pins(name)
    nodes = {node.name: node for node in netlist.nodes(parsed, inputs)}
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(kit.kit_paths().spiceinit, folder / ".spiceinit")
    extra = tuple(sorted({piece for node in nodes.values() for piece in node.pieces} - set(parsed.ports)))
    (folder / "cell.spice").write_text(netlist.struck_subckt(kit_spice(), parsed, extra, "s"))
    b = deck.Bench(name, "s", tuple(parsed.ports), inputs, outputs, extra, corner.vdd, str(header),
                   str(folder / "cell.spice"))
    points = bench.operating_points(b, list(nodes.values()), folder, kit.KIT)
    return b, nodes, points, folder


def run_deck(b, node, plan, folder, name, edit=None):
    text = deck.search_deck(b, node, plan)
    if edit:
        text = edit(text)
    path = folder / f"{name}.cir"
    path.write_text(text)
    return bench.run_search(path, path.with_suffix(".log"), kit.KIT)


def inverter_plan(b, nodes, points):
    """sg13g2_inv_1's output struck in both vectors."""
    node = nodes["Y"]
    plan = []
    for index, values, label in ((0, (0,), "A0"), (1, (1,), "A1")):
        level = points[index][0][node.piece]
        way = bench.direction(node.kinds, level, b.vdd)
        piece = node.struck_piece(bench.strike_kind(way))
        plan.append(deck.Strike(index, values, way, bench.output_highs(b, points[index][1], label), piece, level))
    return node, plan


def test_kit_xor2_strikes_only_physical_directions(tmp_path):
    """Design review finding 8: net5 has PMOS drains only, net3 NMOS drains only."""
    b, nodes, points, _ = kit_bench(tmp_path, ANCHOR, "slow_1p08V_125C")
    assert nodes["net5"].kinds == "p" and nodes["net3"].kinds == "n"
    ways = {name: [bench.direction(node.kinds, points[index][0][node.piece], b.vdd)
                   for index in range(4)] for name, node in nodes.items()}
    assert DOWN not in ways["net5"] and UP in ways["net5"]
    assert UP not in ways["net3"] and DOWN in ways["net3"]


def test_wrong_polarity_strike_gives_an_unmoved_figure(tmp_path):
    """Design review finding 17: the PMOS-only net5, low under A1B1, struck toward ground has no
    NMOS piece, so it is struck on its largest piece; the search gives a move figure, which is
    no move toward the other rail."""
    b, nodes, points, folder = kit_bench(tmp_path, ANCHOR, "typ_1p20V_25C")
    node = nodes["net5"]
    index = 3
    level = points[index][0][node.piece]
    assert level < b.vdd / 2
    piece = node.struck_piece(bench.strike_kind(DOWN))
    assert piece == node.piece
    highs = bench.output_highs(b, points[index][1], "A1B1")
    plan = [deck.Strike(index, (1, 1), DOWN, highs, piece, level)]
    runs = search.parse_runs(run_deck(b, node, plan, folder, "wrong"), "wrong", 1)
    found = search.judge("net5", "p", [(index, "A1B1", DOWN, piece, level)], runs, "wrong", b.vdd)
    assert found[0].moved is not None and found[0].moved < 0.1
    assert search.Summary(ANCHOR, "typ", b.vdd, found).unmoved == 1


def test_runs_of_opposite_output_levels_get_past_the_strike(tmp_path):
    """Design review finding 19: sg13g2_inv_1's Y is high under A0 and low under A1. Every run
    of the deck gets past the strike; the same deck without deleting the stops ends A1's first
    run at its first time point on A0's stop (Y < 0.6 holds from the start), and the reading
    refuses the log."""
    b, nodes, points, folder = kit_bench(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C")
    node, plan = inverter_plan(b, nodes, points)
    assert [strike.highs for strike in plan] == [(True,), (False,)]
    runs = search.parse_runs(run_deck(b, node, plan, folder, "kept"), "kept", 1)
    assert {run.vec for run in runs} == {0, 1} and all(run.tend > STRIKE_AT_S for run in runs)
    assert any(run.ended == DECIDED for run in runs) and any(run.full for run in runs)
    text = run_deck(b, node, plan, folder, "undeleted", edit=lambda deck_text: deck_text.replace("delete all\n", ""))
    with pytest.raises(UpsetError, match="ngspice failed|before the strike"):
        search.parse_runs(text, "undeleted", 1)


def test_search_deck_under_plain_ngspice_is_refused(tmp_path):
    """Plain ngspice holds no step to the pulse's 2 ps, so each run prints an error line and the
    log is refused; the same deck through the runner passes."""
    b, nodes, points, folder = kit_bench(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C")
    node, plan = inverter_plan(b, nodes, points)
    path = folder / "plain.cir"
    path.write_text(deck.search_deck(b, node, plan))
    print("sg13g2_inv_1's search deck under plain ngspice, then through the runner")
    text = bench.run_ngspice(path, folder / "plain.log", kit.KIT)
    with pytest.raises(UpsetError, match="a step of .* before 2.7e-10 s"):
        search.parse_runs(text, "plain", 1)
    runs = search.parse_runs(bench.run_search(path, folder / "runner.log", kit.KIT), "runner", 1)
    assert {run.vec for run in runs} == {0, 1}


def read_case_csv(path, tmp_path):
    """A committed CSV case whose first lines are # comments."""
    body = "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("#"))
    old = tmp_path / "before.csv"
    old.write_text(body)
    with open(old, newline="") as handle:
        return list(csv.DictReader(handle))


def anchor_against_case(tmp_path, capsys, corner, vdd, case):
    """The bench on the kit's sg13g2_xor2_1 schematic at CORNER, and a committed CSV case of its
    searches; both list the same node, vector and result in the same order."""
    code = cli.main([ANCHOR, "--netlist", str(kit_spice()), "--corner", corner,
                     "--workdir", str(tmp_path / "bench"), "--out-dir", str(tmp_path), "--no-anchor",
                     "--jobs", "2"])
    printed = capsys.readouterr().out
    assert code == 0, printed
    before = read_case_csv(CASES / case, tmp_path)
    after = search.read_csv(tmp_path / f"{ANCHOR}_{corner}.csv", ANCHOR, corner.split("_")[0], vdd).searches
    assert [(row["node"], row["vector"], row["result"]) for row in before] == \
        [(item.node, item.vector, item.result) for item in after]
    return printed, before, after


def test_same_answers_as_the_bench_before_the_stop(tmp_path, capsys):
    """The searches of the kit's sg13g2_xor2_1 schematic at typ against those that the bench made
    before runs stopped once decided (a committed case): the same result, vector and count of
    unmoved and nonmonotonic searches; the same critical charge on each node's first searched
    vector, and within the resolution on a later one, which is halved only down to it."""
    printed, before, after = anchor_against_case(tmp_path, capsys, "typ_1p20V_25C", VDD,
                                                 "upset_before_sg13g2_xor2_1_typ.csv")
    first = set()
    for row, item in zip(before, after):
        assert bool(int(row["nonmonotonic"])) == item.nonmonotonic
        if row["result"] != "searched":
            continue
        if row["node"] not in first:
            first.add(row["node"])
            assert float(row["qcrit_fc"]) == pytest.approx(item.qcrit, rel=1e-5)
        else:
            assert abs(float(row["qcrit_fc"]) - item.qcrit) <= RES
    unmoved_before = sum(1 for row in before if row["result"] in ("searched", "no upset")
                         and float(row["moved_v"]) < VDD / 2)
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e]+)$", printed, re.MULTILINE))
    assert int(figures["unmoved"]) == unmoved_before and int(figures["unsettled"]) == 0


def test_same_answers_as_the_bench_with_a_fixed_step(tmp_path, capsys):
    """The searches of the kit's sg13g2_xor2_1 schematic at slow_1p08V_125C against those that the
    bench made while every run kept a 2 ps step to the window's end (a committed case): the same
    result and counts on every node and vector, and every critical charge within the resolution."""
    printed, before, after = anchor_against_case(tmp_path, capsys, "slow_1p08V_125C", 1.08,
                                                 "upset_fixed_step_sg13g2_xor2_1_slow.csv")
    searched = 0
    for row, item in zip(before, after):
        assert (bool(int(row["stopped"])), bool(int(row["nonmonotonic"])), int(row["unsettled"])) == \
            (item.stopped, item.nonmonotonic, item.unsettled)
        if row["result"] == "searched":
            searched += 1
            assert abs(float(row["qcrit_fc"]) - item.qcrit) <= RES, (row["node"], row["vector"])
    print(f"{searched} critical charges of {ANCHOR} at slow_1p08V_125C within {RES:.3f} fC of the fixed-step case")
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e]+)$", printed, re.MULTILINE))
    assert figures["unmoved"] == "0" and figures["nonmonotonic"] == "0" and figures["unsettled"] == "0"


def hand_estimate(capacitance, current, vhalf, linear):
    """Least charge that takes the node through VDD/2 when the restoring current is constant
    (an upper bound) or grows in proportion to the node's move (a lower bound)."""
    rise, fall, step = 5e-12, 50e-12, 0.05e-12

    def crosses(charge):
        moved = 0.0
        for index in range(8000):
            time = index * step
            strike = charge * (math.exp(-time / fall) - math.exp(-time / rise)) / (fall - rise)
            restore = current * moved / vhalf if linear else (current if moved > 0 else 0.0)
            moved = max(0.0, moved + (strike - restore) * step / capacitance)
            if moved >= vhalf:
                return True
        return False

    low, high = 0.0, 200e-15
    for _ in range(24):
        middle = (low + high) / 2
        low, high = (low, middle) if crosses(middle) else (middle, high)
    return high * 1e15


def test_inverter_hand_case(tmp_path, capsys):
    """sg13g2_inv_1's output: the bench against a charge sweep written apart and a hand estimate."""
    code = cli.main(["sg13g2_inv_1", "--netlist", str(kit_spice()), "--corner", "typ_1p20V_25C",
                     "--workdir", str(tmp_path / "bench"), "--out-dir", str(tmp_path), "--no-anchor"])
    printed = capsys.readouterr().out
    assert code == 0, printed
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e]+)$", printed, re.MULTILINE))
    rows = search.read_csv(tmp_path / "sg13g2_inv_1_typ_1p20V_25C.csv", "sg13g2_inv_1", "typ", VDD).searches
    down = next(item for item in rows if item.vector == "A0")
    up = next(item for item in rows if item.vector == "A1")
    assert down.polarity == "down" and up.polarity == "up"

    # The sweep, run apart in its own folder with the kit's .spiceinit
    folder = tmp_path / "sweep"
    folder.mkdir()
    shutil.copy(CASES / "upset_inv_sweep.sp", folder)
    shutil.copy(kit.kit_paths().spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    result = subprocess.run(["ngspice", "-b", "upset_inv_sweep.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0 and "SWEEP done" in result.stdout, result.stdout[-2000:]
    sweep = {way: float(value) for way, value in re.findall(r"^SWEEP (down|up) ([0-9.]+)", result.stdout, re.M)}
    cnode = {way: float(value) for way, value in re.findall(r"^CNODE (high|low) ([-0-9.E]+)", result.stdout, re.M)}
    irest = {way: float(value) for way, value in re.findall(r"^IREST (high|low) ([-0-9.E]+)", result.stdout, re.M)}
    assert set(sweep) == {"down", "up"} and set(cnode) == set(irest) == {"high", "low"}

    # The bench's bisection lies in the sweep's last 0.5 fC step
    assert sweep["down"] - 0.5 - 0.1 <= down.qcrit <= sweep["down"] + 0.1
    # The up strike needs more than the down one, so the screen at the down charge did not upset
    assert up.result == "screened" and sweep["up"] > down.qcrit + 1.0

    # Hand estimate: bounds from the node's capacitance and restoring current
    low_down = hand_estimate(cnode["high"], irest["high"], VDD / 2, linear=True)
    high_down = hand_estimate(cnode["high"], irest["high"], VDD / 2, linear=False)
    low_up = hand_estimate(cnode["low"], irest["low"], VDD / 2, linear=True)
    assert high_down < 2 * low_down
    assert low_down <= down.qcrit <= high_down
    # A swapped polarity would have given the up strike's charge, which lies past the down bound
    assert down.qcrit < low_up
    # The charge check on the hand case fixes the step
    assert float(figures["charge_error_pct"]) < 1.0

