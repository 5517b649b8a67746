"""The sheets that scripts/make_cells.py writes are committed as it writes them."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WRITTEN = ["coarse_bank", "coarse_cell", "fine_bank", "unit_drv", "clk_gate"]


def test_generated_sheets_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_cells.py"), str(tmp_path)], check=True)
    for name in WRITTEN:
        written = (tmp_path / f"{name}.sch").read_text()
        committed = (ROOT / "cells" / f"{name}.sch").read_text()
        assert written == committed, f"cells/{name}.sch differs from what scripts/make_cells.py writes"
        assert "written by scripts/make_cells.py" in committed


def test_generator_writes_no_other_sheet(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_cells.py"), str(tmp_path)], check=True)
    assert sorted(p.stem for p in tmp_path.glob("*.sch")) == sorted(WRITTEN)
