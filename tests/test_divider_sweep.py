import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "divider"
SCRIPT = ROOT / "tb" / "divider_sweep.py"

spec = importlib.util.spec_from_file_location("divider_sweep", SCRIPT)
divider_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_sweep)

VDD = 0.7
VTH = 0.35
RAMP = 10e-12
PERIOD = 800e-12
FIRST = 100e-12
PERIODS = 6
STEP = 0.25e-12
COLUMNS = ["time", "v(div8)", "v(div16)", "v(div4)"]


def corners_of(edges, start):
    # half supply crossed at every edge, on linear ramps
    level = start
    corners = [(0.0, level)]
    for edge in edges:
        corners += [(edge - RAMP / 2, level), (edge + RAMP / 2, VDD - level)]
        level = VDD - level
    return corners


def divider_corners(rise_lag, fall_lag, middle_lag=5e-12, fb_lag=20e-12, inverted=False):
    rises = [FIRST + k * PERIOD for k in range(PERIODS)]
    falls = [rise + PERIOD / 2 for rise in rises]
    clock = sorted(rises + falls)
    div4 = []
    for rise, fall in zip(rises, falls):
        div4 += [rise + rise_lag, rise + PERIOD / 4 + middle_lag, fall + fall_lag, fall + PERIOD / 4 + middle_lag]
    fb = [rise + fb_lag for rise in rises]
    return [corners_of(clock, 0.0), corners_of(fb, 0.0), corners_of(div4, VDD if inverted else 0.0)]


def sampled(signals, times):
    return [np.interp(times, *zip(*corners)) for corners in signals]


def uneven_times(seed=1):
    # steps of 0.3 to 1 ps, so that no edge lands on a sample
    rng = np.random.default_rng(seed)
    stop = FIRST + PERIODS * PERIOD
    steps = rng.uniform(0.3e-12, 1.0e-12, int(stop / 0.3e-12) + 1)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def run_sweep(signals, **options):
    times = uneven_times()
    clock, fb, div4 = sampled(signals, times)
    return divider_sweep.sweep(times, clock, fb, div4, VTH, t0=0.0, step=STEP, **options)


