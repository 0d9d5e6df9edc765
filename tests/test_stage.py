"""CI budget stages"""
import json

import pytest

from ignis_carry import stage


def test_total_just_over_the_budget():
    text, totals = stage.report([("test", 2, [{"stage": "a", "seconds": 1800.0, "exit": 0},
                                              {"stage": "b", "seconds": 1800.6, "exit": 0}])])
    assert totals[0] == pytest.approx(3600.6)
    assert "over the budget of 60 minutes" in text


def test_total_at_the_budget():
    text, _ = stage.report([("test", 2, [{"stage": "a", "seconds": 3600.0, "exit": 0}])])
    assert "within the budget" in text


def test_no_run_fails():
    with pytest.raises(ValueError):
        stage.report([])


def test_run_without_stages_fails():
    with pytest.raises(ValueError):
        stage.report([("test", 2, [])])


def test_missing_log_fails(tmp_path):
    assert stage.main(["--report", str(tmp_path / "out.md"),
                       "--run", "x", "2", str(tmp_path / "none.json")]) == 1


def test_record_appends(tmp_path):
    log = tmp_path / "budget.json"
    stage.record("one", 1.25, 0, log)
    stage.record("two", 2.0, 1, log)
    entries = json.loads(log.read_text())
    assert [entry["stage"] for entry in entries] == ["one", "two"]
    assert entries[1]["exit"] == 1


def test_failing_stage_passes_its_exit_code(tmp_path, monkeypatch):
    monkeypatch.setattr(stage, "LOG", tmp_path / "budget.json")
    assert stage.main(["fails", "--", "false"]) == 1
    assert json.loads((tmp_path / "budget.json").read_text())[0]["exit"] == 1


def test_upset_bench_table():
    records = [{"cell": "ig_xor2_1", "corner": "typ", "nodes": 7, "vectors": 4, "searches": 9,
                "transients": 159, "seconds": 13.0, "workers": 8, "core_seconds": 15.2}]
    text, totals = stage.report([("run", 2, [{"stage": "signoff", "seconds": 60.0, "exit": 0}])], benches=records)
    assert "| ig_xor2_1 | typ | 7 | 4 | 9 | 159 | 13.0 | 8 | 15.2 |" in text
    # The benches lie inside the signoff stage, so the total does not grow
    assert totals == [60.0]


def test_upset_bench_record_without_seconds_fails():
    records = [{"cell": "ig_xor2_1", "corner": "typ", "nodes": 7, "vectors": 4, "searches": 9,
                "transients": 159, "workers": 8}]
    with pytest.raises(ValueError, match="seconds"):
        stage.report([("run", 2, [{"stage": "signoff", "seconds": 60.0, "exit": 0}])], benches=records)


PROJECTION = """about = "Rows of a test."
[[add]]
item = "one cell's upset bench"
core_seconds = 600
source = "a test"
[[add]]
item = "its characterisation"
core_seconds = 1200.0
source = "a test"
"""


def test_projection_by_hand(tmp_path):
    """20 minutes measured on 2 cores, plus 1,800 core-seconds over 2 cores: 35.0 minutes."""
    path = tmp_path / "p.toml"
    path.write_text(PROJECTION)
    projection = stage.read_projection(path)
    text, totals = stage.report([("run", 2, [{"stage": "a", "seconds": 1200.0, "exit": 0}])],
                                projection=projection)
    assert totals == [1200.0, 2100.0]
    assert "| one cell's upset bench | 600 | 5.0 | a test |" in text
    assert "The projected whole run for the four central cells is 35.0 minutes on 2 cores, within the budget" in text
    assert "ten first-release cells" not in text


def test_projection_just_over_the_budget(tmp_path):
    path = tmp_path / "p.toml"
    path.write_text(PROJECTION.replace("1200.0", "6001.2"))
    text, totals = stage.report([("run", 2, [{"stage": "a", "seconds": 300.0, "exit": 0}])],
                                projection=stage.read_projection(path))
    assert totals[1] == pytest.approx(3600.6)
    assert "over the budget of 60 minutes" in text


@pytest.mark.parametrize("body, message", [
    ("[[add]]\nitem = 'x'\nsource = 'y'\n", "core_seconds"),
    ("[[add]]\nitem = 'x'\ncore_seconds = -1\nsource = 'y'\n", "core_seconds"),
    ("about = 'none'\n", "no \\[\\[add\\]\\] row"),
    ("[[add]\nitem = 'x'\n", "garbled"),
])
def test_projection_garbled_fails(tmp_path, body, message):
    path = tmp_path / "p.toml"
    path.write_text(body)
    with pytest.raises(ValueError, match=message):
        stage.read_projection(path)
    with pytest.raises(ValueError, match="no projection file"):
        stage.read_projection(tmp_path / "none.toml")


def test_projection_of_the_first_release_adds_to_the_central_rows(tmp_path):
    """20 minutes, plus 1,800 core-seconds for the central cells (35.0 minutes) and 2,400 more for
    the first release (55.0 minutes), both on 2 cores."""
    path = tmp_path / "p.toml"
    path.write_text(PROJECTION + '[[add]]\nitem = "six more cells"\ncore_seconds = 2400\nsource = "a test"\n'
                    'release = "first"\n')
    text, totals = stage.report([("run", 2, [{"stage": "a", "seconds": 1200.0, "exit": 0}])],
                                projection=stage.read_projection(path))
    print(totals)
    assert totals == [1200.0, 2100.0, 3300.0]
    assert "for the ten first-release cells is 55.0 minutes on 2 cores, within" in text
    path.write_text(PROJECTION + '[[add]]\nitem = "x"\ncore_seconds = 1\nsource = "y"\nrelease = "later"\n')
    with pytest.raises(ValueError, match="release 'later'"):
        stage.read_projection(path)


CHARACTERISED = [{"corner": "typ", "cells": {"ig_xor2_1": {"transients": 200, "points": 196, "table_points": 196,
                                                           "core_seconds": 49.0}}}]
BENCHES = [{"cell": "ig_xor2_1", "corner": "typ", "nodes": 7, "vectors": 4, "searches": 9,
            "transients": 159, "seconds": 13.0, "workers": 8, "core_seconds": 15.2}]


def test_cell_table_by_hand(tmp_path):
    """49 core-seconds over 196 table points is 0.250 core-seconds a point."""
    path = tmp_path / "p.toml"
    path.write_text(PROJECTION + '[[models]]\ncell = "ig_xor2_1"\ncore_seconds = 30\nsource = "a run"\n')
    text, _ = stage.report([("run", 2, [{"stage": "signoff", "seconds": 60.0, "exit": 0}])], benches=BENCHES,
                           projection=stage.read_projection(path), characterised=CHARACTERISED)
    assert "| ig_xor2_1 | typ | 200 | 49.0 | 0.250 | 15.2 | 30 | a run |" in text


@pytest.mark.parametrize("records, benches, message", [
    ([{"corner": "typ", "cells": {"ig_xor2_1": {"transients": 200, "points": 196, "core_seconds": 49.0}}}],
     BENCHES, "lacks table_points"),
    ([{"cells": CHARACTERISED[0]["cells"]}], BENCHES, "lacks its corner"),
    (CHARACTERISED, [], "no upset bench record"),
])
def test_cell_table_without_a_figure_fails(records, benches, message):
    with pytest.raises(ValueError, match=message):
        stage.report([("run", 2, [{"stage": "signoff", "seconds": 60.0, "exit": 0}])], benches=benches,
                     characterised=records)
