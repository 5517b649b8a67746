import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tuning"
SCRIPT = ROOT / "tb" / "tuning.py"

spec = importlib.util.spec_from_file_location("tuning", SCRIPT)
tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning)

# the period model behind model.txt, in ns
A, S, U = 0.20, 0.0030, 0.0004
DRIVE = [1.0, 1.38, 2.0, 2.5]


def model(band, coarse, fine):
    return DRIVE[band] / (A + S * coarse + U * fine)


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# frequency in a window

def test_window_period_gives_each_segment():
    rows = tuning.measure_run(CASES / "run.txt", CASES / "run.schedule", 0.35, 0.35)
    assert [row[:3] for row in rows] == [(0, 10, 1), (0, 11, 1)]
    assert rows[0][3] == pytest.approx(5.0, abs=1e-4)
    assert rows[1][3] == pytest.approx(1 / 0.31, abs=1e-4)


def test_window_period_is_a_whole_period_at_uneven_duty():
    # a half period counted as a period would read 2x, a high time 2.5x
    t = np.linspace(0, 2e-9, 40001)
    outp = np.where((t % 250e-12) < 75e-12, 0.7, 0.0)
    outn = 0.7 - outp
    period = tuning.window_period(t, [outp, outn], 0.35, 0.2e-9, 1.9e-9)
    assert period == pytest.approx(250e-12, abs=0.1e-12)


def test_window_shorter_than_two_periods_fails():
    with pytest.raises(tuning.MeasureError, match="whole periods"):
        tuning.measure_run(CASES / "run.txt", CASES / "short.schedule", 0.35, 0.35)


def test_window_past_the_record_fails():
    with pytest.raises(tuning.MeasureError, match="record ends"):
        tuning.measure_run(CASES / "run.txt", CASES / "late.schedule", 0.35, 0.35)


def test_stopped_ring_fails():
    with pytest.raises(tuning.MeasureError, match="not swinging"):
        tuning.measure_run(CASES / "flat.txt", CASES / "run.schedule", 0.35, 0.35)


def test_garbled_schedule_fails():
    with pytest.raises(tuning.MeasureError, match="not a number"):
        tuning.read_schedule(CASES / "garbled.schedule")


def test_missing_data_fails():
    with pytest.raises(tuning.MeasureError, match="cannot read"):
        tuning.measure_run(CASES / "absent.txt", CASES / "run.schedule", 0.35, 0.35)


# overlap and span

def test_pair_known_answer():
    # fine range 0.06, step 0.04: overlap 1/3, span 1.5
    pairs, overlap, span = tuning.pair_figures({(0, 10, 1): 4.00, (0, 10, 13): 3.94, (0, 11, 1): 3.96})
    assert overlap[2] == pytest.approx(1 / 3)
    assert span[3] == pytest.approx(1.5)
    assert len(pairs) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_pair_worst_in_either_order(order):
    good = {(0, 10, 1): 4.00, (0, 10, 13): 3.94, (0, 11, 1): 3.96}
    poor = {(1, 20, 1): 4.00, (1, 20, 13): 3.94, (1, 21, 1): 3.95}
    first, second = (good, poor) if order == 0 else (poor, good)
    values = {**first, **second}
    _, overlap, span = tuning.pair_figures(values)
    assert (overlap[0], overlap[1]) == (1, 20)
    assert overlap[2] == pytest.approx(1 / 6)
    assert (span[0], span[1]) == (1, 20)
    assert span[3] == pytest.approx(1.2)


def test_fine_codes_swapped_fail():
    with pytest.raises(tuning.MeasureError, match="not slower"):
        tuning.pair_figures({(0, 10, 1): 3.94, (0, 10, 13): 4.00, (0, 11, 1): 3.96})


def test_code_going_the_wrong_way_reads_a_negative_span():
    _, overlap, span = tuning.pair_figures({(0, 10, 1): 4.00, (0, 10, 13): 3.94, (0, 11, 1): 4.01})
    assert span[3] < 0
    assert overlap[2] > 1


def test_no_pair_fails():
    with pytest.raises(tuning.MeasureError, match="no pair"):
        tuning.pair_figures({(0, 10, 1): 4.00, (0, 10, 13): 3.94})


# figures of a whole table

