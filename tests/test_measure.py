import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "tb" / "measure.py"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

PERIOD = 4e-9
RAMP = 20e-12
VDD = 0.7
VTH = 0.35


def time_grid(stop, seed, shortest=0.3e-12, longest=1.0e-12):
    # uneven steps, so no edge lands on a sample
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 1)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def square(times, rises, high_time):
    corners = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high_time
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD)]
        corners += [(fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
    corner_times, corner_values = zip(*corners)
    return np.interp(times, corner_times, corner_values)


def loop_signals(delays, fb_high=PERIOD / 2, seed=1):
    ref_rises = 1e-9 + PERIOD * np.arange(len(delays))
    times = time_grid(ref_rises[-1] + PERIOD, seed)
    ref = square(times, ref_rises, PERIOD / 2)
    fb = square(times, ref_rises + np.asarray(delays), fb_high)
    return times, ref, fb


def errors_of(times, ref, fb, edge="rise"):
    ref_edges = measure.crossings(times, ref, VTH, edge)
    fb_edges = measure.crossings(times, fb, VTH, edge)
    return measure.phase_errors(ref_edges, fb_edges, PERIOD)


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


LOOP_ARGS = ["loop", "--data", CASES / "loop.txt", "--ref", "xtop.ref_b", "--fb", "xtop.fb", "--vth", VTH, "--tref", PERIOD]


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# phase error

def test_lagging_feedback_gives_its_delay():
    times, ref, fb = loop_signals([7e-12] * 10)
    ref_times, errors = errors_of(times, ref, fb)
    assert len(errors) == 10
    assert np.allclose(ref_times, 1e-9 + PERIOD * np.arange(10), rtol=0, atol=0.05e-12)
    assert np.allclose(errors, 7e-12, rtol=0, atol=0.05e-12)


def test_leading_feedback_gives_negative_error():
    times, ref, fb = loop_signals([-7e-12] * 10)
    _, errors = errors_of(times, ref, fb)
    assert np.allclose(errors, -7e-12, rtol=0, atol=0.05e-12)


def test_falling_edges_give_another_answer():
    times, ref, fb = loop_signals([7e-12] * 10, fb_high=1.5e-9)
    _, rising = errors_of(times, ref, fb, "rise")
    _, falling = errors_of(times, ref, fb, "fall")
    assert np.allclose(rising, 7e-12, rtol=0, atol=0.05e-12)
    assert not np.allclose(falling, 7e-12, rtol=0, atol=0.05e-12)
    assert np.allclose(falling, 7e-12 - 0.5e-9, rtol=0, atol=0.05e-12)


def test_crossing_starts_at_the_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, VTH, VDD, VTH, 0.0])
    assert measure.crossings(t, v, VTH, "rise").tolist() == [1.0]
    assert measure.crossings(t, v, VTH, "fall").tolist() == [3.0]
    with pytest.raises(ValueError):
        measure.crossings(t, v, VTH, "both")


def test_unpaired_reference_edges_are_dropped():
    ref_edges = PERIOD * np.arange(6)
    fb_edges = np.array([0.0, PERIOD + 3e-12, 3 * PERIOD - 2e-12, 7.6 * PERIOD])
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    assert np.allclose(ref_times, [0.0, PERIOD, 3 * PERIOD])
    assert np.allclose(errors, [0.0, 3e-12, -2e-12], rtol=0, atol=1e-18)


def test_no_pairs_fail():
    with pytest.raises(ValueError):
        measure.phase_errors(PERIOD * np.arange(4), [])
    with pytest.raises(ValueError):
        measure.phase_errors([1e-9], [1e-9])


# lock and settling

def test_locked_last_window():
    settled = [40e-12, -30e-12] + [9e-12, -9e-12] * 4
    assert measure.locked(settled, 8, 10e-12) == 1
    assert measure.locked(settled[:-1] + [10e-12], 8, 10e-12) == 1
    assert measure.locked(settled[:-1] + [10.5e-12], 8, 10e-12) == 0
    assert measure.locked(settled[:3] + [-11e-12] + settled[4:], 8, 10e-12) == 0
    with pytest.raises(ValueError):
        measure.locked(settled[:7], 8, 10e-12)


@pytest.mark.parametrize("errors", [[1e-12, -9e-12, 3e-12], [3e-12, -9e-12, 1e-12], [-9e-12, 3e-12, 1e-12]])
def test_worst_error_in_either_order(errors):
    assert measure.worst_error([50e-12] + errors, 3) == pytest.approx(9e-12, abs=1e-18)


def test_converging_error_settles_at_known_cycle():
    cycles = np.arange(12)
    ref_times = 1e-9 + PERIOD * cycles
    errors = 40e-12 * 0.7 ** cycles * (-1.0) ** cycles
    # 40 ps * 0.7^k first falls within 10 ps at k = 4
    assert measure.settle_time(ref_times, errors, 10e-12, 0.0) == pytest.approx(17e-9)
    assert measure.settle_time(ref_times, errors, 10e-12, 1e-9) == pytest.approx(16e-9)
    assert measure.settle_time(ref_times, errors, 5e-12, 0.0) == pytest.approx(25e-9)


def test_settling_needs_every_later_error_inside():
    ref_times = PERIOD * np.arange(7)
    errors = np.array([40, 5, 20, 8, 3, 2, 1]) * 1e-12
    assert measure.settle_time(ref_times, errors, 10e-12, 0.0) == pytest.approx(3 * PERIOD)
    assert measure.settle_time(ref_times, errors[::-1], 10e-12, 0.0) is None
    assert measure.settle_time(ref_times, errors, 10e-12, 4 * PERIOD) == 0.0


