import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import bench  # noqa: E402
import ring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# the case table holds T = (200 + 0.5 coarse + 0.25 fine) ps in band 1, twice that in band 0
def period(band, coarse, fine):
    return (200e-12 + 0.5e-12 * coarse + 0.25e-12 * fine) * (2 if band == 0 else 1)


def test_tuning_table_gives_the_periods_and_the_4ghz_point():
    table, lock = bench.tuning_table(bench.read_tuning(CASES / "tuning.txt"))
    assert lock == (1, 96)
    tuning = ring.Tuning(table)
    for band, coarse, fine in ((1, 0, 1), (1, 64, 13), (0, 127, 5), (1, 96, 8), (1, 45, 3)):
        assert tuning.period(band, coarse, fine) == pytest.approx(period(band, coarse, fine), rel=1e-6)


def test_lock_point_fine_code_and_unit():
    table, (band, coarse) = bench.tuning_table(bench.read_tuning(CASES / "tuning.txt"))
    point = bench.lock_point(table, band, coarse)
    # 248 ps at fine code 0 and 0.25 ps a unit put 4 GHz at fine code 8
    assert point["fine"] == pytest.approx(8.0, abs=1e-3)
    assert point["unit_rel"] == pytest.approx(0.25 / 250.0, rel=1e-3)


def test_lock_point_outside_the_fine_range_fails():
    table, _ = bench.tuning_table(bench.read_tuning(CASES / "tuning.txt"))
    with pytest.raises(bench.BenchError):
        bench.lock_point(table, 1, 32)


def test_tuning_without_the_4ghz_points_fails():
    with pytest.raises(bench.BenchError):
        bench.tuning_table(bench.read_tuning(CASES / "tuning_no_steps.txt"))


@pytest.mark.parametrize("name", ["tuning_garbled.txt", "missing.txt"])
def test_garbled_or_missing_tuning_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_tuning(CASES / name)


def test_detector_offset_window_and_delay():
    detector = bench.read_detector(CASES / "detector.log")
    assert detector["offset_s"] == pytest.approx(0.75e-12)
    assert detector["window_s"] == pytest.approx(0.5e-12)
    assert detector["delay_s"] == pytest.approx(62.5e-12)


@pytest.mark.parametrize("name", ["detector_garbled.log", "detector_short.log", "missing.log"])
def test_garbled_short_or_missing_detector_log_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_detector(CASES / name)


def test_settle_error_in_both_orders():
    assert bench.settle_error_pct(60e-9, 50e-9) == pytest.approx(20.0)
    assert bench.settle_error_pct(40e-9, 50e-9) == pytest.approx(20.0)
    assert bench.settle_error_pct(50e-9, 40e-9) == pytest.approx(25.0)
    with pytest.raises(bench.BenchError):
        bench.settle_error_pct(50e-9, 0.0)


TREF = 4e-9
WAIT_REF, SEARCH, ACQUIRE, CHECK, EVALUATE, STEADY, LOCKED = range(7)


def start_record(*segments, locked=True):
    """Sequencer changes of a start from (state, band window, reference cycles) after 10 cycles."""
    t = 10 * TREF
    changes = []
    for state, band_window, cycles in segments:
        changes.append([t, state, band_window])
        t += cycles * TREF
    if locked:
        changes.append([t, LOCKED, 0])
    return changes, t


SEARCHED = ((WAIT_REF, 0, 2), (SEARCH, 1, 60), (SEARCH, 0, 350))
CHECKED = ((ACQUIRE, 0, 96), (CHECK, 0, 69), (EVALUATE, 0, 1))


def test_start_phases_known_answer():
    changes, end = start_record(*SEARCHED, *CHECKED, (STEADY, 0, 200))
    figures = bench.start_phases(changes, end, 1 / TREF)
    assert figures["lock_cycles_start"] == pytest.approx(12)
    assert figures["lock_cycles_band"] == pytest.approx(60)
    assert figures["lock_cycles_coarse"] == pytest.approx(350)
    assert figures["lock_cycles_acquire"] == pytest.approx(96)
    assert figures["lock_cycles_check"] == pytest.approx(70)
    assert figures["lock_cycles_count"] == pytest.approx(200)
    assert figures["lock_coarse_moves"] == 0
    assert figures["lock_restarts"] == 0
    # the phases add up to the lock time, in reference cycles and not twice or half of them
    total = sum(v for k, v in figures.items() if k.startswith("lock_cycles_"))
    assert total == pytest.approx(end / TREF)