def test_figures_of_the_model():
    result = tuning.figures(tuning.read_tuning(CASES / "model.txt"))
    assert result["f_low_ghz"] == pytest.approx(model(0, 127, 13), rel=1e-8)
    assert result["f_high_ghz"] == pytest.approx(model(3, 0, 1), rel=1e-8)

    worst_overlap = min((model(b, k + 1, 1) - model(b, k, 13)) / (model(b, k, 1) - model(b, k, 13))
                        for b in range(4) for k in (0, 31, 63, 95, 126))
    worst_span = min((model(b, k, 1) - model(b, k, 13)) / (model(b, k, 1) - model(b, k + 1, 1))
                     for b in range(4) for k in (0, 31, 63, 95, 126))
    assert result["band_overlap"] == pytest.approx(worst_overlap, rel=1e-6)
    assert result["fine_span_steps"] == pytest.approx(worst_span, rel=1e-6)

    # band 1 puts 4 GHz at code 47.4; the others sit further from 4 GHz at code 64
    assert result["band_4g"] == 1
    assert result["code_4g"] == 47
    centre = model(1, 47, 7)
    assert result["step_4g_pct"] == pytest.approx(100 * (model(1, 43, 7) - model(1, 51, 7)) / 8 / centre, rel=1e-6)
    assert result["unit_4g_pct"] == pytest.approx(100 * (model(1, 47, 4) - model(1, 47, 10)) / 6 / centre, rel=1e-6)
    assert 0.6 < result["step_4g_pct"] < 0.9

    # band 2 is the first whose code 64 reaches 4.8 GHz
    assert result["f_visit_ghz"] == pytest.approx(2 / (1 / model(2, 0, 1) + 1 / model(2, 0, 13)), rel=1e-8)


def test_mid_fine_is_the_period_midpoint():
    values = {(0, 5, 1): 4.0, (0, 5, 13): 2.0}
    assert tuning.mid_fine(values, 0, 5) == pytest.approx(1 / 0.375)


@pytest.mark.parametrize("order", [0, 1])
def test_band_nearest_four_gigahertz_in_either_order(order):
    low, high = (3.7, 3.7), (4.2, 4.2)
    first, second = (low, high) if order == 0 else (high, low)
    values = {(0, 64, 1): first[0], (0, 64, 13): first[1], (1, 64, 1): second[0], (1, 64, 13): second[1]}
    assert tuning.band_at_code(values, 4.0) == (1 if order == 0 else 0)


def test_visit_takes_band_three_when_none_reaches_the_top():
    values = {(b, k, n): 2.0 + b * 0.5 + (1.0 if k == 0 else 0) for b in range(4) for k in (0, 64) for n in (1, 13)}
    band, visit = tuning.highest_visit(values)
    assert band == 3
    assert visit == pytest.approx(4.5)


def test_four_gigahertz_outside_the_band_fails():
    values = {(0, k, n): 2.0 - 0.001 * k for k in (0, 64, 127) for n in (1, 13)}
    values.update({(0, k, 13): 1.99 - 0.001 * k for k in (0, 64, 127)})
    with pytest.raises(tuning.MeasureError, match="outside"):
        tuning.code_at(values, 0, 4.0)


def test_missing_step_point_fails():
    values = tuning.read_tuning(CASES / "model.txt")
    del values[(1, 51, 7)]
    with pytest.raises(tuning.MeasureError, match="coarse 51"):
        tuning.figures(values)


# command line

def test_cli_prints_every_figure():
    result = run_cli("figures", "--table", CASES / "model.txt")
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {
        "f_low_ghz", "f_high_ghz", "band_overlap", "fine_span_steps", "band_4g", "code_4g",
        "step_4g_pct", "unit_4g_pct", "f_visit_ghz"}


def test_cli_steps_lists_the_points_around_the_code():
    result = run_cli("steps", "--table", CASES / "model.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:5] == ["1 51 7", "1 47 7", "1 47 4", "1 47 10", "1 43 7"]


def test_cli_target_gives_the_fine_code_for_four_gigahertz():
    # band 1, code 47 reaches 4 GHz at fine code 10 of the model
    result = run_cli("target", "--table", CASES / "model.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "47", "10"]


def test_fine_code_stays_inside_the_bank():
    values = {(0, 5, fine): 4.2 - 0.001 * fine for fine in (4, 7, 10)}
    assert tuning.fine_at(values, 0, 5, 4.0) == 15
    assert tuning.fine_at(values, 0, 5, 4.3) == 1


def test_fine_codes_that_speed_the_ring_fail():
    values = {(0, 5, fine): 4.0 + 0.001 * fine for fine in (4, 7, 10)}
    with pytest.raises(tuning.MeasureError, match="does not grow"):
        tuning.fine_at(values, 0, 5, 4.0)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "cannot read"), ("garbled.txt", "not a number"), ("twice.txt", "given twice")])