# retiming setup

@pytest.mark.parametrize("bit", [[1.5e-9, 3.7e-9], [1.7e-9, 3.5e-9]])
def test_setup_margin_takes_the_least(bit):
    margin = measure.setup_margin([bit], [2e-9, 4e-9])
    assert margin == pytest.approx(0.3e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_setup_margin_uses_the_latest_bit(order):
    bits = [[3.4e-9], [3.7e-9]]
    if order:
        bits.reverse()
    assert measure.setup_margin(bits, [2e-9, 4e-9]) == pytest.approx(0.3e-9)


def test_setup_margin_needs_a_recent_data_edge():
    with pytest.raises(ValueError):
        measure.setup_margin([[0.1e-9]], [4e-9, 6e-9])
    with pytest.raises(ValueError):
        measure.setup_margin([[], []], [2e-9, 4e-9])


# pulse width

@pytest.mark.parametrize("high_time", [1.2e-9, 2.8e-9])
def test_min_pulse_in_either_phase(high_time):
    rises = 1e-9 + PERIOD * np.arange(6)
    times = time_grid(rises[-1] + PERIOD, seed=2)
    signal = square(times, rises, high_time)
    assert measure.min_pulse_pct(times, signal, VTH) == pytest.approx(30.0, abs=1e-3)


def test_min_pulse_finds_one_short_pulse():
    rises = 1e-9 + PERIOD * np.arange(6)
    times = time_grid(rises[-1] + PERIOD, seed=3)
    signal = np.maximum(square(times, rises, 2e-9), square(times, [rises[-2] + 2.5e-9], 0.4e-9))
    # the extra pulse splits one low time into 0.5, 0.4 and 1.1 ns and adds a seventh rise
    assert measure.min_pulse_pct(times, signal, VTH) == pytest.approx(100 * 0.4e-9 / (20e-9 / 6), abs=1e-3)


# files

def test_reads_ngspice_wrdata():
    table = measure.read_table(CASES / "loop.txt")
    assert list(table) == ["time", "v(xtop.ref_b)", "v(xtop.fb)", "clk_mod", "d0", "d1"]
    assert measure.column(table, "xtop.ref_b") is table["v(xtop.ref_b)"]
    assert measure.column(table, "v(clk_mod)") is table["clk_mod"]
    with pytest.raises(ValueError):
        measure.column(table, "xtop.fbx")


@pytest.mark.parametrize("name", [
    "garbled.txt", "short_row.txt", "time_backwards.txt", "no_names.txt", "one_row.txt", "same_time.txt", "absent.txt",
])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name)
    result = run_cli("loop", "--data", CASES / name, "--ref", "xtop.ref_b", "--fb", "xtop.fb", "--vth", VTH)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# command line

def test_cli_loop_known_answers(tmp_path):
    table = tmp_path / "errors.txt"
    result = run_cli(*LOOP_ARGS, "--clock", "clk_mod", "--data-bits", "d0,d1", "--errors-out", table)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "locked": 1,
        "settle_ns": 13,
        "err_last_max_ps": 6,
        "err_first_ps": 40,
        "undershoot_ps": 22,
        "setup_margin_ns": 0.45,
        "cycles": 12,
    }
    rows = table.read_text().splitlines()
    assert len(rows) == 13
    assert rows[4].split() == ["3", "13.000000", "-9.0000"]


def test_cli_falling_edge_is_not_locked():
    result = run_cli(*LOOP_ARGS, "--edge", "fall")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["locked"] == 0
    assert "settle_ns" not in values
    assert "not settled" in result.stderr


@pytest.mark.parametrize("extra", [
    ["--fb", "xtop.fbx"],
    ["--window", "13"],
    ["--clock", "clk_mod"],
    ["--clock", "clk_mod", "--data-bits", "d0,q7"],
])
def test_cli_fails_without_figures(extra):
    result = run_cli(*LOOP_ARGS, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def write_table(path, times, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, time in enumerate(times):
            values = [f"{time:.12e}"] + [f"{columns[name][index]:.6e}" for name in columns]
            handle.write(" ".join(values) + "\n")


def char_table(path, delay_ps):
    times = time_grid(12e-9, seed=5)
    clock_rises = np.arange(0.5e-9, 12e-9, 2e-9)
    fb_rises = np.arange(0.5e-9, 12e-9, 4e-9) + 20e-12
    ref_rises = np.arange(1.0e-9, 12e-9, 4e-9)
    write_table(path, times, {
        "v(clk_mod)": square(times, clock_rises, 1e-9),
        "v(fb)": square(times, fb_rises, 2e-9),
        "v(ref_in)": square(times, ref_rises, 2e-9),
        "v(ref_b)": square(times, ref_rises + delay_ps * 1e-12, 2e-9),
    })


def test_frequency_known_answer():
    edges = np.arange(0.0, 20e-9, 2e-9)
    assert measure.frequency(edges, 8, 0.0) == pytest.approx(4e9, rel=1e-9)
    assert measure.frequency(edges[::2], 8, 0.0) == pytest.approx(2e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges, 8, 19e-9)


def test_delay_known_answer_and_order():
    start = np.array([1e-9, 5e-9, 9e-9])
    assert measure.delay(start, start + 16e-12, 200e-12) == pytest.approx(16e-12, abs=1e-15)
    # output before input is no delay of this stage
    with pytest.raises(measure.MeasureError):
        measure.delay(start + 16e-12, start, 10e-12)


def test_char_cli(tmp_path):
    data = tmp_path / "char.txt"
    char_table(data, 16)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "char", "--data", str(data), "--clock", "v(clk_mod)",
         "--divide", "8", "--fb", "v(fb)", "--ref-in", "v(ref_in)", "--ref", "v(ref_b)",
         "--vth", str(VTH), "--t0", "2e-9"],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["freq"]) == pytest.approx(4e9, rel=1e-5)
    assert float(figures["refbuf_delay"]) == pytest.approx(16e-12, abs=0.05e-12)
    edges = [float(edge) for edge in figures["fb_edges"].split(",")]
    assert edges[0] == pytest.approx(0.52e-9, abs=0.05e-12)
    assert len(edges) == 3
    assert float(figures["first_fall"]) == pytest.approx(1.5e-9, abs=0.05e-12)


