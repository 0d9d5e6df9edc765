"""Upset bench: netlist reading, the search and its checks, the kit anchor, and the hand case"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ignis_carry import kit
from ignis_carry.characterise.decks import find_corner
from ignis_carry.upset import (ANCHOR, CHECK_FACTORS, HALVINGS, QMAX_FC, STEP_MAX_S, UpsetError)
from ignis_carry.upset import __main__ as cli
from ignis_carry.upset import bench, deck, kit_cell, netlist, report, search
from ignis_carry.upset.deck import CHECK, DOWN, HALVE, SCREEN, UP

CASES = Path(__file__).parent / "cases"
VDD = 1.2
RES = QMAX_FC / 2 ** HALVINGS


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


def test_strike_piece_does_not_depend_on_device_order(tmp_path):
    text = (CASES / "upset_rc_cell.spice").read_text()
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    body = others[:-1] + devices[::-1] + others[-1:]
    path = tmp_path / "reversed.spice"
    path.write_text("\n".join(body) + "\n")
    cell = netlist.read(path, "upset_rc_cell")
    found = {node.name: node.piece for node in netlist.nodes(cell, ["A"])}
    assert found == {"X": "X__t1", "mid": "mid__t1", "stack": "stack"}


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

def test_step_and_pulse():
    assert STEP_MAX_S <= 5e-12
    plan = [(0, (0,), DOWN, (True,))]
    b = deck.Bench("c", "c__struck", ("Y", "A", "VDD", "VSS"), ("A",), ("Y",), (), VDD, "h", "n")
    text = deck.search_deck(b, netlist.Node("Y", "Y", "np", 1.0), plan)
    assert "tran 1e-12 1e-09 0 2e-12" in text
    assert re.search(r"Bstrike Y ns I = v\(dn\)\*v\(qn\)\*1e-15/4\.5e-11\*\(exp\(-max\(time-2e-11,0\)/5e-11\)"
                     r"-exp\(-max\(time-2e-11,0\)/5e-12\)\)", text)
    assert f"while k < {HALVINGS}" in text
    assert "meas tran o0 MIN v(Y)" in text and "meas tran nx MIN v(Y)" in text


def test_either_output_upsets():
    print("search deck and run lines of a cell with outputs S and CO")
    plan = [(1, (0, 0, 1), UP, (True, False))]
    b = deck.Bench("c", "c__struck", ("S", "CO", "A", "B", "CI", "VDD", "VSS"), ("A", "B", "CI"), ("S", "CO"),
                   (), VDD, "h", "n")
    text = deck.search_deck(b, netlist.Node("CO", "CO", "np", 1.0), plan)
    assert "Cload_S S 0 4e-15" in text and "Cload_CO CO 0 4e-15" in text
    assert "meas tran o0 MIN v(S)" in text and "meas tran o1 MAX v(CO)" in text
    assert "if o0 < vhalf" in text and "if o1 > vhalf" in text
    assert re.search(r'echo "RUN .* \$&o0 \$&o1"', text)
    line = "RUN 1 0 500 1 0 1.1 5e-13 1.19 0.9\nSEARCH done\n"
    assert search.parse_runs(line, "stand-in", 2)[0].outs == (1.19, 0.9)
    with pytest.raises(UpsetError, match="garbled"):
        search.parse_runs(line, "stand-in", 1)


# The search, against a stand-in for ngspice that follows the search deck

def fake_log(plan, qtrue, move=0.9, charge=1.0, failing_checks=0, vdd=VDD):
    """RUN lines as the search deck prints them, for a node whose vectors upset from qtrue[vec]."""
    lines, qleast = ["Circuit: * stand-in"], None
    for vec, _, direction in plan:
        top = qleast if qleast is not None else QMAX_FC

        def run(q, stage, force_miss=False):
            hit = qtrue[vec] is not None and q >= qtrue[vec] and not force_miss
            n0 = vdd if direction == DOWN else 0.0
            nx = n0 - direction * move
            qi = q * 1e-15 * charge * direction
            lines.append(f"RUN {vec} {stage} {q:.6g} {int(hit)} {n0:g} {nx:.6g} {qi:.6g} 0.1")
            return hit

        if not run(top, SCREEN):
            continue
        low, high = 0.0, top
        for _ in range(HALVINGS):
            q = (low + high) / 2
            if run(q, HALVE):
                high = q
            else:
                low = q
        qleast = high
        misses = failing_checks
        for factor in CHECK_FACTORS:
            if factor * high < QMAX_FC:
                run(factor * high, CHECK, force_miss=misses > 0)
                misses -= 1
        if top < QMAX_FC:
            run(QMAX_FC, CHECK)
    lines.append("SEARCH done")
    return "\n".join(lines) + "\n"


def judge(plan, qtrue, **options):
    text = fake_log(plan, qtrue, **options)
    runs = search.parse_runs(text, "stand-in", 1)
    return search.judge("n1", "np", plan, runs, "stand-in")


PLAN2 = [(0, "A0", DOWN), (1, "A1", DOWN)]


def test_search_finds_charge_within_resolution():
    found = judge(PLAN2[:1], {0: 12.3})
    assert found[0].result == "searched"
    assert 12.3 <= found[0].qcrit <= 12.3 + QMAX_FC / 2 ** HALVINGS * 1.001
    assert found[0].runs == 1 + HALVINGS + len(CHECK_FACTORS)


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
    assert search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, move=0.599)).unmoved == 1
    assert search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, move=0.601)).unmoved == 0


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
    found = judge([(0, "A0", UP)], {0: 5.0}, charge=-1.0)
    assert search.Summary("c", "typ", VDD, found).charge_error_pct == pytest.approx(200.0, abs=0.01)


def test_larger_charge_without_upset_is_nonmonotonic():
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}, failing_checks=1))
    assert summary.nonmonotonic == 1
    summary = search.Summary("c", "typ", VDD, judge(PLAN2[:1], {0: 5.0}))
    assert summary.nonmonotonic == 0


def test_figures_and_ratio():
    summary = search.Summary("c", "typ", VDD, judge(PLAN2, {0: 20.0, 1: 30.0}))
    found = dict(search.figures(summary, 10.0))
    assert found["qcrit_vs_kit"] == pytest.approx(2.0, abs=RES)
    assert found["unmoved"] == 0 and found["searches"] == 1


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("SEARCH done", ""), "ends early"),
    (lambda text: text.replace(" 0.1\n", " abc\n", 1), "garbled"),
    (lambda text: text.replace(" 0.1\n", "\n", 1), "garbled"),
    (lambda text: text + "Error: measure  o0  min(TRIG) : out of interval\n", "ngspice failed"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small\n", "ngspice failed"),
])
def test_garbled_or_failed_log_fails(damage, message):
    text = damage(fake_log(PLAN2[:1], {0: 5.0}))
    with pytest.raises(UpsetError, match=message):
        runs = search.parse_runs(text, "stand-in", 1)
        search.judge("n1", "np", PLAN2[:1], runs, "stand-in")


def test_truncated_search_fails():
    lines = fake_log(PLAN2[:1], {0: 5.0}).splitlines()
    cut = [line for number, line in enumerate(lines) if number != 4]
    runs = search.parse_runs("\n".join(cut), "stand-in", 1)
    with pytest.raises(UpsetError, match="bisection|halvings|checks"):
        search.judge("n1", "np", PLAN2[:1], runs, "stand-in")


def test_screen_at_wrong_charge_fails():
    text = fake_log(PLAN2, {0: 12.0, 1: 10.0})
    runs = search.parse_runs(text, "stand-in", 1)
    second = next(index for index, run in enumerate(runs) if run.vec == 1)
    runs[second] = search.Run(1, SCREEN, 499.0, True, VDD, 0.0, 499e-15, (0.1,))
    with pytest.raises(UpsetError, match="screened at"):
        search.judge("n1", "np", PLAN2, runs, "stand-in")


# CSV and report

def test_csv_round_trip_and_garbled(tmp_path):
    summary = search.Summary("c", "typ", VDD, judge(PLAN2, {0: 20.0, 1: 30.0}))
    path = tmp_path / "c.csv"
    search.write_csv(summary, path)
    back = search.read_csv(path, "c", "typ", VDD)
    # A kept anchor must give the ratio that a fresh one gives
    assert back.worst().qcrit == pytest.approx(summary.worst().qcrit, rel=1e-5)
    text = path.read_text().replace("searched", "searchd", 1)
    path.write_text(text)
    with pytest.raises(UpsetError, match="garbled"):
        search.read_csv(path, "c", "typ", VDD)
    path.write_text("node,qcrit\n")
    with pytest.raises(UpsetError, match="columns"):
        search.read_csv(path, "c", "typ", VDD)


def _write_run(out_dir, cell, corner, qtrue):
    summary = search.Summary(cell, corner, VDD, judge(PLAN2[:1], {0: qtrue}), seconds=1.0, workers=1)
    search.write_csv(summary, out_dir / f"{cell}_{corner}.csv")
    bench.write_record(summary, out_dir / f"{cell}_{corner}.json")


def test_report_ratio_and_missing_run(tmp_path):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        _write_run(tmp_path, "ig_xor2_1", corner, 20.0)
        _write_run(tmp_path, ANCHOR, corner, 10.0)
    text = report.render(["ig_xor2_1"], tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("| ig_xor2_1 | typ_1p20V_25C"))
    assert "| 2.000 |" in row and "| 1.5 |" in row
    (tmp_path / f"{ANCHOR}_slow_1p08V_125C.csv").unlink()
    with pytest.raises(UpsetError, match="no bench output"):
        report.render(["ig_xor2_1"], tmp_path)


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


def test_kit_xor2_strikes_only_physical_directions(tmp_path):
    """Design review finding 8: net5 has PMOS drains only, net3 NMOS drains only."""
    corner = find_corner("slow_1p08V_125C")
    header = tmp_path / "corner.spice"
    header.write_text(bench.corner_header(corner))
    parsed = netlist.read(kit_spice(), ANCHOR)
    inputs, outputs = bench.pins(ANCHOR)
    nodes = {node.name: node for node in netlist.nodes(parsed, inputs)}
    assert nodes["net5"].kinds == "p" and nodes["net3"].kinds == "n"
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(kit.kit_paths().spiceinit, folder / ".spiceinit")
    extra = tuple(node.piece for node in nodes.values() if node.piece not in parsed.ports)
    (folder / "cell.spice").write_text(netlist.struck_subckt(kit_spice(), parsed, extra, "s"))
    b = deck.Bench(ANCHOR, "s", tuple(parsed.ports), inputs, outputs, extra, corner.vdd, str(header),
                   str(folder / "cell.spice"))
    points = bench.operating_points(b, list(nodes.values()), folder, kit.KIT)
    ways = {name: [bench.direction(node.kinds, points[index][0][node.piece], corner.vdd)
                   for index in range(4)] for name, node in nodes.items()}
    assert DOWN not in ways["net5"] and UP in ways["net5"]
    assert UP not in ways["net3"] and DOWN in ways["net3"]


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
