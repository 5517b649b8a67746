"""Slack, DRC, antenna and cell figures read from the flow's reports."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "reports.py"

_spec = importlib.util.spec_from_file_location("reports", SCRIPT)
reports = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reports)


def case(name):
    return (CASES / name).read_text()


# timing

def test_corner_slacks_take_the_worst_path_of_each_type_in_ns():
    slow = reports.corner_slacks(case("timing_slow.rpt"))
    assert slow["setup"] == pytest.approx(-0.73481)
    assert slow["hold"] == pytest.approx(0.04138)
    fast = reports.corner_slacks(case("timing_fast.rpt"))
    assert fast["setup"] == pytest.approx(-0.02140)
    assert fast["hold"] == pytest.approx(0.02149)


def test_worst_path_is_found_in_either_order():
    head, *paths = case("timing_slow.rpt").split("Startpoint:")
    reordered = head + "".join("Startpoint:" + path for path in reversed(paths))
    assert reports.corner_slacks(reordered) == pytest.approx({"setup": -0.73481, "hold": 0.04138})


def test_setup_and_hold_are_not_swapped():
    slacks = reports.path_slacks(case("timing_slow.rpt"))
    assert sorted(slacks["max"]) == pytest.approx([-0.73481, 0.15242])
    assert sorted(slacks["min"]) == pytest.approx([0.04138, 0.08452])


def test_time_unit_scales_the_slack():
    text = case("timing_slow.rpt").replace(" time 1ps", " time 1ns")
    assert reports.corner_slacks(text)["setup"] == pytest.approx(-734.81)
    text = case("timing_slow.rpt").replace(" time 1ps", " time 10ps")
    assert reports.corner_slacks(text)["hold"] == pytest.approx(0.4138)


def test_worst_takes_each_check_from_its_own_corner_in_either_order():
    slow = {"setup": -0.73481, "hold": 0.04138}
    fast = {"setup": -0.02140, "hold": 0.02149}
    assert reports.worst([slow, fast]) == pytest.approx({"setup": -0.73481, "hold": 0.02149})
    assert reports.worst([fast, slow]) == pytest.approx({"setup": -0.73481, "hold": 0.02149})
    with pytest.raises(reports.ReportError):
        reports.worst([])


@pytest.mark.parametrize("change", [
    # a verdict that disagrees with the sign
    ("-734.81   slack (VIOLATED)", "734.81   slack (VIOLATED)"),
    ("152.42   slack (MET)", "-152.42   slack (MET)"),
    # a path cut off before its slack
    ("        -734.81   slack (VIOLATED)\n", ""),
    # no unit
    (" time 1ps\n", ""),
    # an unknown unit
    (" time 1ps", " time 1parsec"),
    # a count that does not match its list
    ("Found 2 unannotated drivers.", "Found 3 unannotated drivers."),
    # a net left without parasitics
    (" clkload1/Y", " _7263_/Y"),
    # no annotation report
    ("Found 0 partially unannotated drivers.\n", ""),
])
def test_garbled_timing_report_fails(change):
    text = case("timing_slow.rpt")
    assert change[0] in text
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text.replace(*change, 1))


def test_timing_report_without_hold_paths_fails():
    text = case("timing_slow.rpt")
    cut = text.index("Startpoint: u_reset_sync")
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text[:cut])
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text.split("Startpoint:")[0])


# routing and antennas

def test_drc_count_agrees_with_the_routing_log():
    assert reports.drc_violations(case("drc_three.rpt"), case("route_three.log")) == 3
    assert reports.drc_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("drc_three.rpt", "route_clean.log"),
    ("drc_clean.rpt", "route_three.log"),
])
def test_drc_report_and_log_that_disagree_fail(report, log):
    with pytest.raises(reports.ReportError):
        reports.drc_violations(case(report), case(log))


def test_garbled_drc_report_or_log_fails():
    with pytest.raises(reports.ReportError):
        reports.drc_violations(case("drc_three.rpt") + "routing aborted\n", case("route_three.log"))
    with pytest.raises(reports.ReportError):
        reports.drc_violations(case("drc_clean.rpt"), "")


def test_antenna_count():
    assert reports.antenna_violations(case("layout_clean.log")) == 0
    assert reports.antenna_violations(case("layout_two.log")) == 2
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(case("layout_clean.log") + case("layout_two.log"))


def test_cell_report():
    assert reports.cell_report(case("cells.txt")) == (5498, pytest.approx(681.367))
    with pytest.raises(reports.ReportError):
        reports.cell_report("cells 5498\narea_um2 lots\n")
    with pytest.raises(reports.ReportError):
        reports.cell_report("cells 5498\n")


def test_cpu_sums_user_and_system_time():
    logs = [("synth", case("step_synth.log")), ("route", case("step_route.log"))]
    assert reports.cpu_seconds(logs) == pytest.approx(22.75 + 0.60 + 1628.82 + 48.94)
    with pytest.raises(reports.ReportError):
        reports.cpu_seconds(logs + [("floorplan", "Running floorplan.tcl\n")])


# a whole work folder

def work_folder(root):
    base = Path("asap7", "pll_ctrl", "base")
    for folder in ("check", Path("logs") / base, Path("reports") / base):
        (root / folder).mkdir(parents=True)
    shutil.copy(CASES / "timing_slow.rpt", root / "check" / "timing_slow.rpt")
    shutil.copy(CASES / "timing_fast.rpt", root / "check" / "timing_fast.rpt")
    shutil.copy(CASES / "layout_clean.log", root / "check" / "layout.log")
    shutil.copy(CASES / "cells.txt", root / "check" / "cells.txt")
    shutil.copy(CASES / "drc_clean.rpt", root / "reports" / base / "5_route_drc.rpt")
    (root / "logs" / base / "5_2_route.log").write_text(case("route_clean.log") + case("step_route.log"))
    shutil.copy(CASES / "step_synth.log", root / "logs" / base / "1_synth.log")
    return root


def run_cli(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def test_folder_prints_the_figures(tmp_path):
    result = run_cli(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["setup_slack_ns"]) == pytest.approx(-0.7348)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.0215)
    assert figures["drc_violations"] == "0"
    assert figures["antenna_violations"] == "0"
    assert figures["cell_count"] == "5498"
    assert float(figures["cpu_s"]) == pytest.approx(22.75 + 0.60 + 1628.82 + 48.94 + 6.37 + 0.07)
    assert "setup_slack_slow_ns = -0.7348" in result.stderr


@pytest.mark.parametrize("missing", [
    "check/timing_fast.rpt",
    "check/layout.log",
    "check/cells.txt",
    "reports/asap7/pll_ctrl/base/5_route_drc.rpt",
    "logs/asap7/pll_ctrl/base/5_2_route.log",
])
def test_folder_with_a_missing_report_fails(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    result = run_cli(work)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