def test_char_cli_missing_column(tmp_path):
    data = tmp_path / "char.txt"
    char_table(data, 16)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "char", "--data", str(data), "--clock", "v(clk_mod)",
         "--divide", "8", "--fb", "v(fb)", "--ref-in", "v(nothing)", "--ref", "v(ref_b)",
         "--vth", str(VTH)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_start_known_answer():
    times = time_grid(3e-9, seed=7)
    rises = np.arange(0.8e-9, 3e-9, 0.25e-9)
    signal = square(times, rises, 0.125e-9)
    figures = measure.start_figures(times, signal, VTH, 0.5e-9, 4)
    assert figures["started"] == 1
    assert figures["start_ns"] == pytest.approx(0.3, abs=1e-4)
    assert figures["edges"] == len(rises)
    assert figures["swing"] == pytest.approx(VDD, abs=1e-3)
    # a stopped ring after release
    stopped = np.where(times < 0.5e-9, signal, 0.0)
    figures = measure.start_figures(times, stopped, VTH, 0.5e-9, 4)
    assert figures["started"] == 0
    assert "start_ns" not in figures


def test_start_edges_before_release_do_not_count():
    times = time_grid(3e-9, seed=8)
    rises = np.arange(0.1e-9, 0.5e-9, 0.1e-9)
    signal = square(times, rises, 0.05e-9)
    figures = measure.start_figures(times, signal, VTH, 0.5e-9, 4)
    assert figures["started"] == 0
    assert figures["edges"] == 0


def test_cli_setup_margin_counts_clock_edges_from_t0():
    # the least margin of the record (0.45 ns) lies before 30 ns
    result = run_cli(*LOOP_ARGS, "--clock", "clk_mod", "--data-bits", "d0,d1", "--t0", 30e-9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["setup_margin_ns"] == pytest.approx(0.6)
    result = run_cli(*LOOP_ARGS, "--clock", "clk_mod", "--data-bits", "d0,d1", "--t0", 1.0)
    assert result.returncode != 0
    assert result.stdout == ""


def test_repeated_time_keeps_the_last_row():
    # ngspice prints sub-resolution steps after a breakpoint as equal times
    table = measure.read_table(CASES / "time_repeated.txt")
    times = measure.time_column(table)
    assert np.all(np.diff(times) > 0)
    assert len(times) == 7
    assert table["d0"][-1] == pytest.approx(0.7)


# dither jitter

TREF = 4e-9
RATIO = 16
OUT_PERIOD = TREF / RATIO


def edge_wave(times, rises, falls):
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD)]
        corners += [(fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
    corner_times, corner_values = zip(*corners)
    return np.interp(times, corner_times, corner_values)


def jitter_table(path, pattern_ps, fall_pattern_ps=None, ratio=RATIO, early_ps=0.0, cycles=36, drift_ps=0.0):
    period = TREF / ratio
    ref_rises = 1e-9 + TREF * np.arange(cycles + 1)
    count = int(cycles * ratio) + ratio
    offsets = np.resize(np.asarray(pattern_ps) * 1e-12, count)
    offsets += drift_ps * 1e-12 * np.arange(count) / ratio
    # a large excursion in the first four reference cycles, outside the window
    offsets[: 4 * ratio] += early_ps * 1e-12
    rises = 1e-9 + 3e-12 + period * np.arange(count) + offsets
    falls = rises + period / 2
    if fall_pattern_ps is not None:
        falls = falls + np.resize(np.asarray(fall_pattern_ps) * 1e-12, count)
    stop = ref_rises[-1] + TREF / 4
    times = time_grid(stop, seed=11, shortest=1e-12, longest=4e-12)
    keep = rises < stop - period
    write_table(path, times, {
        "v(xtop.outp)": edge_wave(times, rises[keep], falls[keep]),
        "v(ref_b)": square(times, ref_rises, TREF / 2),
    })


def jitter_cli(path, *extra):
    return run_cli("jitter", "--data", path, "--clock", "xtop.outp", "--ref", "ref_b", "--vth", VTH,
                   "--tref", TREF, "--ratio", RATIO, *extra)


@pytest.mark.parametrize("pattern", [[0, 4, -2, 1, 0], [1, -2, 4, 0, 0]])
def test_jitter_known_pk_pk_in_either_order(tmp_path, pattern):
    data = tmp_path / "clock.txt"
    jitter_table(data, pattern)
    result = jitter_cli(data)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dj_dither_ps"] == pytest.approx(6.0, abs=0.1)
    assert values["edges"] == 32 * RATIO


def test_jitter_window_drops_the_first_cycles(tmp_path):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0], early_ps=50)
    assert figures(jitter_cli(data).stdout)["dj_dither_ps"] == pytest.approx(6.0, abs=0.1)
    assert figures(jitter_cli(data, "--cycles", 35).stdout)["dj_dither_ps"] > 50