def test_start_phases_count_a_coarse_move_and_a_restart():
    changes, end = start_record(*SEARCHED, *CHECKED, *CHECKED, (STEADY, 0, 200))
    figures = bench.start_phases(changes, end, 1 / TREF)
    assert figures["lock_coarse_moves"] == 1
    assert figures["lock_restarts"] == 0
    assert figures["lock_cycles_acquire"] == pytest.approx(192)
    assert figures["lock_cycles_check"] == pytest.approx(140)

    changes, end = start_record(*SEARCHED, *CHECKED, (SEARCH, 1, 40), (SEARCH, 0, 60), *CHECKED, (STEADY, 0, 64))
    figures = bench.start_phases(changes, end, 1 / TREF)
    assert figures["lock_restarts"] == 1
    assert figures["lock_coarse_moves"] == 0
    assert figures["lock_cycles_band"] == pytest.approx(100)
    assert figures["lock_cycles_coarse"] == pytest.approx(410)


@pytest.mark.parametrize("garble", ["empty", "short", "backwards", "unknown state"])
def test_start_phases_garbled_fails(garble):
    changes, end = start_record(*SEARCHED, *CHECKED, (STEADY, 0, 200))
    if garble == "empty":
        changes = []
    elif garble == "short":
        changes[3] = changes[3][:2]
    elif garble == "backwards":
        changes[3][0], changes[4][0] = changes[4][0], changes[3][0]
    else:
        changes[3][1] = 12
    with pytest.raises(bench.BenchError):
        bench.start_phases(changes, end, 1 / TREF)


def lock_result(lock_s):
    """A start whose lock count lasts until lock_s, or until the run limit without a lock."""
    end = bench.LOCK_LIMIT if lock_s is None else lock_s
    changes, _ = start_record(*SEARCHED, *CHECKED, (STEADY, 0, end / TREF - 588), locked=lock_s is not None)
    return {"lock_s": lock_s, "time_s": end, "cal_fail": 0, "phases": changes}


@pytest.mark.parametrize("order", [(3e-6, 4.5e-6, None), (None, 4.5e-6, 3e-6)])
def test_lock_figures_take_the_worst_start_and_count_the_unlocked(order):
    results = iter(order)

    def runner(*args, **kwargs):
        return lock_result(next(results))

    figures = bench.lock_figures("unused", "unused", 250e6, 3, runner=runner)
    assert figures["lock_us"] == pytest.approx(bench.LOCK_LIMIT * 1e6)
    assert figures["lock_starts_unlocked"] == 1
    assert figures["lock_median_us"] == pytest.approx(4.5)
    assert figures["lock_worst_start"] == order.index(None)


def test_lock_figures_worst_of_locked_starts_in_both_orders():
    for order in ((3e-6, 4.5e-6), (4.5e-6, 3e-6)):
        results = iter(order)
        figures = bench.lock_figures("unused", "unused", 250e6, 2,
                                     runner=lambda *a, **k: lock_result(next(results)))
        assert figures["lock_us"] == pytest.approx(4.5)
        assert figures["lock_starts_unlocked"] == 0
        # the phases are those of the worst start, 1125 cycles in all
        assert figures["lock_cycles_count"] == pytest.approx(1125 - 588)
        assert figures["lock_worst_start"] == order.index(4.5e-6)


def test_lock_figures_need_the_phases():
    with pytest.raises(bench.BenchError):
        bench.lock_figures("unused", "unused", 250e6, 1, runner=lambda *a, **k: {"lock_s": 3e-6, "cal_fail": 0})


def test_therm_sweep_raises_the_reference_by_the_shift_in_units():
    params = {"lock": {"unit_rel": 0.001, "fine": 8.1}}
    asked = []

    def runner(fref, name):
        asked.append(fref)
        return 10e-12

    bench.therm_sweep(params, 250e6, 4, runner)
    # a quarter unit a step, upward: a faster ring, a lower fine code
    assert asked == pytest.approx([250e6, 250e6 * 1.00025, 250e6 * 1.0005, 250e6 * 1.00075])


