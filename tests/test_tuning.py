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


# static run: fine plates before the code step

def static_record(path, unsettled_until=0.0, dip=0.0, plates=2, stop=12e-9, late_offset_from=None):
    t = np.arange(0, stop, 1e-12)
    outp = 0.35 + 0.35 * np.sin(2 * np.pi * 4.0e9 * t)
    columns = [t, outp, 0.7 - outp]
    names = ["time", "v(outp)", "v(outn)"]
    for unit in range(plates):
        plate = np.where(outp > 0.35, outp, 0.0) if unit % 2 == 0 else np.zeros_like(t)
        plate = plate + np.where(t < unsettled_until, 0.05, 0.0) - np.where((t > 3e-9) & (t < 3.05e-9), dip, 0.0)
        if late_offset_from is not None:
            plate = plate + np.where(t > late_offset_from, 0.05, 0.0)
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


def test_settle_reads_only_the_cycles_before_the_step(tmp_path):
    # the plates move again at the code step, 8 ns in; judged over the whole
    # record they would settle only at its end
    path = static_record(tmp_path / "s.txt", late_offset_from=8e-9)
    assert tuning.settle_figures(path, 0.35)["plate_settle_ns"] > 8.0
    assert tuning.settle_figures(path, 0.35, before=8e-9)["plate_settle_ns"] < 0.5


def test_settle_reports_the_lowest_plate_voltage_after_the_step_too(tmp_path):
    result = tuning.settle_figures(static_record(tmp_path / "s.txt", dip=0.2), 0.35, before=2.5e-9)
    assert result["plate_min_v"] == pytest.approx(-0.2, abs=1e-6)


def test_settle_without_plates_or_record_fails(tmp_path):
    path = static_record(tmp_path / "s.txt", plates=0)
    with pytest.raises(tuning.MeasureError, match="no fine plate"):
        tuning.settle_figures(path, 0.35)
    with pytest.raises(tuning.MeasureError):
        tuning.settle_figures(tmp_path / "missing.txt", 0.35)
    result = run_cli("settle", CASES / "garbled.txt", "--vth", 0.35)
    assert result.returncode != 0
    with pytest.raises(tuning.MeasureError, match="need 8"):
        tuning.settle_figures(static_record(tmp_path / "short.txt"), 0.35, before=1.5e-9)


# creep run

def test_creep_start_is_the_nearest_code_with_every_off_bit_on():
    assert tuning.creep_start(63) == 64
    assert tuning.creep_start(49) == 78
    assert tuning.creep_start(69) == 63
    for coarse in range(127):
        start = tuning.creep_start(coarse)
        assert start != coarse and (~coarse & 127) & ~start == 0


def test_creep_start_of_a_full_code_fails():
    with pytest.raises(tuning.MeasureError, match="no bit off"):
        tuning.creep_start(127)


def creep_record(path, moves, f0=4.0e9, length=0.75e-9, first=1.0e-9, count=12):
    # moves: (window index, relative frequency step) from that window on
    dt = 1e-12
    t = np.arange(0, first + (count + 1) * length, dt)
    f = np.full_like(t, f0)
    for index, move in moves:
        f[t >= first + index * length] += f0 * move
    outp = 0.35 + 0.35 * np.sin(2 * np.pi * np.cumsum(f) * dt)
    np.savetxt(path.with_suffix(".txt"), np.column_stack([t, outp, 0.7 - outp]),
               header="time v(outp) v(outn)", comments="")
    with open(path.with_suffix(".schedule"), "w") as handle:
        handle.write("band coarse fine start stop\n")
        for index in range(count):
            start = first + index * length
            handle.write(f"1 47 7 {start:.6e} {start + length:.6e}\n")
    return path


def model_unit():
    return 100 * (model(1, 47, 4) - model(1, 47, 10)) / 6 / model(1, 47, 7)


def test_creep_known_answer(tmp_path):
    # half a unit up for the fourth window alone
    unit = model_unit() / 100
    run = creep_record(tmp_path / "c", [(3, 0.5 * unit), (4, -0.5 * unit)])
    result = tuning.creep_figures(run.with_suffix(".txt"), run.with_suffix(".schedule"), CASES / "model.txt", 0.35, 0.35)
    assert result["creep_units"] == pytest.approx(0.5, abs=0.005)
    assert result["creep_move_units"] == pytest.approx(0.5, abs=0.005)
    assert result["creep_at_ns"] == pytest.approx(1.0 + 3 * 0.75, abs=1e-6)
    assert result["creep_first_ghz"] == pytest.approx(4.0, abs=1e-5)


def test_creep_of_a_steady_ring_is_nil(tmp_path):
    run = creep_record(tmp_path / "c", [])
    result = tuning.creep_figures(run.with_suffix(".txt"), run.with_suffix(".schedule"), CASES / "model.txt", 0.35, 0.35)
    assert result["creep_units"] < 0.002


@pytest.mark.parametrize("order", [0, 1])
def test_creep_takes_the_largest_move_in_either_order(tmp_path, order):
    unit = model_unit() / 100
    # +0.3 unit in window 2 and -0.6 unit in window 5, or the reverse order
    first, second = (0.3, -0.6) if order == 0 else (-0.6, 0.3)
    moves = [(2, first * unit), (3, -first * unit), (5, second * unit), (6, -second * unit)]
    run = creep_record(tmp_path / "c", moves)
    result = tuning.creep_figures(run.with_suffix(".txt"), run.with_suffix(".schedule"), CASES / "model.txt", 0.35, 0.35)
    assert result["creep_move_units"] == pytest.approx(-0.6, abs=0.006)
    assert result["creep_units"] == pytest.approx(0.6, abs=0.006)
    assert result["creep_at_ns"] == pytest.approx(1.0 + (5 if order == 0 else 2) * 0.75, abs=1e-6)


def test_creep_with_a_bad_schedule_fails(tmp_path):
    run = creep_record(tmp_path / "c", [])
    data = run.with_suffix(".txt")
    lines = run.with_suffix(".schedule").read_text().splitlines()
    cases = {
        "order": [lines[0], lines[2], lines[1]],
        "one": lines[:2],
        "codes": [lines[0], lines[1], lines[2].replace("1 47 7", "1 48 7")],
    }
    messages = {"order": "out of order", "one": "need two", "codes": "more than one code"}
    for name, text in cases.items():
        schedule = tmp_path / f"{name}.schedule"
        schedule.write_text("\n".join(text) + "\n")
        with pytest.raises(tuning.MeasureError, match=messages[name]):
            tuning.creep_figures(data, schedule, CASES / "model.txt", 0.35, 0.35)


def test_creep_with_missing_or_garbled_input_fails(tmp_path):
    run = creep_record(tmp_path / "c", [])
    data, schedule = run.with_suffix(".txt"), run.with_suffix(".schedule")
    with pytest.raises(tuning.MeasureError, match="cannot read"):
        tuning.creep_figures(tmp_path / "absent.txt", schedule, CASES / "model.txt", 0.35, 0.35)
    with pytest.raises(tuning.MeasureError, match="not a number"):
        tuning.creep_figures(CASES / "garbled.txt", schedule, CASES / "model.txt", 0.35, 0.35)
    with pytest.raises(tuning.MeasureError, match="not a number"):
        tuning.creep_figures(data, CASES / "garbled.schedule", CASES / "model.txt", 0.35, 0.35)
    values = tuning.read_tuning(CASES / "model.txt")
    del values[(1, 47, 4)]
    table = tmp_path / "table.txt"
    tuning.write_tuning(table, [key + (value,) for key, value in values.items()])
    with pytest.raises(tuning.MeasureError, match="no frequency"):
        tuning.creep_figures(data, schedule, table, 0.35, 0.35)


def test_cli_creep_point_and_creep(tmp_path):
    result = run_cli("creep-point", "--table", CASES / "model.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "47", "7", "80"]

    run = creep_record(tmp_path / "c", [(4, -0.25 * model_unit() / 100)])
    result = run_cli("creep", run, "--table", CASES / "model.txt", "--vth", 0.35, "--swing", 0.35)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["creep_move_units"] == pytest.approx(-0.25, abs=0.005)
    bad = run_cli("creep", tmp_path / "absent", "--table", CASES / "model.txt", "--vth", 0.35, "--swing", 0.35)
    assert bad.returncode == 1
    assert bad.stdout == ""