def test_jitter_of_falling_edges_differs(tmp_path):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0], fall_pattern_ps=[0, 10, 0])
    assert figures(jitter_cli(data).stdout)["dj_dither_ps"] == pytest.approx(6.0, abs=0.1)
    falling = figures(jitter_cli(data, "--edge", "fall").stdout)["dj_dither_ps"]
    assert falling > 9


def test_jitter_wrong_reference_multiple_is_not_small(tmp_path):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0])
    result = run_cli("jitter", "--data", data, "--clock", "xtop.outp", "--ref", "ref_b", "--vth", VTH,
                     "--tref", TREF, "--ratio", 15)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dj_dither_ps"] > 1000


@pytest.mark.parametrize("drift", [0.5, -0.5, 1.0])
def test_jitter_slope_follows_the_drift(tmp_path, drift):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0], drift_ps=drift)
    values = figures(jitter_cli(data).stdout)
    assert values["tie_slope_ps"] == pytest.approx(drift, abs=0.02)
    assert values["dj_dither_ps"] == pytest.approx(6.0 + 32 * abs(drift), abs=0.6)


def test_jitter_slope_of_a_steady_clock_is_zero(tmp_path):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0])
    assert figures(jitter_cli(data).stdout)["tie_slope_ps"] == pytest.approx(0.0, abs=0.02)


def code_log(path, inside=(7.25, 7.75), before=9.0, early=(1, 1, 0, 1), header="time_ps update early integral"):
    """clk_mod edges every half reference period, an update at every other one."""
    start = 1e-9 + 4 * TREF
    lines = [header]
    for index in range(80):
        time = 0.3e-9 + index * TREF / 2
        update = index % 2
        if time < start:
            word, decision = before, 0
        else:
            word = inside[index % len(inside)]
            decision = early[(index // 2) % len(early)] if update else 0
        lines.append(f"{round(time * 1e12)} {update} {decision} {round(word * 65536)}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("preset, error", [(7.5, 0.0), (7.6, 0.1), (7.4, -0.1)])
def test_code_log_known_mean_and_share(tmp_path, preset, error):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0])
    log = tmp_path / "code.txt"
    code_log(log)
    result = jitter_cli(data, "--code-log", log, "--preset", preset)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_word"] == pytest.approx(7.5, abs=1e-4)
    assert values["preset_error_units"] == pytest.approx(error, abs=1e-4)
    assert values["early_share"] == pytest.approx(0.75, abs=1e-3)
    assert values["updates"] == 32


def test_code_log_share_of_late_decisions(tmp_path):
    log = tmp_path / "code.txt"
    code_log(log, early=(0, 0, 0, 1))
    times, update, early, integral = measure.read_code_log(log)
    mean, share, updates = measure.code_word(times, update, early, integral, 1e-9 + 4 * TREF, 1e-9 + 36 * TREF)
    assert share == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("damage", ["header", "field", "flag", "wide", "order", "empty"])
def test_garbled_code_log_fails(tmp_path, damage):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0])
    log = tmp_path / "code.txt"
    code_log(log)
    lines = log.read_text().splitlines()
    if damage == "header":
        lines[0] = "time update early integral"
    elif damage == "field":
        lines[10] = lines[10].rsplit(" ", 1)[0] + " x12"
    elif damage == "flag":
        fields = lines[10].split()
        lines[10] = " ".join([fields[0], "2"] + fields[2:])
    elif damage == "wide":
        fields = lines[10].split()
        lines[10] = " ".join(fields[:3] + [str(1 << 20)])
    elif damage == "order":
        lines[10], lines[11] = lines[11], lines[10]
    else:
        lines = lines[:1]
    log.write_text("\n".join(lines) + "\n")
    result = jitter_cli(data, "--code-log", log, "--preset", 7.5)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("extra", [["--code-log", "missing.txt", "--preset", "7.5"], ["--preset", "7.5"]])
def test_code_log_missing_fails(tmp_path, extra):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0])
    result = jitter_cli(data, *[str(tmp_path / item) if item.endswith(".txt") else item for item in extra])
    assert result.returncode != 0
    assert result.stdout == ""


def test_interval_errors_of_a_steady_clock_are_zero():
    edges = 0.1e-9 + 0.25e-9 * np.arange(20)
    assert np.allclose(measure.interval_errors(edges, 0.25e-9), 0.0, atol=1e-18)
    # half the period makes the error grow edge by edge
    assert np.ptp(measure.interval_errors(edges, 0.125e-9)) == pytest.approx(19 * 0.125e-9)