@pytest.mark.parametrize("values", [(5e-12, 20e-12), (20e-12, 5e-12)])
def test_therm_sweep_best_and_worst_in_both_orders(values):
    results = iter(values)
    figures = bench.therm_sweep({"lock": {"unit_rel": 0.001, "fine": 8.1}}, 250e6, 2,
                                lambda fref, name: next(results))
    assert figures["dj_therm_best_ps"] == pytest.approx(5.0)
    assert figures["dj_therm_worst_ps"] == pytest.approx(20.0)
    assert figures["dj_therm_shift_0_ps"] == pytest.approx(values[0] * 1e12)


def test_therm_sweep_needs_two_shifts():
    with pytest.raises(bench.BenchError):
        bench.therm_sweep({"lock": {"unit_rel": 0.001, "fine": 8.1}}, 250e6, 1, lambda fref, name: 0.0)


def test_therm_sweep_command_fails_without_a_lock_point(tmp_path):
    params = tmp_path / "params.json"
    params.write_text("{}")
    assert bench.main(["therm-sweep", "--params", str(params), "--work", str(tmp_path)]) != 0


def test_ring_edges_from_phase_points():
    # four cycles at 250 ps, then four at 260 ps
    points = [(0.0, 0.0), (4.0, 1e-9), (8.0, 2.04e-9)]
    edges = bench.ring_edges(points)
    assert len(edges) == 9
    assert edges[2] == pytest.approx(0.5e-9)
    assert edges[6] == pytest.approx(1.52e-9)


def test_white_fm_sigma_known_answer():
    # S_x = c / f^2 gives Var = 2 pi^2 c tau
    assert ring.white_fm_sigma(1e-18, 1e-9) == pytest.approx(math.sqrt(2 * math.pi ** 2 * 1e-27))


def test_tuning_rejects_a_fine_bank_that_speeds_the_ring():
    with pytest.raises(ring.ParameterError):
        ring.Tuning({"1": {"coarse": [0, 64], "t_fine1": [2e-10, 2.2e-10], "t_fine13": [1.9e-10, 2.3e-10]}})


SETTLE_CASES = ROOT / "tests" / "cases" / "settle"


def settle_args(tmp_path, code="9.7720"):
    # loop run A at tt (loop bench at 2 ps, schematic, with the held sum
    # registered): dithered pair 4.002415 and 3.997550 GHz at applied codes
    # 9.2759 and 10.2759, read at fine 9 and 10, first reference edge at 7.679679 ns
    return bench._parser().parse_args([
        "settle", "--corner", "tt", "--band", "1", "--coarse", "45", "--units", "9",
        "--freq", "4.003759e9", "--freq-next", "3.998891e9", "--code", code,
        "--phase", "40e-12", "--cycles", "36",
        "--detector", str(SETTLE_CASES / "detector_tt.log"), "--settle-band", "15e-12",
        "--transistor-errors", str(SETTLE_CASES / "run_a_tt.txt"), "--t0", "7.679679e-9",
        "--work", str(tmp_path)])


def test_model_settles_like_loop_run_a(tmp_path):
    figures = bench._settle(settle_args(tmp_path))
    assert figures["settle_peak_margin_ps"] >= 2.0
    assert figures["settle_error_pct"] <= 20.0
    errors = np.loadtxt(tmp_path / "settle_errors.txt", skiprows=1)
    assert errors[0, 2] > 30.0
    assert np.all(np.abs(errors[-8:, 2]) <= 15.0)


def test_model_starts_from_the_measured_first_error(tmp_path):
    # run A's record starts at 39.9787 ps at the pins
    figures = bench._settle(settle_args(tmp_path))
    assert figures["model_err_first_ps"] == pytest.approx(39.9787, abs=0.3)
    assert figures["model_undershoot_ps"] > 0


