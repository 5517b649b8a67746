import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "tb" / "datasheet_tables.py"

spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def limits():
    return {row["name"]: row for row in tables.read_limits(CASES / "limits.toml")}


def test_margin_of_a_lower_bound_is_above_it():
    row = limits()["range_high"]
    assert tables.margin(row, 7.3) == pytest.approx(2.5)
    assert tables.margin(row, 4.3) == pytest.approx(-0.5)


def test_margin_of_an_upper_bound_is_below_it():
    row = limits()["dj_dither"]
    assert tables.margin(row, 9.0) == pytest.approx(3.0)
    assert tables.margin(row, 13.0) == pytest.approx(-1.0)


def test_missed_row_is_marked():
    row = limits()["dj_dither"]
    assert tables.cell(row, 13.0) == "13 (-1), missed"
    assert tables.cell(row, 9.0) == "9 (3)"
    assert tables.cell(row, None) == "not run"


def test_rows_table_keeps_each_corner():
    values = tables.read_values(CASES / "values.csv")
    text = tables.rows_table(list(limits().values()), values)
    assert "     - 7.3 (2.5)" in text
    assert "     - 13 (-1), missed" in text
    assert "     - 1.5 (30.5)" in text


def test_wireload_table_pairs_both_runs_and_marks_a_failed_rerun():
    values = tables.read_values(CASES / "values.csv")
    text = tables.wireload_table(list(limits().values()), values, CASES / "wireload")
    assert "     - 10.8 (6); 10.2 (5.4)" in text
    assert "     - 7.3 (2.5); 4.5 (-0.3), missed" in text
    assert "     - 15.4 (10.6); failed" in text
    assert "dj_dither" not in text


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError, match="not a number"):
        tables.read_values(CASES / "garbled.csv")
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.read_values(tmp_path / "none.csv")
    result = subprocess.run([sys.executable, str(SCRIPT), "--limits", CASES / "limits.toml",
                             "--values", tmp_path / "none.csv", "--wireload", CASES / "wireload",
                             "--run", "a", "--wireload-run", "b", "--out", tmp_path / "out.rst"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.rst").exists()


def test_printed_figures_fill_only_missing_values():
    rows = list(limits().values())
    printed = tables.printed_values(rows, CASES / "logs")
    assert printed == {("power", "tt"): pytest.approx(0.79)}
    values = tables.read_values(CASES / "values.csv")
    assert values[("power", "tt")] == pytest.approx(1.5)