def write_table(path, signals):
    # the ramps' corners alone describe the waveforms exactly
    times = np.unique(np.concatenate([[time for time, _ in corners] for corners in signals]))
    columns = [times, *sampled(signals, times)]
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run_cli(data, *extra):
    command = [sys.executable, str(SCRIPT), "--data", str(data), "--clock", "v(div8)", "--fb", "v(div16)",
               "--div4", "v(div4)", "--vth", str(VTH), "--t0", "0", *map(str, extra)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# known answers

@pytest.mark.parametrize("rise_lag, fall_lag", [(8e-12, 15e-12), (15e-12, 8e-12)])
def test_known_lags_in_both_orders(rise_lag, fall_lag):
    result, misses = run_sweep(divider_corners(rise_lag, fall_lag))
    assert misses == []
    assert result["sweep_ok"] == 1
    assert result["max_error_lsb"] == 1
    assert result["div4_lag_min_ps"] == pytest.approx(8.0, abs=0.05)
    assert result["div4_lag_max_ps"] == pytest.approx(15.0, abs=0.05)
    assert result["div4_lag_mean_ps"] == pytest.approx(11.5, abs=0.05)
    assert result["div4_lag_max_quarters"] == pytest.approx(15.0 / 200.0, abs=0.001)
    assert result["fb_lag_min_ps"] == pytest.approx(20.0, abs=0.05)
    assert result["fb_lag_max_ps"] == pytest.approx(20.0, abs=0.05)
    assert result["fb_misreads"] == 0
    assert result["quarter_ps"] == pytest.approx(200.0, abs=0.01)
    # one divider cycle is two clk_mod periods
    assert result["instants"] == round(2 * PERIOD / STEP)
    # wrong only just after the clk_mod edges and the mid-half fall
    assert result["misread_max_ps"] == pytest.approx(15.0, abs=0.3)


def test_two_cycles_sweep_twice_the_instants():
    result, misses = run_sweep(divider_corners(8e-12, 15e-12), cycles=2)
    assert misses == []
    assert result["instants"] == round(4 * PERIOD / STEP)


def test_decode_of_each_quarter():
    clock_high = np.array([1, 1, 0, 0])
    div4_high = np.array([1, 0, 1, 0])
    assert list(divider_sweep.decoded_quarter(clock_high, div4_high)) == [0, 1, 2, 3]


def test_true_quarter_from_the_rising_edges():
    rises = np.array([0.0, 800e-12, 1700e-12])
    times = np.array([10e-12, 210e-12, 410e-12, 790e-12, 810e-12, 1030e-12, 1690e-12])
    quarter, distance = divider_sweep.true_quarter(times, rises)
    assert list(quarter) == [0, 1, 2, 3, 0, 1, 3]
    assert distance * 1e12 == pytest.approx([10, 10, 10, 10, 10, 5, 10], abs=1e-6)


# timings the logic cannot read

def test_swapped_polarity_fails():
    result, misses = run_sweep(divider_corners(8e-12, 15e-12, inverted=True))
    assert result["sweep_ok"] == 0
    assert any("quarter boundary" in miss for miss in misses)
    assert any("div4 l" in miss for miss in misses)


@pytest.mark.parametrize("rise_lag, fall_lag", [(-5e-12, 15e-12), (15e-12, -5e-12)])
def test_div4_leading_clk_mod_fails(rise_lag, fall_lag):
    result, misses = run_sweep(divider_corners(rise_lag, fall_lag))
    assert result["sweep_ok"] == 0
    assert result["div4_lag_min_ps"] == pytest.approx(-5.0, abs=0.05)
    assert any("div4 leads a clk_mod edge by 5.00 ps" in miss for miss in misses)


def test_div4_a_third_of_a_quarter_late_fails():
    result, misses = run_sweep(divider_corners(8e-12, 70e-12, middle_lag=70e-12))
    assert result["sweep_ok"] == 0
    assert result["div4_lag_max_quarters"] == pytest.approx(0.35, abs=0.001)
    assert any("div4 lags" in miss for miss in misses)
    # a tenth of a quarter passes the same limit
    result, misses = run_sweep(divider_corners(8e-12, 20e-12))
    assert misses == []


def test_fb_leading_clk_mod_fails():
    result, misses = run_sweep(divider_corners(8e-12, 15e-12, fb_lag=-5e-12))
    assert result["sweep_ok"] == 0
    assert result["fb_lag_min_ps"] == pytest.approx(-5.0, abs=0.05)
    assert any("fb leads" in miss for miss in misses)


def test_fb_moving_while_clk_mod_is_low_fails():
    # fb toggles 0.6 of a period after the rising edge, inside the low half
    result, misses = run_sweep(divider_corners(8e-12, 15e-12, fb_lag=0.6 * PERIOD))
    assert result["sweep_ok"] == 0
    assert result["fb_misreads"] > 0


def test_sweep_step_over_1_ps_is_refused():
    times = uneven_times()
    clock, fb, div4 = sampled(divider_corners(8e-12, 15e-12), times)
    with pytest.raises(divider_sweep.MeasureError, match="at most 1 ps"):
        divider_sweep.sweep(times, clock, fb, div4, VTH, t0=0.0, step=2e-12)


def test_div4_at_the_wrong_ratio_is_refused():
    times = uneven_times()
    clock, fb, _ = sampled(divider_corners(8e-12, 15e-12), times)
    with pytest.raises(divider_sweep.MeasureError, match="div4 rises"):
        divider_sweep.sweep(times, clock, fb, clock, VTH, t0=0.0, step=STEP)


def test_too_short_a_record_is_refused():
    times = uneven_times()
    clock, fb, div4 = sampled(divider_corners(8e-12, 15e-12), times)
    with pytest.raises(divider_sweep.MeasureError, match="rising clk_mod edges"):
        divider_sweep.sweep(times, clock, fb, div4, VTH, t0=4.5 * PERIOD, step=STEP)


# the command line

def test_stored_case_is_the_known_divider(tmp_path):
    path = tmp_path / "known.txt"
    write_table(path, divider_corners(8e-12, 15e-12))
    assert path.read_text() == (CASES / "known.txt").read_text()


def test_command_line_known_answer():
    run = run_cli(CASES / "known.txt")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["max_error_lsb"] == 1
    assert result["div4_lag_min_ps"] == pytest.approx(8.0, abs=0.05)
    assert result["div4_lag_max_ps"] == pytest.approx(15.0, abs=0.05)
    assert result["div4_lag_mean_ps"] == pytest.approx(11.5, abs=0.05)
    assert result["sweep_ok"] == 1


def test_command_line_fails_on_a_leading_div4(tmp_path):
    path = tmp_path / "leading.txt"
    write_table(path, divider_corners(-5e-12, 15e-12))
    run = run_cli(path)
    assert run.returncode == 1
    assert figures(run.stdout)["sweep_ok"] == 0
    assert "div4 leads" in run.stderr


def test_command_line_fails_on_a_swapped_div4(tmp_path):
    path = tmp_path / "swapped.txt"
    write_table(path, divider_corners(8e-12, 15e-12, inverted=True))
    run = run_cli(path)
    assert run.returncode == 1
    assert figures(run.stdout)["sweep_ok"] == 0


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"),
    ("garbled.txt", "not a number"),
    ("no_div4.txt", "no column v(div4)"),
])
def test_command_line_fails_on_a_bad_record(case, message):
    run = run_cli(CASES / case)
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr
