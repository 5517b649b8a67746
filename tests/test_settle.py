import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import bench  # noqa: E402
import settle  # noqa: E402

CASES = ROOT / "tests" / "cases" / "settle"
PERIOD = 4e-9
BAND = 10e-12
T0 = 100e-9

# the trajectory of errors.txt about the detector's zero, in ps; its last
# cycle outside 10 ps is 4 (12 ps) and the next is 6 ps, so the exit lies a
# third of a cycle after cycle 4
DECAY = [40, 32, 24, 16, 12, 6, 1, -4, -6, -5, -2, 1, 3, 2, -1, -3, -2, 1, 3, 2, -1, -3, -2, 1]
DECAY_SETTLE = (4 + 2 / 6) * PERIOD
OFFSET = 3.2e-12

# peaks within 0.2 ps of the band on either side, the last one outside at cycle 13
NEAR = [40, 30, 20, 12, 8, 2, -4, -9.9, -8, -10.1, -7, -9.85, -6, -10.15, -8, -9.8, -5, -2, 1, 3, 1, -2, -3, -1, 2]

# an undershoot of 5 ps at cycle 7 and a larger excursion of 7 ps on the first error's side
LOPSIDED = [30, 22, 14, 11, 6, 0.5, -3, -5, -4, -1, 3, 7, 4, 0, -2, -1, 1, 2, 0.5, -1]


def times_of(count, t0=T0):
    return t0 + PERIOD * np.arange(count)


def ps(values):
    return np.asarray(values, dtype=float) * 1e-12


def trajectory(values, t0=T0):
    return times_of(len(values), t0), ps(values), t0


def with_peak(peak):
    # exit at 3.5 cycles, then one later peak of the given size
    return trajectory([40, 30, 20, 12, 8, 2, -4, -peak, -4, -1, 2, 3, 1, -2, -3, -1, 2])


# settling time

def test_interpolated_exit_of_a_decay():
    result = settle.settle_time(times_of(len(DECAY)), ps(DECAY), BAND, T0)
    assert result.time == pytest.approx(DECAY_SETTLE, rel=1e-12)
    assert result.last_outside == 4
    assert not result.inside_from_start


def test_exit_counts_from_t0():
    result = settle.settle_time(times_of(len(DECAY)), ps(DECAY), BAND, T0 - 1e-9)
    assert result.time == pytest.approx(DECAY_SETTLE + 1e-9, rel=1e-12)


def test_first_error_outside_is_an_exit():
    values = [12, 6, -3, -5, -2, 1, 3, 1, -1]
    result = settle.settle_time(times_of(len(values)), ps(values), BAND, T0)
    assert result.time == pytest.approx(PERIOD / 3, rel=1e-12)
    assert result.last_outside == 0


def test_exit_moves_to_the_last_crossing_and_the_margin_fails():
    result = settle.settle_time(times_of(len(NEAR)), ps(NEAR), BAND, T0)
    assert result.time == pytest.approx((13 + 0.15 / 2.15) * PERIOD, rel=1e-9)
    comparison = settle.compare(trajectory(NEAR), trajectory(NEAR), 0.0, BAND)
    assert comparison.figures["settle_peak_margin_ps"] == pytest.approx(0.2, abs=1e-9)
    assert "settle_error_pct" not in comparison.figures
    assert "under 2 ps" in comparison.failure


def test_a_peak_falling_into_the_band_moves_the_exit_back_and_still_fails():
    near = list(NEAR)
    near[13] = -9.95
    result = settle.settle_time(times_of(len(near)), ps(near), BAND, T0)
    assert result.time == pytest.approx((9 + 0.1 / 3.1) * PERIOD, rel=1e-9)
    comparison = settle.compare(trajectory(near), trajectory(near), 0.0, BAND)
    assert comparison.figures["settle_peak_margin_ps"] == pytest.approx(0.05, abs=1e-9)
    assert comparison.failure is not None


def test_twice_the_slew_halves_the_exit():
    slow = [41 - 2 * k for k in range(21)] + [-3, 3] * 4
    fast = [41 - 4 * k for k in range(11)] + [-3, 3] * 4
    slow_time = settle.settle_time(times_of(len(slow)), ps(slow), BAND, T0).time
    fast_time = settle.settle_time(times_of(len(fast)), ps(fast), BAND, T0).time
    assert slow_time == pytest.approx(15.5 * PERIOD, rel=1e-12)
    assert fast_time == pytest.approx(slow_time / 2, rel=1e-12)


def test_a_mirrored_trajectory_settles_alike():
    upright = settle.settle_time(times_of(len(LOPSIDED)), ps(LOPSIDED), BAND, T0)
    mirrored = settle.settle_time(times_of(len(LOPSIDED)), -ps(LOPSIDED), BAND, T0)
    assert upright.time == pytest.approx(3.2 * PERIOD, rel=1e-12)
    assert mirrored.time == pytest.approx(upright.time, rel=1e-12)


def test_a_trajectory_that_ends_outside_has_not_settled():
    values = DECAY + [11]
    with pytest.raises(settle.MeasureError, match="not settled"):
        settle.settle_time(times_of(len(values)), ps(values), BAND, T0)


def test_a_trajectory_inside_from_the_start_takes_its_first_cycle_and_says_so():
    values = [8, 5, 1, -3, -4, -2, 1, 3, 2, -1]
    result = settle.settle_time(times_of(len(values), T0 + 0.5e-9), ps(values), BAND, T0)
    assert result.time == pytest.approx(0.5e-9)
    assert result.inside_from_start and result.last_outside is None
    inside = (times_of(len(values), T0 + 0.5e-9), ps(values), T0)
    comparison = settle.compare(trajectory(DECAY), inside, 0.0, BAND)
    assert comparison.figures["transistor_settle_ns"] == pytest.approx(0.5)
    assert any("transistor" in note and "never leaves" in note for note in comparison.notes)


def test_settle_time_rejects_bad_input():
    with pytest.raises(settle.MeasureError):
        settle.settle_time(times_of(3), ps([40, 8, 1]), 0.0, T0)
    with pytest.raises(settle.MeasureError):
        settle.settle_time(times_of(3)[::-1], ps([40, 8, 1]), BAND, T0)
    with pytest.raises(settle.MeasureError):
        settle.settle_time(times_of(1), ps([4]), BAND, T0)
    with pytest.raises(settle.MeasureError):
        settle.settle_time(times_of(3), ps([40, np.nan, 1]), BAND, T0)


# later peaks

def test_later_peaks_of_the_decay():
    errors = ps(DECAY)
    peaks = settle.later_peaks(errors, 4)
    assert list(peaks) == [8, 12, 15, 18, 21]


def test_the_first_cycle_after_the_exit_is_no_peak():
    # 9.9 ps right after the exit moves the exit smoothly, so it is no hazard
    values = [40, 20, 12, 9.9, 6, 2, -3, -4, -1, 2, 3, 1]
    peaks = settle.later_peaks(ps(values), 2)
    assert 3 not in peaks
    assert list(peaks) == [7, 10]


def test_the_last_cycle_counts_as_a_peak_when_rising():
    assert list(settle.later_peaks(ps([40, 12, 6, 2, 4]), 1)) == [4]


def test_no_later_peak_fails_the_comparison():
    # the undershoot lies outside the band, and the error only falls after it
    falling = [40, 20, 0, -12, -8, -6, -4, -2, -1]
    comparison = settle.compare(trajectory(falling), trajectory(DECAY), 0.0, BAND)
    assert "settle_error_pct" not in comparison.figures
    assert "no peak" in comparison.failure and "model" in comparison.failure
    assert "settle_peak_margin_ps" not in comparison.figures
    assert comparison.figures["model_undershoot_ps"] == pytest.approx(12.0)


def test_an_error_that_never_passes_zero_fails_the_comparison():
    one_sided = [40, 30, 20, 12, 8, 6, 4, 5, 3, 2]
    comparison = settle.compare(trajectory(DECAY), trajectory(one_sided), 0.0, BAND)
    assert "settle_error_pct" not in comparison.figures
    assert "transistor's undershoot" in comparison.failure
    assert "transistor_undershoot_ps" not in comparison.figures


@pytest.mark.parametrize("model, transistor, worse", [(6, 8.5, "transistor"), (8.5, 6, "model")])
def test_nearest_peak_of_either_trajectory_fails_in_both_orders(model, transistor, worse):
    comparison = settle.compare(with_peak(model), with_peak(transistor), 0.0, BAND)
    assert comparison.figures["settle_peak_margin_ps"] == pytest.approx(1.5, abs=1e-9)
    assert "settle_error_pct" not in comparison.figures
    assert comparison.failure.startswith(f"the {worse}'s peak")
    assert "cycle 7" in comparison.failure


@pytest.mark.parametrize("model, transistor", [(6, 7.5), (7.5, 6)])
def test_nearest_peak_of_either_trajectory_passes_in_both_orders(model, transistor):
    comparison = settle.compare(with_peak(model), with_peak(transistor), 0.0, BAND)
    assert comparison.figures["settle_peak_margin_ps"] == pytest.approx(2.5, abs=1e-9)
    assert comparison.failure is None
    assert comparison.figures["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)


# undershoot

def test_undershoot_and_its_cycle():
    assert settle.undershoot(ps(DECAY)) == (pytest.approx(6e-12), 8)


def test_undershoot_side_follows_the_first_error():
    # the 7 ps excursion lies on the first error's side, so it is no undershoot
    assert settle.undershoot(ps(LOPSIDED)) == (pytest.approx(5e-12), 7)
    assert settle.undershoot(-ps(LOPSIDED)) == (pytest.approx(5e-12), 7)
    upright = settle.compare(trajectory(LOPSIDED), trajectory(LOPSIDED), 0.0, BAND).figures
    values = [-value for value in LOPSIDED]
    mirrored = settle.compare(trajectory(values), trajectory(values), 0.0, BAND).figures
    assert mirrored == pytest.approx(upright)


def test_undershoot_needs_a_side_and_a_crossing():
    with pytest.raises(settle.MeasureError):
        settle.undershoot(ps([0, 3, -2]))
    with pytest.raises(settle.MeasureError):
        settle.undershoot(ps([40]))
    with pytest.raises(settle.MeasureError, match="never passes zero"):
        settle.undershoot(ps([40, 20, 8, 3, 1, 2, 1]))


# the detector's zero

def test_errors_are_read_about_the_detector_offset():
    offset = 3.2
    about_zero = settle.compare(trajectory(DECAY), trajectory(DECAY), 0.0, BAND).figures
    shifted = [value + offset for value in DECAY]
    figures = settle.compare(trajectory(shifted), trajectory(shifted), offset * 1e-12, BAND).figures
    assert figures == pytest.approx(about_zero)
    assert figures["transistor_undershoot_ps"] == pytest.approx(6.0)
    assert figures["transistor_settle_ns"] == pytest.approx(DECAY_SETTLE * 1e9)

    # read about the pins instead, the exit and the undershoot both move
    pins = settle.compare(trajectory(shifted), trajectory(shifted), 0.0, BAND).figures
    assert pins["transistor_undershoot_ps"] == pytest.approx(6.0 - offset)
    assert pins["transistor_settle_ns"] == pytest.approx((4 + 5.2 / 6.0) * PERIOD * 1e9)


def test_figures_of_a_comparison():
    model = [40, 33, 26, 19, 13, 7, 1, -5, -7, -4, -1, 2, 4, 1, -2, -3, -1, 2, 3, 1, -2, -3, -1, 2]
    comparison = settle.compare(trajectory(model, 200e-9), trajectory(DECAY), 0.0, BAND)
    figures = comparison.figures
    assert comparison.failure is None
    assert figures["model_settle_ns"] == pytest.approx(4.5 * PERIOD * 1e9)
    assert figures["transistor_settle_ns"] == pytest.approx(DECAY_SETTLE * 1e9)
    assert figures["settle_error_pct"] == pytest.approx(100.0 / 26)
    assert figures["settle_band_ps"] == pytest.approx(10.0)
    assert figures["settle_peak_margin_ps"] == pytest.approx(3.0)
    assert (figures["model_undershoot_ps"], figures["model_undershoot_cycle"]) == (pytest.approx(7.0), 8)
    assert (figures["transistor_undershoot_ps"], figures["transistor_undershoot_cycle"]) == (pytest.approx(6.0), 8)


def test_settle_error_in_both_orders():
    assert settle.settle_error_pct(60e-9, 50e-9) == pytest.approx(20.0)
    assert settle.settle_error_pct(40e-9, 50e-9) == pytest.approx(20.0)
    assert settle.settle_error_pct(50e-9, 40e-9) == pytest.approx(25.0)
    with pytest.raises(settle.MeasureError):
        settle.settle_error_pct(50e-9, 0.0)


# the step and the record

def test_from_step_drops_earlier_cycles_and_keeps_the_step():
    times = times_of(5, T0 - 2 * PERIOD) + 3e-12
    times, errors = settle.from_step(times, ps([1, -1, 40, 30, 20]), T0, PERIOD)
    assert list(errors * 1e12) == pytest.approx([40, 30, 20])
    assert times[0] == pytest.approx(T0 + 3e-12)


def test_from_step_without_the_step_fails():
    with pytest.raises(settle.MeasureError, match="half a reference period"):
        settle.from_step(times_of(5, T0 + 0.6 * PERIOD), ps([40, 30, 20, 10, 5]), T0, PERIOD)
    with pytest.raises(settle.MeasureError):
        settle.from_step(times_of(5, T0 - 10 * PERIOD), ps([40, 30, 20, 10, 5]), T0, PERIOD)


def test_errors_record_is_read():
    times, errors = settle.read_errors(CASES / "errors.txt")
    assert times == pytest.approx(times_of(len(DECAY)))
    assert errors == pytest.approx(ps(DECAY) + OFFSET)


@pytest.mark.parametrize("name", [
    "missing.txt", "errors_bad_row.txt", "errors_short_row.txt", "errors_no_error_column.txt",
    "errors_no_header.txt", "errors_cycle_gap.txt", "errors_time_backwards.txt", "errors_one_row.txt",
])
def test_missing_or_garbled_errors_record_fails(name):
    with pytest.raises(settle.MeasureError):
        settle.read_errors(CASES / name)


# the model bench's settle command, with the model run replaced

def model_trajectory(values):
    calls = []

    def phase_step(work, params_path, params, band, coarse, code, fref, phase, cycles):
        calls.append({"phase": phase, "detector": json.loads(pathlib.Path(params_path).read_text())["detector"]})
        start = 200e-9
        # the model loses 4 ps before its first decision
        errors = ps(values) + OFFSET
        errors[0] = phase - 4e-12
        return start, start + PERIOD * np.arange(len(values)), errors

    return calls, phase_step


MODEL = [40, 33, 26, 19, 13, 7, 1, -5, -7, -4, -1, 2, 4, 1, -2, -3, -1, 2, 3, 1, -2, -3, -1, 2]


def settle_args(tmp_path, **changes):
    options = {
        "--corner": "tt", "--band": "1", "--coarse": "41", "--units": "9",
        "--freq": "4.003843e9", "--freq-next": "3.999283e9", "--code": "9.9521",
        "--phase": "40e-12", "--cycles": "24", "--detector": CASES / "detector.log",
        "--settle-band": "10e-12", "--transistor-errors": CASES / "errors.txt", "--t0": "100e-9",
        "--work": tmp_path,
    }
    options.update(changes)
    return ["settle"] + [str(item) for pair in options.items() if pair[1] is not None for item in pair]


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_settle_command_places_the_model_and_reads_about_the_detector_zero(tmp_path, monkeypatch, capsys):
    calls, phase_step = model_trajectory(MODEL)
    monkeypatch.setattr(bench, "phase_step", phase_step)
    assert bench.main(settle_args(tmp_path)) == 0
    figures = printed(capsys.readouterr().out)

    # placed again so that its first error is the transistor loop's 43.2 ps
    assert [call["phase"] for call in calls] == pytest.approx([40e-12, 47.2e-12])
    assert calls[0]["detector"] == pytest.approx({"offset_s": 3.2e-12, "window_s": 0.6e-12, "delay_s": 61e-12})
    assert figures["model_err_first_ps"] == pytest.approx(43.2)
    assert figures["model_settle_ns"] == pytest.approx(18.0)
    assert figures["transistor_settle_ns"] == pytest.approx(DECAY_SETTLE * 1e9, rel=1e-5)
    assert figures["settle_error_pct"] == pytest.approx(100.0 / 26, rel=1e-5)
    assert figures["settle_peak_margin_ps"] == pytest.approx(3.0, rel=1e-5)
    assert figures["settle_band_ps"] == pytest.approx(10.0)
    assert figures["model_undershoot_ps"] == pytest.approx(7.0, rel=1e-5)
    assert figures["model_undershoot_cycle"] == 8
    assert figures["transistor_undershoot_ps"] == pytest.approx(6.0, rel=1e-5)
    assert figures["transistor_undershoot_cycle"] == 8
    assert (tmp_path / "settle_errors.txt").read_text().startswith("cycle t_ref_ns error_ps\n0 200.000000 43.2000\n")


def test_settle_command_omits_the_error_near_the_band(tmp_path, monkeypatch, capsys):
    values = list(MODEL)
    values[12] = 9.0
    calls, phase_step = model_trajectory(values)
    monkeypatch.setattr(bench, "phase_step", phase_step)
    assert bench.main(settle_args(tmp_path)) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert "settle_error_pct" not in figures
    assert figures["settle_peak_margin_ps"] == pytest.approx(1.0, rel=1e-5)
    assert "settle_error_pct omitted" in output.err and "model's peak" in output.err


@pytest.mark.parametrize("changes", [
    {"--transistor-errors": CASES / "missing.txt"},
    {"--transistor-errors": CASES / "errors_bad_row.txt"},
    {"--transistor-errors": CASES / "errors_no_error_column.txt"},
    {"--detector": CASES / "missing.log"},
    {"--detector": CASES / "errors.txt"},
    {"--t0": "90e-9"},
    {"--settle-band": "0"},
])
def test_settle_command_fails_on_bad_input_before_the_model_runs(tmp_path, monkeypatch, capsys, changes):
    calls, phase_step = model_trajectory(MODEL)
    monkeypatch.setattr(bench, "phase_step", phase_step)
    assert bench.main(settle_args(tmp_path, **changes)) == 1
    assert calls == []
    output = capsys.readouterr()
    assert output.out == "" and "error" in output.err


@pytest.mark.parametrize("option", ["--detector", "--settle-band", "--transistor-errors", "--t0"])
def test_settle_command_needs_its_inputs(tmp_path, option):
    with pytest.raises(SystemExit):
        bench._parser().parse_args(settle_args(tmp_path, **{option: None}))