def test_cli_bad_table_fails(name, message):
    result = run_cli("figures", "--table", CASES / name)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_cli_measure_writes_the_table(tmp_path):
    out = tmp_path / "tuning.txt"
    result = run_cli("measure", CASES / "run", "--vth", 0.35, "--swing", 0.35, "--out", out)
    assert result.returncode == 0, result.stderr
    values = tuning.read_tuning(out)
    assert values[(0, 10, 1)] == pytest.approx(5.0, abs=1e-4)
    again = run_cli("measure", CASES / "run", "--vth", 0.35, "--swing", 0.35, "--out", out, "--append")
    assert again.returncode == 1
    assert "already in" in again.stderr


# static run: fine plates and drift

def static_record(path, f_early=4.0e9, f_late=4.0e9, unsettled_until=0.0, dip=0.0, plates=2, stop=12e-9):
    t = np.arange(0, stop, 1e-12)
    # frequency moves linearly from f_early to f_late over the record
    f = f_early + (f_late - f_early) * t / stop
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    outp = 0.35 + 0.35 * np.sin(phase)
    columns = [t, outp, 0.7 - outp]
    names = ["time", "v(outp)", "v(outn)"]
    for unit in range(plates):
        plate = np.where(outp > 0.35, outp, 0.0) if unit % 2 == 0 else np.zeros_like(t)
        plate = plate + np.where(t < unsettled_until, 0.05, 0.0) - np.where((t > 3e-9) & (t < 3.05e-9), dip, 0.0)
        columns.append(plate)
        names.append(f'"xdco.xfine.{"xlow" if unit % 2 else "xhigh"}[{unit // 2}].pl"')
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def test_settle_finds_the_cycle_after_the_plate_offset_ends(tmp_path):
    result = tuning.settle_figures(static_record(tmp_path / "s.txt", unsettled_until=5e-9), 0.35)
    # the offset ends at 5 ns, so the cycle holding it ends within one period after
    assert 4.95 <= result["plate_settle_ns"] <= 5.0 + 0.25 + 0.01
    settled = tuning.settle_figures(static_record(tmp_path / "t.txt"), 0.35)
    assert settled["plate_settle_ns"] < 0.5


def test_settle_reports_the_lowest_plate_voltage(tmp_path):
    result = tuning.settle_figures(static_record(tmp_path / "s.txt", dip=0.2), 0.35)
    assert result["plate_min_v"] == pytest.approx(-0.2, abs=1e-6)


def test_settle_drift_has_the_sign_and_size_of_the_frequency_change(tmp_path):
    rising = tuning.settle_figures(static_record(tmp_path / "r.txt", 4.0e9, 4.04e9), 0.35)
    falling = tuning.settle_figures(static_record(tmp_path / "f.txt", 4.04e9, 4.0e9), 0.35)
    # windows of 2 ns from 2 ns and the last 2 ns: 3/12 and 11/12 of the way
    expected = (4.0 + 0.04 * 11 / 12) / (4.0 + 0.04 * 3 / 12) - 1
    assert rising["drift_pct"] == pytest.approx(expected * 100, rel=0.1)
    assert falling["drift_pct"] < 0
    assert rising["f_early_ghz"] == pytest.approx(4.0 + 0.04 * 3 / 12, abs=0.005)


def test_settle_without_plates_or_record_fails(tmp_path):
    path = static_record(tmp_path / "s.txt", plates=0)
    with pytest.raises(tuning.MeasureError, match="no fine plate"):
        tuning.settle_figures(path, 0.35)
    with pytest.raises(tuning.MeasureError):
        tuning.settle_figures(tmp_path / "missing.txt", 0.35)
    result = run_cli("settle", CASES / "garbled.txt", "--vth", 0.35)
    assert result.returncode != 0
    short = static_record(tmp_path / "short.txt", stop=4e-9)
    with pytest.raises(tuning.MeasureError, match="too short"):
        tuning.settle_figures(short, 0.35)
