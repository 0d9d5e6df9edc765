"""Make's drawn cell list"""
import subprocess
import sys
from pathlib import Path

import pytest

from ignis_carry import cells

ROOT = Path(__file__).resolve().parents[1]


def make_cells(cell_list, python):
    """make -n cells with the cell list at CELL_LIST and the given Python."""
    command = ["make", "--no-print-directory", "-C", str(ROOT), "-n", f"CELL_LIST={cell_list}",
               f"PYTHON={python}", "cells"]
    print(" ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_cell_list_from_a_working_python(tmp_path):
    result = make_cells(tmp_path / "cells.mk", sys.executable)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["echo"] + cells.DRAWN
    assert (tmp_path / "cells.mk").read_text() == f"CELLS := {' '.join(cells.DRAWN)}\n"


def test_failing_python_stops_make(tmp_path):
    result = make_cells(tmp_path / "cells.mk", "false")
    assert result.returncode != 0
    assert "cannot read the drawn cell list with false" in result.stderr
    assert not (tmp_path / "cells.mk").exists()


def test_python_that_prints_nothing_stops_make(tmp_path):
    result = make_cells(tmp_path / "cells.mk", "true")
    assert result.returncode != 0
    assert "gave an empty drawn cell list" in result.stderr
    assert not (tmp_path / "cells.mk").exists()


def test_empty_cell_list_file_stops_make(tmp_path):
    cell_list = tmp_path / "cells.mk"
    cell_list.write_text("")
    result = make_cells(cell_list, sys.executable)
    assert result.returncode != 0
    assert "names no cell" in result.stderr


def test_empty_drawn_list_exits_nonzero(monkeypatch, capsys):
    monkeypatch.setattr(cells, "DRAWN", [])
    with pytest.raises(SystemExit, match="empty"):
        cells.main()
    assert capsys.readouterr().out == ""


def test_drawn_cell_without_a_description_exits_nonzero(monkeypatch, capsys):
    monkeypatch.setattr(cells, "DRAWN", ["ig_xor2_1", "ig_nocell_1"])
    with pytest.raises(SystemExit, match="no cell description"):
        cells.main()
    assert capsys.readouterr().out == ""