def test_tracking_gains_match_the_logic():
    # the model's loop transfer uses the tracking gear's own gains, which the RTL sets
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    kp = int(re.search(r"TRK_KP_SHIFT\s*=\s*4'd(\d+)", text).group(1))
    ki = int(re.search(r"TRK_KI_SHIFT\s*=\s*4'd(\d+)", text).group(1))
    assert (kp, ki) == (bench.TRACK_KP_SHIFT, bench.TRACK_KI_SHIFT)
    settle = int(re.search(r"SETTLE_UPDATES\s*=\s*(\d+)", text).group(1))
    assert settle == bench.SETTLE_UPDATES
    floor = int(re.search(r"THERM_KP_SHIFT\s*=\s*4'd(\d+)", text).group(1))
    assert floor == bench.THERM_KP_SHIFT
    assert "assign kp_applied = mode && kp_gear > THERM_KP_SHIFT ? THERM_KP_SHIFT : kp_gear;" in text


# gear shift walk

def walk_record(errors, shift_index, period=4e-9):
    times = np.arange(len(errors)) * period
    return times, np.asarray(errors, dtype=float), times[shift_index] - period / 4


def test_gear_walk_of_a_ramp():
    # errors rise 0.1 ps a cycle from the shift at cycle 20, and the windows of 16
    # start 16 to 99 cycles after it, so the last reads the mean of 99 to 114
    errors = np.zeros(200)
    errors[20:] = 0.1e-12 * np.arange(180)
    times, errors, shift = walk_record(errors, 20)
    walk = bench.gear_walk(times, errors, shift, 0.0, 100)
    assert walk * 1e12 == pytest.approx(10.65, rel=1e-9)
    assert bench.gear_walk(times, -errors, shift, 0.0, 100) * 1e12 == pytest.approx(10.65, rel=1e-9)


def test_gear_walk_is_read_about_the_detector_offset():
    times, errors, shift = walk_record(np.full(200, 1.5e-12), 20)
    assert bench.gear_walk(times, errors, shift, 1.5e-12, 100) * 1e12 == pytest.approx(0.0, abs=1e-9)
    assert bench.gear_walk(times, errors, shift, -1.5e-12, 100) * 1e12 == pytest.approx(3.0, rel=1e-9)


def test_gear_walk_leaves_out_the_pull_in_and_what_came_before():
    errors = np.zeros(200)
    errors[:20] = 30e-12
    errors[20:36] = np.linspace(-8e-12, 0.0, 16)
    times, errors, shift = walk_record(errors, 20)
    assert bench.gear_walk(times, errors, shift, 0.0, 100) * 1e12 == pytest.approx(0.0, abs=1e-9)
    errors[110] = 16e-12
    assert bench.gear_walk(times, errors, shift, 0.0, 100) * 1e12 == pytest.approx(1.0, rel=1e-9)
    # a peak past the last window is not the walk's
    errors[110] = 0.0
    errors[150] = 16e-12
    assert bench.gear_walk(times, errors, shift, 0.0, 100) * 1e12 == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift_index, span", [(0, 100), (150, 100), (20, 10), (20, 300)])
def test_gear_walk_without_the_cycles_it_needs_fails(shift_index, span):
    times, errors, shift = walk_record(np.zeros(200), shift_index)
    if shift_index == 0:
        shift = -1.0
    with pytest.raises(bench.BenchError):
        bench.gear_walk(times, errors, shift, 0.0, span)


def test_gear_walk_of_garbled_records_fails():
    times, errors, shift = walk_record(np.zeros(200), 20)
    with pytest.raises(bench.BenchError):
        bench.gear_walk(times[:-1], errors, shift, 0.0, 100)
    errors[50] = np.nan
    with pytest.raises(bench.BenchError):
        bench.gear_walk(times, errors, shift, 0.0, 100)


def test_walk_figures_need_locked_starts_with_their_edges():
    with pytest.raises(bench.BenchError):
        bench.walk_figures([], 250e6, 0.0)
    with pytest.raises(bench.BenchError):
        bench.walk_figures([{"lock_s": None, "release_s": 0.0}], 250e6, 0.0)
    with pytest.raises(bench.BenchError):
        bench.walk_figures([{"lock_s": 3e-6, "release_s": 20e-9}], 250e6, 0.0)
