import re
from pathlib import Path

import pytest

from isopitch.characterise.tables import CharacteriseError
from isopitch.library import main, typical_tables

ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "isopitch_typ_1p20V_25C.lib"
LATCH = "isopitch_hitlatch_1"


def test_typical_tables_of_the_latch():
    tables = typical_tables(TYPICAL)[LATCH]
    text = TYPICAL.read_text()
    cell = text[text.index(f"cell ({LATCH})"):]
    # first row of the setup table as the file gives it
    setup = cell[cell.index("timing_type : setup_falling;"):]
    first = re.search(r'rise_constraint \(\w+\) \{.*?values \( \\\s*"([^"]+)"', setup, re.S)[1]
    assert tables[("D", "GATE", "setup_falling", "rise_constraint")][0] == [float(v) for v in first.split(",")]
    assert len(tables[("Q", "GATE", "rising_edge", "cell_rise")]) == 5
    assert len(tables[("GATE", "GATE", "min_pulse_width", "rise_constraint")][0]) == 2


def test_typical_table_off_the_grid_fails(tmp_path):
    text = TYPICAL.read_text()
    table = text.index("rise_constraint (constraint_2x2)")
    moved = text[:table] + text[table:].replace('index_1 ("0.02, 0.6");', 'index_1 ("0.02, 0.5");', 1)
    assert moved != text
    (tmp_path / "moved.lib").write_text(moved)
    with pytest.raises(CharacteriseError, match="not on the characteriser's grid"):
        typical_tables(tmp_path / "moved.lib")


def test_typical_library_without_the_cell_fails(tmp_path, capsys):
    text = TYPICAL.read_text()
    start = text.index(f"  cell ({LATCH})")
    end = text.index("\n  cell (", start + 1)
    (tmp_path / "typical.lib").write_text(text[:start] + text[end + 1:])
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{LATCH}.spice").write_text("* stands in\n")
    status = main([LATCH, "--limits", str(ROOT / "signoff" / "isopitch.limits.toml"), "--corner", "ss",
                   "--functions", str(ROOT / "cells" / "liberty.toml"), "--cdl", str(ROOT / "cells"),
                   "--extracted", str(tmp_path / "extracted"), "--lef", str(ROOT / "lef"),
                   "--typical", str(tmp_path / "typical.lib"), "--runs", str(tmp_path / "runs"),
                   "--out", str(tmp_path / "out.lib")])
    assert status == 1
    assert f"no cell {LATCH}" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_typical_library_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such library"):
        typical_tables(tmp_path / "typical.lib")


def test_garbled_typical_library_fails(tmp_path, capsys):
    (tmp_path / "typical.lib").write_text("library (x) {\n  cell (y) {\n")
    status = main([LATCH, "--limits", str(ROOT / "signoff" / "isopitch.limits.toml"), "--corner", "ss",
                   "--typical", str(tmp_path / "typical.lib"), "--out", str(tmp_path / "out.lib")])
    assert status == 1
    assert "typical.lib" in capsys.readouterr().err