@pytest.mark.parametrize("extra", [["--clock", "xtop.outn"], ["--cycles", 40], ["--ratio", 0]])
def test_jitter_fails_without_figures(tmp_path, extra):
    data = tmp_path / "clock.txt"
    jitter_table(data, [0, 4, -2, 1, 0])
    result = jitter_cli(data, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_jitter_of_a_stopped_clock_fails():
    ref_edges = 1e-9 + TREF * np.arange(37)
    edges = 1e-9 + OUT_PERIOD * np.arange(16 * 30)
    with pytest.raises(ValueError):
        measure.dither_jitter(edges, ref_edges, RATIO, TREF, 32)


def test_jitter_of_a_garbled_file_fails():
    result = jitter_cli(CASES / "garbled.txt")
    assert result.returncode != 0
    assert result.stdout == ""


# gate opening, lock and mode switch

SWITCH_T0 = 1e-9


def unit_words(times, mod_rises, words, units_bits, stop):
    """Unit lines lu0 and up, each word applied 0.1 ns after its clk_mod rise."""
    columns = {}
    for bit in range(units_bits):
        levels = [(word >> bit) & 1 for word in words]
        corners = [(0.0, levels[0] * VDD)]
        for rise, level, previous in zip(mod_rises, levels, [levels[0]] + levels[:-1]):
            corners += [(rise + 0.1e-9, previous * VDD), (rise + 0.12e-9, level * VDD)]
        corners.append((stop, levels[-1] * VDD))
        corner_times, corner_values = zip(*corners)
        columns[f"v(lu{bit})"] = np.interp(times, corner_times, corner_values)
    return columns


def switch_table(path, runt_high=None, runt_low=None, lock_at=2.5, gate_at=2.6, mode_at=6.2, units_bits=16):
    stop = SWITCH_T0 + 12 * TREF
    times = time_grid(stop, seed=13, shortest=1e-12, longest=4e-12)
    ref_rises = SWITCH_T0 + TREF * np.arange(12)
    mod_rises = SWITCH_T0 + 0.3e-9 + (TREF / 2) * np.arange(24)
    columns = {
        "v(ref_b)": square(times, ref_rises, TREF / 2),
        "v(clk_mod)": square(times, mod_rises, TREF / 4),
    }

    # units change after each rising clk_mod edge: rotated before the switch, thermometer after
    switch = SWITCH_T0 + mode_at * TREF
    words = []
    for index, rise in enumerate(mod_rises):
        code = 7 + index % 2
        pointer = (3 * index + 5) % units_bits
        run = (1 << code) - 1
        rotated = ((run << pointer) | (run >> (units_bits - pointer))) & ((1 << units_bits) - 1)
        words.append(run if rise + 0.1e-9 >= switch else rotated)
    columns.update(unit_words(times, mod_rises, words, units_bits, stop))

    lock_time = SWITCH_T0 + lock_at * TREF
    gate_time = SWITCH_T0 + gate_at * TREF
    columns["v(lock)"] = np.interp(times, [0, lock_time, lock_time + 15e-12, stop], [0, 0, VDD, VDD])
    columns["v(out_en)"] = np.interp(times, [0, gate_time, gate_time + 15e-12, stop], [0, 0, VDD, VDD])

    rises = gate_time + 60e-12 + OUT_PERIOD * np.arange(int((stop - gate_time) / OUT_PERIOD) - 1)
    falls = rises + OUT_PERIOD / 2
    if runt_high is not None:
        falls[3] = rises[3] + runt_high
    if runt_low is not None:
        rises[6] = falls[5] + runt_low
    # a glitch long before the gate opens is no pulse of the gated clock
    early = np.array([SWITCH_T0 + 0.2e-9])
    columns["v(clk_out)"] = edge_wave(times, np.concatenate([early, rises]), np.concatenate([early + 10e-12, falls]))
    write_table(path, times, columns)


def switch_cli(path, *extra):
    units = ",".join(f"lu{bit}" for bit in range(16))
    return run_cli("switch", "--data", path, "--signal", "clk_out", "--enable", "out_en", "--lock", "lock",
                   "--ref", "ref_b", "--clock", "clk_mod", "--units", units, "--vth", VTH,
                   "--tref", TREF, "--ratio", RATIO, "--t0", SWITCH_T0, *extra)


def test_switch_known_cycles_and_pulse(tmp_path):
    data = tmp_path / "switch.txt"
    switch_table(data)
    result = switch_cli(data)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lock_cycle"] == 3
    assert values["gate_cycle"] == 3
    # the first thermometer word is applied on the clk_mod edge after 6.2 cycles
    assert values["mode_cycle"] == 7
    assert values["cycles"] == 12
    assert values["min_pulse_pct"] == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("runt", [{"runt_high": 50e-12}, {"runt_low": 50e-12}])
def test_switch_finds_a_runt_of_either_level(tmp_path, runt):
    data = tmp_path / "switch.txt"
    switch_table(data, **runt)
    values = figures(switch_cli(data).stdout)
    assert values["min_pulse_pct"] == pytest.approx(20.0, abs=0.2)


def test_switch_without_lock_fails(tmp_path):
    data = tmp_path / "switch.txt"
    switch_table(data, lock_at=20)
    result = switch_cli(data)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lock never rises" in result.stderr


def test_switch_without_mode_switch_fails(tmp_path):
    data = tmp_path / "switch.txt"
    switch_table(data, mode_at=20)
    result = switch_cli(data)
    assert result.returncode != 0
    assert "still rotated" in result.stderr
    switch_table(data, mode_at=-1)
    result = switch_cli(data)
    assert result.returncode != 0
    assert "never leaves thermometer form" in result.stderr


def test_thermometer_words():
    assert measure.is_thermometer([0, 1, 0x7F, 0xFFFF]).all()
    assert not measure.is_thermometer([2, 0x7F << 3, 0x8001]).any()


def test_min_pulse_against_a_given_period():
    rises = 1e-9 + PERIOD * np.arange(6)
    times = time_grid(rises[-1] + PERIOD, seed=4)
    signal = square(times, rises, 1.2e-9)
    assert measure.min_pulse_pct(times, signal, VTH, period=2 * PERIOD) == pytest.approx(15.0, abs=1e-3)
    with pytest.raises(ValueError):
        measure.min_pulse_pct(times, signal, VTH, t0=rises[-1])


# supply power

def power_run(block_ma=(6.0, 4.0), cycles=6, clock_ratio=16, seed=3):
    ref_rises = 1e-9 + PERIOD * np.arange(cycles)
    times = time_grid(ref_rises[-1] + PERIOD / 2, seed, shortest=2e-12, longest=5e-12)
    ref = square(times, ref_rises, PERIOD / 2)
    tout = PERIOD / clock_ratio
    clock_rises = np.arange(0.3e-9, times[-1] - tout, tout)
    clock = square(times, clock_rises, tout / 2)
    # the first supply delivers only while the clock is high, at twice its
    # mean, so a window that is not whole cycles reads wrong; sources that
    # deliver carry negative current
    first = -2e-3 * block_ma[0] * (clock > VTH)
    second = np.full_like(times, -1e-3 * block_ma[1])
    return times, ref, clock, first, second


def power_of(times, ref, clock, supplies, cycles=4):
    ref_edges = measure.crossings(times, ref, VTH, "rise")
    clock_edges = measure.crossings(times, clock, VTH, "rise")
    return measure.supply_power(times, VDD, supplies, ref_edges, clock_edges, 16, cycles, 1)


def test_power_of_known_currents():
    times, ref, clock, first, second = power_run()
    result = power_of(times, ref, clock, {"ring": first, "divider": second})
    assert result["ring_mw"] == pytest.approx(0.7 * 6.0, rel=0.02)
    assert result["divider_mw"] == pytest.approx(0.7 * 4.0, rel=1e-6)
    assert result["supply_mw"] == pytest.approx(7.0, rel=0.02)
    assert result["fout_ghz"] == pytest.approx(4.0, rel=0.01)
    assert result["window_ns"] == pytest.approx(16.0, rel=1e-3)


def test_power_of_a_source_with_the_wrong_sign_fails():
    times, ref, clock, first, second = power_run()
    with pytest.raises(measure.MeasureError, match="deliver"):
        power_of(times, ref, clock, {"ring": -first, "divider": -second})
    with pytest.raises(measure.MeasureError, match="takes in"):
        power_of(times, ref, clock, {"ring": first, "divider": -second})
    with pytest.raises(measure.MeasureError, match="takes in"):
        power_of(times, ref, clock, {"divider": -second, "ring": first})


def test_power_outside_lock_fails():
    times, ref, clock, first, second = power_run(clock_ratio=15)
    with pytest.raises(measure.MeasureError, match="not in lock"):
        power_of(times, ref, clock, {"ring": first})


def test_power_needs_enough_reference_cycles():
    times, ref, clock, first, second = power_run(cycles=4)
    with pytest.raises(measure.MeasureError, match="reference edges"):
        power_of(times, ref, clock, {"ring": first})


def test_mean_over_a_ramp():
    times = np.array([0.0, 1.0, 3.0, 4.0])
    assert measure.mean_over(times, times * 2.0, 1.0, 3.0) == pytest.approx(4.0)
    assert measure.mean_over(times, times * 2.0, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.mean_over(times, times, 3.0, 5.0)


def test_power_command_reads_its_columns(tmp_path):
    times, ref, clock, first, second = power_run()
    data = tmp_path / "power.txt"
    table = np.column_stack([times, ref, clock, first, second])
    np.savetxt(data, table, header="time v(ref_b) v(xtop.outp) i(v.xtop.v_ring) i(v.xtop.v_divider)",
               comments="")
    common = ["--ref", "v(ref_b)", "--clock", "v(xtop.outp)", "--vth", VTH, "--ratio", 16]
    result = run_cli("power", "--data", data, "--vdd", VDD, "--supply", "ring=i(v.xtop.v_ring)",
                     "--supply", "divider=i(v.xtop.v_divider)", *common)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["supply_mw"] == pytest.approx(7.0, rel=0.02)
    assert values["divider_mw"] == pytest.approx(2.8, rel=1e-3)

    missing = run_cli("power", "--data", data, "--vdd", VDD, "--supply", "ring=i(v.xtop.v_none)", *common)
    assert missing.returncode != 0 and "no column" in missing.stderr
    garbled = run_cli("power", "--data", CASES / "garbled.txt", "--vdd", VDD, "--supply", "ring=i(vdd)", *common)
    assert garbled.returncode != 0


# applied code, fitted frequency and undershoot

def code_table(path, codes, ring_period=OUT_PERIOD, dither=0.0):
    """clk_mod at an eighth of the ring, the unit word changing 0.1 ns after
    each rising clk_mod edge, and a ring whose edges carry a bounded dither."""
    count = len(codes)
    mod_period = 8 * ring_period
    stop = 1e-9 + (count + 1) * mod_period
    times = time_grid(stop, seed=21, shortest=1e-12, longest=3e-12)
    mod_rises = 1e-9 + mod_period * np.arange(count)
    ring_rises = 0.5e-9 + ring_period * np.arange(int((stop - 0.6e-9) / ring_period))
    ring_rises = ring_rises + dither * np.sin(2.1 * np.arange(len(ring_rises)))
    columns = {
        "v(clk_mod)": square(times, mod_rises, mod_period / 2),
        "v(xtop.outp)": edge_wave(times, ring_rises, ring_rises + ring_period / 2),
        "v(fb)": edge_wave(times, ring_rises[::16], ring_rises[::16] + 8 * ring_period),
        "v(ref_b)": square(times, 1e-9 + TREF * np.arange(int(stop / TREF)), TREF / 2),
    }
    columns.update(unit_words(times, mod_rises, [(1 << code) - 1 for code in codes], 16, stop))
    write_table(path, times, columns)


UNITS = ",".join(f"lu{bit}" for bit in range(16))


def test_applied_code_of_a_ramp_reads_each_cycle_at_its_fall(tmp_path):
    data = tmp_path / "codes.txt"
    # a rising-edge capture would read every word one cycle late, one unit low
    codes = list(range(1, 15))
    code_table(data, codes)
    result = run_cli("rate", "--data", data, "--clock", "xtop.outp", "--fb", "fb", "--vth", VTH,
                     "--t0", 1e-9, "--capture", "clk_mod", "--units", UNITS)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    # the last capture's word belongs to no whole window, so it is left out
    assert float(values["applied_code"]) == pytest.approx(np.mean(codes[:-1]), abs=1e-9)
    assert int(values["captures"]) == len(codes) - 1
    assert float(values["freq_window"]) == pytest.approx(1 / OUT_PERIOD, rel=1e-4)


def test_applied_code_window_takes_the_last_captures():
    times = np.arange(10) * 2e-9
    masks = [(1 << code) - 1 for code in (2, 2, 2, 2, 9, 9, 9, 9, 9, 9)]
    mean, count = measure.applied_code(times, masks, 7e-9, 17e-9)
    assert (mean, count) == (9.0, 5)
    with pytest.raises(measure.MeasureError):
        measure.applied_code(times, masks, 30e-9, 40e-9)


def test_fitted_frequency_averages_a_bounded_dither():
    period = 250e-12
    edges = 1e-9 + period * np.arange(400) + 3e-12 * np.sign(np.sin(1.7 * np.arange(400)))
    freq, count = measure.fitted_frequency(edges, 0.0)
    assert count == 400
    assert freq == pytest.approx(1 / period, rel=2e-5)
    # the end points alone would be off by up to 6 ps over 100 ns
    assert abs(freq * period - 1) < 1e-5


def test_fitted_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency([1e-9, 2e-9], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency([3e-9, 2e-9, 1e-9], 0.0)


def test_rate_of_a_dithered_ring(tmp_path):
    data = tmp_path / "rate.txt"
    code_table(data, [7, 8] * 20, ring_period=240e-12, dither=4e-12)
    result = run_cli("rate", "--data", data, "--clock", "xtop.outp", "--fb", "fb", "--vth", VTH,
                     "--t0", 2e-9)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["freq"]) == pytest.approx(1 / 240e-12, rel=5e-5)
    assert float(lines["freq_first"]) == pytest.approx(1 / 240e-12, rel=2e-4)
    assert float(lines["freq_second"]) == pytest.approx(1 / 240e-12, rel=2e-4)
    assert "applied_code" not in lines


def test_rate_prints_a_hundredth_of_a_unit(tmp_path):
    # 0.003 ps is about 1/100 of a fine unit at 4 GHz
    data = tmp_path / "rate.txt"
    code_table(data, [8] * 12, ring_period=250.003e-12)
    result = run_cli("rate", "--data", data, "--clock", "xtop.outp", "--fb", "fb", "--vth", VTH,
                     "--t0", 1e-9, "--capture", "clk_mod", "--units", UNITS)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["applied_code"]) == 8
    assert float(values["freq_window"]) == pytest.approx(1 / 250.003e-12, rel=1e-9)


@pytest.mark.parametrize("extra", [["--capture", "clk_mod"], ["--units", UNITS],
                                   ["--capture", "clk_mod", "--units", "lu0,nothing"]])
def test_rate_fails_on_a_half_or_missing_unit_word(tmp_path, extra):
    data = tmp_path / "rate.txt"
    code_table(data, [7, 8] * 4)
    result = run_cli("rate", "--data", data, "--clock", "xtop.outp", "--fb", "fb", "--vth", VTH,
                     "--t0", 2e-9, *extra)
    assert result.returncode != 0
    assert result.stdout == ""


def test_jitter_prints_the_applied_code_of_its_window(tmp_path):
    data = tmp_path / "codes.txt"
    codes = [3] * 20 + [11] * 16
    code_table(data, codes)
    result = run_cli("jitter", "--data", data, "--clock", "xtop.outp", "--ref", "ref_b", "--vth", VTH,
                     "--tref", TREF, "--ratio", RATIO, "--cycles", 4,
                     "--capture", "clk_mod", "--units", UNITS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # the last four reference cycles hold eight captures of code 11
    assert values["applied_code"] == pytest.approx(11.0)
    assert values["captures"] == 8


@pytest.mark.parametrize("errors, expected", [
    ([40, 20, 5, -3, -8, -2, 1], 8),
    ([40, 20, 5, -8, -3, -2, 1], 8),
    ([-40, -20, 3, 8, 2], 8),
    ([-40, -20, 2, 8, 3], 8),
    ([40, 30, 20, 10], 0),
])
def test_undershoot_past_zero(errors, expected):
    assert measure.undershoot(np.array(errors) * 1e-12) * 1e12 == pytest.approx(expected)


def test_undershoot_needs_a_side():
    with pytest.raises(measure.MeasureError):
        measure.undershoot([0.0, 1e-12])
    with pytest.raises(measure.MeasureError):
        measure.undershoot([1e-12])


def test_first_edge_after_a_time(tmp_path):
    data = tmp_path / "edges.txt"
    code_table(data, [7, 8] * 4, ring_period=250e-12)
    # fb rises every 4 ns from 0.5 ns; its falls lie 2 ns after each rise
    result = run_cli("edge", "--data", data, "--signal", "fb", "--vth", VTH, "--after", 5e-9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["edge"] == pytest.approx(8.5e-9, abs=0.5e-12)
    result = run_cli("edge", "--data", data, "--signal", "fb", "--vth", VTH, "--after", 5e-9, "--edge", "fall")
    assert figures(result.stdout)["edge"] == pytest.approx(6.5e-9, abs=0.5e-12)


@pytest.mark.parametrize("extra", [["--signal", "nothing", "--after", "1e-9"], ["--signal", "fb", "--after", "1e-6"]])
def test_first_edge_fails_without_one(tmp_path, extra):
    data = tmp_path / "edges.txt"
    code_table(data, [7, 8] * 4)
    result = run_cli("edge", "--data", data, "--vth", VTH, *extra)
    assert result.returncode != 0
    assert result.stdout == ""


# static code against the dithered pair

def period_of(code):
    # 250 ps at code 8, one unit 0.3 ps
    return 250e-12 + (code - 8) * 0.3e-12


def pair_of(code):
    return f"{code},{1 / period_of(code):.12e}"


def offset_cli(static, *dithered):
    args = ["offset", "--static", static]
    for point in dithered:
        args += ["--dithered", point]
    return run_cli(*args)


@pytest.mark.parametrize("applied, expected", [(8.25, -0.25), (7.75, 0.25)])
def test_offset_known_answer_and_sign(applied, expected):
    static = f"8,{1 / period_of(applied):.12e}"
    for dithered in ([pair_of(7.6), pair_of(8.6)], [pair_of(8.6), pair_of(7.6)]):
        result = offset_cli(static, *dithered)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["dithered_code"] == pytest.approx(applied, abs=1e-5)
        assert values["offset_units"] == pytest.approx(expected, abs=1e-5)


def test_code_at_interpolates_in_period():
    # 200 and 300 ps: 250 ps is halfway in period, 60% of the way in frequency
    points = [(0.0, 5e9), (10.0, 1 / 300e-12)]
    assert measure.code_at(4e9, points) == pytest.approx(5.0)


def test_code_at_needs_a_slower_higher_code():
    with pytest.raises(measure.MeasureError):
        measure.code_at(4e9, [(7.5, 4.01e9), (8.5, 4.02e9)])
    with pytest.raises(measure.MeasureError):
        measure.code_at(4e9, [(8.0, 4.01e9), (8.0, 3.99e9)])
    with pytest.raises(measure.MeasureError):
        measure.code_at(float("nan"), [(7.5, 4.01e9), (8.5, 3.99e9)])


@pytest.mark.parametrize("static, dithered", [
    (pair_of(8), [pair_of(7.6)]),
    (pair_of(8), [pair_of(7.6), pair_of(8.6), pair_of(9.6)]),
    ("8", [pair_of(7.6), pair_of(8.6)]),
    ("8,4e9,1", [pair_of(7.6), pair_of(8.6)]),
    ("8,four", [pair_of(7.6), pair_of(8.6)]),
    (pair_of(8), [pair_of(7.6), "8.6,nan"]),
    (pair_of(8), []),
])
def test_offset_fails_on_missing_or_garbled_input(static, dithered):
    result = offset_cli(static, *dithered)
    assert result.returncode != 0
    assert result.stdout == ""


def _edges(rise, fall, period=1e-9, count=4, step=0.1e-12):
    """a square wave from 0 to VDD whose rises take `rise` and falls `fall`, 0 to 100%"""
    t = np.arange(0.0, count * period, step)
    phase = t % period
    v = np.where(phase < rise, VDD * phase / rise,
                 np.where(phase < period / 2, VDD,
                          np.where(phase < period / 2 + fall, VDD * (1 - (phase - period / 2) / fall), 0.0)))
    return t, v


def test_edge_spans_known_answer():
    # 10 to 90% of a linear edge is 0.8 of it
    t, v = _edges(50e-12, 100e-12)
    spans = measure.edge_spans(t, v, VDD)
    assert spans["rise"] == pytest.approx(40e-12, rel=0.02)
    assert spans["fall"] == pytest.approx(80e-12, rel=0.02)


def test_edge_spans_keep_rise_and_fall_apart_in_both_orders():
    t, v = _edges(100e-12, 50e-12)
    spans = measure.edge_spans(t, v, VDD)
    assert spans["rise"] == pytest.approx(80e-12, rel=0.02)
    assert spans["fall"] == pytest.approx(40e-12, rel=0.02)


def test_edge_spans_bound_an_edge_by_within():
    # an edge slower than `within` is not a whole edge
    t, v = _edges(50e-12, 100e-12)
    with pytest.raises(measure.MeasureError, match="fall"):
        measure.edge_spans(t, v, VDD, within=60e-12)


def test_edge_spans_of_a_flat_or_short_record_fail():
    t = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.edge_spans(t, np.zeros_like(t), VDD)
    t, v = _edges(50e-12, 50e-12, count=1)
    with pytest.raises(measure.MeasureError, match="need 2"):
        measure.edge_spans(t, v, VDD, minimum=2)
