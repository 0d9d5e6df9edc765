"""Tests of the side-by-side comparison of two Liberty runs"""
import numpy as np
import pytest

from ignis_carry import liberty
from ignis_carry.characterise import compare

LIBRARY = """library (demo) {
  cell (demo_1) {
    area : 10.0;
    pin (Y) {
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_template_2x2) {
          values ("0.0300, 0.1000", "0.2000, 0.4000");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_template_2x2) {
          values ("0.0300, 0.1000", "0.2000, 0.4000");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          values ("0.0100, 0.0100", "0.0100, 0.0100");
        }
      }
    }
  }
}
"""


def figures_of(text):
    return compare.figures(liberty.parse(text))


def test_same_library_has_no_difference():
    found = figures_of(LIBRARY)
    outside, compared = compare.differences(found, found)
    print(f"{compared} figures compared")
    assert outside == [] and compared == 1 + 4 + 4 + 4


@pytest.mark.parametrize("old, new, outside", [
    ("0.0300,", "0.03049,", 0),    # 0.49 ps on 30 ps: inside 0.5 ps
    ("0.0300,", "0.03051,", 1),    # 0.51 ps on 30 ps: past both
    ("0.4000\"", "0.4039\"", 0),   # 0.98% on 400 ps
    ("0.4000\"", "0.4041\"", 1),   # 1.03% on 400 ps
])
def test_delay_just_inside_and_just_past(old, new, outside):
    changed = LIBRARY.replace(old, new, 1)
    found, compared = compare.differences(figures_of(LIBRARY), figures_of(changed))
    print(f"{old} to {new}: {found}")
    assert len(found) == outside


@pytest.mark.parametrize("order", ["reference first", "rebuilt first"])
def test_energy_has_no_time_allowance_in_either_order(order):
    low, high = LIBRARY, LIBRARY.replace('"0.0100, 0.0100", "0.0100, 0.0100"', '"0.0100, 0.0102", "0.0100, 0.0100"')
    first, second = (low, high) if order == "reference first" else (high, low)
    found, _ = compare.differences(figures_of(first), figures_of(second))
    print(f"{order}: {found}")
    assert len(found) == 1 and found[0][1] == 1


def test_missing_or_doubled_figures_fail():
    without = LIBRARY.replace("    area : 10.0;\n", "")
    with pytest.raises(liberty.LibertyError, match="in one run only"):
        compare.differences(figures_of(LIBRARY), figures_of(without))
    doubled = LIBRARY.replace('when : "!B";', 'when : "B";')
    with pytest.raises(liberty.LibertyError, match="two groups"):
        figures_of(doubled)
    shorter = LIBRARY.replace('"0.0300, 0.1000", "0.2000, 0.4000"', '"0.0300, 0.1000"', 1)
    with pytest.raises(liberty.LibertyError, match="2 values against 4|4 values against 2"):
        compare.differences(figures_of(LIBRARY), figures_of(shorter))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    (tmp_path / "a.lib").write_text(LIBRARY)
    assert compare.main([str(tmp_path / "a.lib"), str(tmp_path / "none.lib")]) == 1
    assert compare.main([str(tmp_path / "a.lib"), str(tmp_path / "a.lib")]) == 0
    assert "0 of 13 figures outside" in capsys.readouterr().out
    (tmp_path / "bad.lib").write_text(LIBRARY[:200])
    assert compare.main([str(tmp_path / "a.lib"), str(tmp_path / "bad.lib")]) == 1
