"""Icarus benches of the loop logic, the d_cosim wrapper and a Yosys read."""

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

sys.path.insert(0, str(ROOT / "model"))
import bench as model_bench  # noqa: E402
import dsm_reference as reference  # noqa: E402


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check cannot run")
    return path


def run_bench(bench, tmp_path, sources=RTL, parameters=None, plusargs=()):
    require("iverilog")
    require("vvp")
    binary = tmp_path / bench
    command = ["iverilog", "-g2012", "-I", str(BENCHES), "-s", bench, "-o", str(binary)]
    for name, value in (parameters or {}).items():
        command += ["-P", f"{bench}.{name}={value}"]
    command += [str(path) for path in sources] + [str(BENCHES / f"{bench}.sv")]
    build = subprocess.run(command, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True,
                         text=True, cwd=tmp_path, timeout=600)
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    assert "PASS" in output, f"{bench} printed no result\n{output}"
    return output


@pytest.mark.parametrize("mode, start", [(0, 0), (1, 0), (0, 1), (0, 2), (1, 3)])
def test_reset_leaves_no_unknown_output(tmp_path, mode, start):
    run_bench("tb_reset", tmp_path, parameters={"MODE_RESET": mode, "START_STATE": start})


def load_dump(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    assert rows, "empty modulator dump"
    cases = {}
    for row in rows:
        assert len(row) == 7, f"garbled dump line {row}"
        cases.setdefault(row[0], []).append([int(value) for value in row[1:]])
    return {name: np.array(values, dtype=np.int64) for name, values in cases.items()}


def split_constant_runs(data):
    starts = [0] + [n for n in range(1, len(data)) if data[n, 0] != data[n - 1, 0]]
    ends = starts[1:] + [len(data)]
    return [data[a:b] for a, b in zip(starts, ends)]


def check_decisions(data):
    """Every decision must be the rounding of the quantiser input with exact coefficients."""
    x = data[:, 0] / reference.ONE
    y = data[:, 1]
    v = reference.quantiser_input_float(x, data[:, 2:5])
    tolerance = reference.DECISION_TOLERANCE
    inside = (y > reference.Y_MIN) & (y < reference.Y_MAX)
    assert np.all(np.abs(y - v)[inside] <= 0.5 + tolerance)
    assert np.all(v[y == reference.Y_MAX] >= reference.Y_MAX - 0.5 - tolerance)
    assert np.all(v[y == reference.Y_MIN] <= reference.Y_MIN + 0.5 + tolerance)


def test_dsm3(tmp_path):
    run_bench("tb_dsm3", tmp_path, sources=[ROOT / "rtl" / "dsm3.sv"],
              plusargs=[f"+dump={tmp_path / 'dsm3.txt'}"])
    cases = load_dump(tmp_path / "dsm3.txt")
    assert set(cases) == {"const", "step", "random"}

    runs = split_constant_runs(cases["const"])
    assert len(runs) == 7
    for run in runs + [cases["step"], cases["random"]]:
        y, registers = reference.modulate_fixed(run[:, 0])
        assert np.array_equal(run[:, 1], y), "output differs from the bit-exact model"
        assert np.array_equal(run[:, 2:6], registers), "registers differ from the bit-exact model"
        check_decisions(run)
        assert run[:, 1].min() >= -1 and run[:, 1].max() <= 2

    for run in runs:
        mean_error = run[:, 1].mean() - run[0, 0] / reference.ONE
        assert abs(mean_error) <= 1e-3, f"mean off by {mean_error} at x={run[0, 0]}"

    # error spectrum against |NTF|^2 in bands, with a random input so that q is white
    data = cases["random"]
    error = data[:, 1] - data[:, 0] / reference.ONE
    size = 256
    window = np.hanning(size)
    segments = len(error) // size
    spectrum = np.mean([np.abs(np.fft.rfft(window * error[k * size:(k + 1) * size])) ** 2
                        for k in range(segments)], axis=0)
    frequency = np.arange(len(spectrum)) / size
    ntf = reference.ntf_power(frequency)
    edges = [0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5]
    bands = np.array([10 * np.log10(spectrum[(frequency >= a) & (frequency < b)].sum()
                                    / ntf[(frequency >= a) & (frequency < b)].sum())
                      for a, b in zip(edges, edges[1:])])
    spread = np.abs(bands - bands.mean()).max()
    print(f"error spectrum over |NTF|^2, largest band deviation {spread:.2f} dB")
    assert spread < 0.6


def test_dsm_reference_catches_a_wrong_coefficient():
    rng = np.random.default_rng(7)
    x = rng.integers(0, reference.ONE, 4096)
    y, registers = reference.modulate_fixed(x)
    data = np.column_stack([x, y, registers])
    check_decisions(data)
    v_wrong = reference.quantiser_input_float(x / reference.ONE, registers, c3=0.5)
    inside = (y > reference.Y_MIN) & (y < reference.Y_MAX)
    assert np.abs(y - v_wrong)[inside].max() > 0.5 + reference.DECISION_TOLERANCE


def test_dsm_widths_hold_twice_the_peaks():
    rng = np.random.default_rng(11)
    levels = [0, 1, 66, 6554, 16384, 32768, 49152, 65470, 65535]
    stimuli = [rng.integers(0, reference.ONE, 1 << 16)]
    stimuli += [np.full(4096, level) for level in sorted(set(levels) | set(range(0, 65536, 2048)))]
    stimuli += [np.repeat([first, second], 2048) for first in levels for second in levels
                if first != second]
    peaks = np.zeros(4)
    for x in stimuli:
        _, registers = reference.modulate_fixed(x)
        peaks = np.maximum(peaks, np.abs(registers).max(axis=0))
    scale = np.array([reference.ONE] * 3 + [1 << reference.P_FRACTION], dtype=float)
    limits = np.array([1 << (reference.STATE_WIDTH - 1)] * 3 + [1 << (reference.P_WIDTH - 1)])
    print("peaks of s1, s2, s3 and p:", np.round(peaks / scale, 3), "limits", limits / scale)
    assert np.all(2 * peaks < limits)


# The error spectrum is read from 64 Hann-windowed segments of 8192 samples. Leakage of the
# out-of-band noise then moves the fs/64 figure by 0.002 dB (1.4 dB with segments of 256), and
# the figure scatters by about 0.1 dB between stimuli and 0.04 dB between the earlier
# modulator and this one on the same stimulus. Every band is held to the earlier figures,
# because a wrong first or second weight shows above fs/64 first. The quantiser clips about
# once in 10^5 samples of this input.
SPECTRUM_CYCLES = 1 << 19
SEGMENT = 8192
BAND_DIVISORS = (64, 32, 16)
BAND_EDGES = tuple(1.0 / divisor for divisor in BAND_DIVISORS)
DSM_CASES = ROOT / "tests" / "cases" / "dsm"
SPECTRUM_REFERENCE = DSM_CASES / "reference.json"
BAND_CHANGE_DB = 0.5
BAND_LIMIT_DB = 1.0
CLIP_RATE_LIMIT = 1e-4


def stimulus_words(count, seed=1):
    """The spectrum bench's input: the top half of a 32-bit linear congruential generator."""
    words = np.empty(count, dtype=np.int64)
    state = seed
    for n in range(count):
        state = (state * 1664525 + 1013904223) & 0xFFFFFFFF
        words[n] = state >> 16
    return words


def load_spectrum_reference(path):
    """Figures of the earlier modulator, checked against the spectrum bench's settings."""
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a table")
    for key in ("commit", "cycles", "segment", "band_divisors", "error_over_ntf_db", "clipped",
                "x_sum"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    if (data["cycles"], data["segment"]) != (SPECTRUM_CYCLES, SEGMENT):
        raise ValueError(f"{path}: made for {data['cycles']} cycles in segments of {data['segment']}")
    if list(data["band_divisors"]) != list(BAND_DIVISORS):
        raise ValueError(f"{path}: bands up to fs/{data['band_divisors']}")
    figures = data["error_over_ntf_db"]
    if (not isinstance(figures, list) or len(figures) != len(BAND_DIVISORS)
            or not all(isinstance(value, float) and math.isfinite(value) for value in figures)):
        raise ValueError(f"{path}: garbled figures {figures}")
    if not isinstance(data["clipped"], int) or data["clipped"] < 0:
        raise ValueError(f"{path}: garbled clip count {data['clipped']}")
    return data


def check_spectrum(figures, earlier):
    for divisor, figure, before in zip(BAND_DIVISORS, figures, earlier["error_over_ntf_db"]):
        change = figure - before
        assert abs(change) <= BAND_CHANGE_DB, f"error up to fs/{divisor} moved by {change:.2f} dB"
        assert abs(figure) <= BAND_LIMIT_DB, f"error up to fs/{divisor} {figure:.2f} dB off |NTF|^2/12"


def test_dsm3_error_spectrum(tmp_path):
    earlier = load_spectrum_reference(SPECTRUM_REFERENCE)
    dump = tmp_path / "spectrum.txt"
    run_bench("tb_dsm3_spectrum", tmp_path, sources=[ROOT / "rtl" / "dsm3.sv"],
              parameters={"CYCLES": SPECTRUM_CYCLES}, plusargs=[f"+dump={dump}"])
    data = np.loadtxt(dump, dtype=np.int64, ndmin=2)
    assert data.shape == (SPECTRUM_CYCLES, 3), f"spectrum dump holds {data.shape}"
    x, y, decision = data.T
    assert np.array_equal(x, stimulus_words(SPECTRUM_CYCLES)), "bench input differs from its model"
    assert int(x.sum()) == earlier["x_sum"], "reference made with another input"

    figures = reference.error_bands(x / reference.ONE, y, SEGMENT, BAND_EDGES)
    clipped = int(np.count_nonzero((decision < reference.Y_MIN) | (decision > reference.Y_MAX)))
    for divisor, figure, before in zip(BAND_DIVISORS, figures, earlier["error_over_ntf_db"]):
        print(f"error up to fs/{divisor} over |NTF|^2/12: {figure:+.3f} dB, earlier {before:+.3f} dB")
    print(f"quantiser clipped {clipped} times in {SPECTRUM_CYCLES}, earlier {earlier['clipped']}")

    assert y.min() >= reference.Y_MIN and y.max() <= reference.Y_MAX
    assert clipped <= CLIP_RATE_LIMIT * SPECTRUM_CYCLES
    check_spectrum(figures, earlier)


def test_dsm_spectrum_catches_a_wrong_coefficient():
    earlier = load_spectrum_reference(SPECTRUM_REFERENCE)
    x = stimulus_words(SPECTRUM_CYCLES) / reference.ONE
    y, _ = reference.modulate_float(x)
    check_spectrum(reference.error_bands(x, y, SEGMENT, BAND_EDGES), earlier)

    # 0.45 for 0.4 lowers the error in band, and 1.25 for 1.5 raises it up to fs/16
    for weights, band in (((2.0, 1.5, 0.45), "fs/64"), ((2.0, 1.25, 0.4), "fs/16")):
        y_wrong, _ = reference.modulate_float(x, weights=weights)
        with pytest.raises(AssertionError, match=f"{band} moved"):
            check_spectrum(reference.error_bands(x, y_wrong, SEGMENT, BAND_EDGES), earlier)


@pytest.mark.parametrize("name", ["garbled.json", "truncated.json", "wrong_cycles.json",
                                  "missing.json"])
def test_dsm_spectrum_reference_must_be_whole(name):
    with pytest.raises((ValueError, OSError)):
        load_spectrum_reference(DSM_CASES / name)


def test_spectrum_check_limits_both_ways():
    earlier = {"error_over_ntf_db": [0.2, 0.0, -0.2]}
    for change in (0.4, -0.4):
        check_spectrum([0.2 + change, change, -0.2 + change], earlier)
    for band in range(3):
        for change in (0.6, -0.6):
            figures = list(earlier["error_over_ntf_db"])
            figures[band] += change
            with pytest.raises(AssertionError, match=f"fs/{BAND_DIVISORS[band]} moved"):
                check_spectrum(figures, earlier)
    with pytest.raises(AssertionError, match="off"):
        check_spectrum([1.1, 0.0, 0.0], {"error_over_ntf_db": [0.9, 0.0, 0.0]})


def test_error_bands_read_shaped_noise():
    rng = np.random.default_rng(3)
    error = signal.lfilter(reference.NTF_NUMERATOR, reference.NTF_DENOMINATOR,
                           rng.uniform(-0.5, 0.5, SPECTRUM_CYCLES))
    x = rng.uniform(0.0, 1.0, SPECTRUM_CYCLES)
    figures = reference.error_bands(x, x + error, SEGMENT, BAND_EDGES)
    assert np.all(np.abs(figures) < 0.3), figures
    doubled = reference.error_bands(x, x + np.sqrt(2.0) * error, SEGMENT, BAND_EDGES)
    assert np.allclose(doubled - figures, 10 * np.log10(2.0))

    # a tone between fs/64 and fs/32 must stay out of the first band only
    time = np.arange(SPECTRUM_CYCLES)
    tone = 1e-3 * np.sin(2 * np.pi * 1.5 / 64 * time)
    with_tone = reference.error_bands(x, x + error + tone, SEGMENT, BAND_EDGES)
    assert abs(with_tone[0] - figures[0]) < 0.01
    assert with_tone[1] - figures[1] > 3.0
    assert with_tone[2] - figures[2] > 0.01


def test_error_bands_refuse_short_or_broken_input():
    with pytest.raises(ValueError):
        reference.error_bands(np.zeros(SEGMENT - 1), np.zeros(SEGMENT - 1), SEGMENT, BAND_EDGES)
    broken = np.zeros(SEGMENT)
    broken[5] = np.nan
    with pytest.raises(ValueError):
        reference.error_bands(np.zeros(SEGMENT), broken, SEGMENT, BAND_EDGES)


def test_error_band_window_leaks_little():
    assert np.all(np.abs(reference.window_bias(SEGMENT, BAND_EDGES)) < 0.01)
    assert reference.window_bias(256, BAND_EDGES)[0] > 1.0


def test_dwa_and_thermometer(tmp_path):
    run_bench("tb_dwa", tmp_path, sources=[ROOT / "rtl" / "dwa.sv"])


def test_loop_filter_clamps(tmp_path):
    run_bench("tb_loop_filter", tmp_path, sources=[ROOT / "rtl" / "loop_filter.sv"])


@pytest.mark.parametrize("integral, bias, gear, mode", [
    ("20'h10000", 30, 0, 0),
    ("20'h10C00", 50, 0, 0),
    ("20'h1F000", 40, 1, 0),
    ("20'h70000", 50, 0, 0),
    ("20'hDF000", 50, 0, 0),
    ("20'hDFFFF", 70, 0, 0),
    ("20'hD8000", 60, 1, 0),
    ("20'h10000", 40, 0, 1),
    ("20'hDFFFF", 60, 0, 1),
])
def test_fine_code_range(tmp_path, integral, bias, gear, mode):
    run_bench("tb_fine_range", tmp_path, parameters={
        "INTEGRAL_RESET": integral, "BIAS": bias, "GEAR_RESET": gear, "MODE_RESET": mode})


def test_update_phase(tmp_path):
    run_bench("tb_update", tmp_path)


def test_integral_freezes_without_ref(tmp_path):
    run_bench("tb_freeze", tmp_path)


def test_registers(tmp_path):
    run_bench("tb_regs", tmp_path)


def test_a_load_settles_at_four_times_the_tracking_gains(tmp_path):
    run_bench("tb_settle", tmp_path)


@pytest.mark.parametrize("integral, needed", [
    ("20'h70000", "7.37"),
    ("20'h70000", "7.45"),
    ("20'h70000", "2.2"),
    ("20'h70000", "12.8"),
    ("20'h14000", "1.1"),
    ("20'hD8000", "13.9"),
])
def test_switches_load_the_mean_code(tmp_path, integral, needed):
    run_bench("tb_switch", tmp_path, parameters={"INTEGRAL_RESET": integral, "NEEDED": needed})


def test_cosim_output_order(tmp_path):
    require("iverilog")
    ngspice = require("ngspice")
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", "pll_cosim", "-s", "pll_cosim",
         "-P", "pll_cosim.BAND_RESET=2", "-P", "pll_cosim.COARSE_RESET=66",
         "-P", "pll_cosim.GEAR_RESET=1", "-P", "pll_cosim.MODE_RESET=1",
         "-P", "pll_cosim.START_STATE=2", "-P", "pll_cosim.WRITE_AFTER=100",
         "-P", "pll_cosim.WRITE_ADDR=8", "-P", "pll_cosim.WRITE_DATA=2",
         str(ROOT / "tb" / "cosim" / "pll_cosim.sv"),
         *[str(path) for path in RTL]],
        capture_output=True, text=True, cwd=tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([ngspice, "-b", str(BENCHES / "cosim_smoke.cir")],
                         capture_output=True, text=True, cwd=tmp_path, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "timestep too small" not in log, log

    bits = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "bit":
            bits[(fields[1], fields[2])] = float(fields[3]) > 0.35
    names = (["b1", "b0"] + [f"c{k}" for k in range(6, -1, -1)]
             + [f"u{k}" for k in range(15, -1, -1)] + ["out_en", "lock", "ref_lost", "cal_fail"])
    assert len(bits) == 2 * len(names), log

    def word(time):
        return "".join("1" if bits[(time, name)] else "0" for name in names)

    # band 2, coarse 66, status in lock and then in bypass without reference; early is held
    # low, so the thermometer mode's half-unit proportional term rounds the preset 7 to 6 units
    assert len(names) == 29
    assert word("100n") == "10" + "1000010" + "0" * 10 + "1" * 6 + "1100"
    assert word("395n") == "10" + "1000010" + "0" * 10 + "1" * 6 + "1010"


def test_cosim_input_order(tmp_path):
    run_bench("tb_cosim_inputs", tmp_path, sources=[*RTL, ROOT / "tb" / "cosim" / "pll_cosim.sv"])


def test_yosys_reads_the_logic(tmp_path):
    require("yosys")
    script = ("read_slang " + " ".join(str(path) for path in RTL)
              + "; hierarchy -top pll_ctrl; synth -top pll_ctrl; stat")
    run = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                         capture_output=True, text=True, timeout=600)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert run.returncode == 0, run.stdout + run.stderr + log
    cells = [int(line.split()[0]) for line in log.splitlines()
             if line.strip().endswith(" cells") and line.split()[0].isdigit()]
    assert cells and cells[-1] > 0, log
    print(f"pll_ctrl synthesises to {cells[-1]} generic cells")


def test_fine_code_holds_the_preset_at_reset_release(tmp_path):
    run_bench("tb_start", tmp_path)


# reference period in ps and clk_mod over the reference at band 0, coarse 64 and 7 units
@pytest.mark.parametrize("ref_ps, ratio", [
    ("5000.0", "0.45"), ("5000.0", "1.1"), ("5000.0", "1.7"),
    ("4000.0", "0.8"), ("4000.0", "1.45"), ("4000.0", "2.0"),
    ("3333.0", "0.62"), ("3333.0", "1.3"), ("3333.0", "2.6"), ("3333.0", "5.0"),
])
def test_search_ends_near_the_ideal_code(tmp_path, ref_ps, ratio):
    run_bench("tb_search", tmp_path, parameters={"REF_PS": ref_ps, "RATIO0": ratio})


# A 4-period stop in the last band window and in the first two coarse windows. With a
# missing-edge flag after 3 periods it is a loss, and with one after 12 periods the monitor
# takes it as a pause.
@pytest.mark.parametrize("pause, window, stop", [(4, 4, 12), (4, 5, 12), (4, 6, 12), (4, 4, 3), (4, 6, 3),
                                                 (40, 6, 3)])
def test_search_repeats_a_paused_window(tmp_path, pause, window, stop):
    run_bench("tb_search", tmp_path, parameters={
        "REF_PS": "4000.0", "RATIO0": "0.8", "PAUSE": pause, "PAUSE_WINDOW": window, "STOP_PS": f"{stop * 4000.0}"})


def test_search_repeats_a_paused_window_at_low_ratio(tmp_path):
    run_bench("tb_search", tmp_path, parameters={
        "REF_PS": "4000.0", "RATIO0": "0.8", "PAUSE": 4, "PAUSE_WINDOW": 1, "STOP_PS": "48000.0"})


def test_monitor_learns_the_gap_and_times_pauses_and_losses(tmp_path):
    run_bench("tb_ref_monitor", tmp_path, sources=[ROOT / "rtl" / "ref_monitor.sv", ROOT / "rtl" / "sync.sv"])


def test_writes_and_restart_wait_for_the_window_end(tmp_path):
    run_bench("tb_hold", tmp_path, parameters={"REF_PS": "4000.0", "RATIO0": "1.0"})


def test_watchdog_restarts_a_held_search_once_then_fails(tmp_path):
    # a missing-edge flag after 12 periods leaves each 4-period stop a pause
    output = run_bench("tb_hold", tmp_path, parameters={"REF_PS": "4000.0", "RATIO0": "1.0", "WATCHDOG": 1,
                                                       "STOP_PS": "48000.0"})
    assert "searches 2," in output


def test_watchdog_runs_through_loss_restarts(tmp_path):
    output = run_bench("tb_hold", tmp_path, parameters={"REF_PS": "4000.0", "RATIO0": "1.0", "WATCHDOG": 2})
    assert "cal_fail" in output


def test_sequence_locks_after_the_search(tmp_path):
    run_bench("tb_sequence", tmp_path, parameters={"REF_PS": "4000.0", "RATIO0": "0.8"})


def test_sequence_fails_on_an_unreachable_ring(tmp_path):
    run_bench("tb_sequence", tmp_path, parameters={
        "RATIO0": "0.3", "EXPECT_FAIL": 1, "EXPECT_MOVES": 2, "FIRST_MOVE": -1})


# preset two coarse steps fast and slow: the check moves the code toward the touched limit until
# the needed fine code (7 at 64, 7.8 units a step) leaves a unit of room, which takes two moves
@pytest.mark.parametrize("coarse, moves, first", [(62, 2, 1), (66, 2, -1)])
def test_check_moves_the_coarse_code(tmp_path, coarse, moves, first):
    run_bench("tb_sequence", tmp_path, parameters={
        "RATIO0": "2.0", "START_STATE": 1, "COARSE_RESET": coarse,
        "EXPECT_MOVES": moves, "FIRST_MOVE": first})


def test_reference_loss_and_return_in_lock(tmp_path):
    run_bench("tb_monitor", tmp_path, parameters={"RATIO0": "2.0"})


@pytest.mark.parametrize("start", [0, 1, 2, 3])
def test_start_states(tmp_path, start):
    run_bench("tb_start_state", tmp_path, parameters={"START_STATE": start})


COUNT_SOURCES = [ROOT / "rtl" / name for name in ("sync.sv", "ref_window.sv", "freq_count.sv")]


# clk_mod period, reference period and window: the lock ratio, near it, the search's lowest and
# highest ratios and one between, each count checked against the quarter edges it spans
@pytest.mark.parametrize("mod_ps, ref_ps, length, expect", [
    ("2000.0", "4000.0", 96, 768),
    ("1986.4", "4000.0", 48, 0),
    ("7406.7", "3333.0", 4, 0),
    ("4624.0", "5000.0", 16, 0),
    ("667.3", "3333.0", 96, 0),
])
def test_count_in_quarters(tmp_path, mod_ps, ref_ps, length, expect):
    output = run_bench("tb_count", tmp_path, sources=COUNT_SOURCES, parameters={
        "MOD_PS": mod_ps, "REF_PS": ref_ps, "LENGTH": length, "EXPECT": expect})
    assert " 0 forced late" in output


@pytest.mark.parametrize("mod_ps, ref_ps, length, expect", [
    ("2000.0", "4000.0", 16, 128),
    ("4624.0", "5000.0", 16, 0),
])
def test_count_corrects_a_late_synchroniser(tmp_path, mod_ps, ref_ps, length, expect):
    run_bench("tb_count", tmp_path, sources=COUNT_SOURCES, parameters={
        "MOD_PS": mod_ps, "REF_PS": ref_ps, "LENGTH": length, "EXPECT": expect, "LATE": 1})


def test_count_sees_a_swapped_div4(tmp_path):
    require("iverilog")
    require("vvp")
    binary = tmp_path / "tb_count"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-s", "tb_count", "-o", str(binary),
                            "-P", "tb_count.SWAP_DIV4=1", "-P", "tb_count.MOD_PS=4624.0",
                            "-P", "tb_count.REF_PS=5000.0",
                            *[str(path) for path in COUNT_SOURCES], str(BENCHES / "tb_count.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    output = run.stdout + run.stderr
    assert "FAIL count within one quarter" in output, output


def test_loop_latency_is_the_models(tmp_path):
    """A turned decision reaches the unit word on the fourth clk_mod edge after its fb edge,
    and the retiming register takes it on the falling edge after that."""
    output = run_bench("tb_latency", tmp_path)
    found = re.search(r"latency_edges = (\d+)", output)
    assert found, "the latency bench printed no edge count"
    edges = int(found.group(1))
    assert edges == 4
    # two clk_mod periods a reference period
    assert model_bench.LATENCY == (edges + 0.5) / 2


REGISTER_PORTS = ("band", "coarse", "unit", "out_en", "lock", "cal_fail")


def port_drivers(netlist, top):
    """For each bit of the top's output ports, the type of the cell that drives it."""
    module = netlist["modules"][top]
    drivers = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) == "output":
                for bit in bits:
                    drivers[bit] = cell["type"]
    found = {}
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            found[name] = [drivers.get(bit, "constant" if isinstance(bit, str) else "none")
                           for bit in port["bits"]]
    return found


def test_port_drivers_name_the_cell_on_each_bit():
    netlist = {"modules": {"top": {
        "ports": {"q": {"direction": "output", "bits": [5, 6]}, "a": {"direction": "input", "bits": [2]}},
        "cells": {"f": {"type": "$_DFF_P_", "port_directions": {"D": "input", "Q": "output"},
                        "connections": {"D": [2], "Q": [5]}},
                  "g": {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                        "connections": {"A": [2], "B": [5], "Y": [6]}}}}}}
    assert port_drivers(netlist, "top") == {"q": ["$_DFF_P_", "$_AND_"]}


def test_outputs_to_the_retiming_register_come_from_flops(tmp_path):
    require("yosys")
    path = tmp_path / "pll_ctrl.json"
    script = ("read_slang " + " ".join(str(p) for p in RTL)
              + "; hierarchy -top pll_ctrl; synth -flatten -top pll_ctrl; opt_clean; write_json " + str(path))
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    drivers = port_drivers(json.loads(path.read_text()), "pll_ctrl")
    for port in REGISTER_PORTS:
        assert port in drivers, f"{port}: no such output"
        gates = [kind for kind in drivers[port] if "DFF" not in kind]
        assert not gates, f"{port}: driven through {sorted(set(gates))}, not straight from a flop"
    # ref_lost goes to no register: it is the synchronised loss or'ed with the hold that the
    # missing-edge flag clocks, so it follows the flag with no clk_mod delay
    module = json.loads(path.read_text())["modules"]["pll_ctrl"]
    cells = {bit: cell for cell in module["cells"].values() for pin, bits in cell["connections"].items()
             if cell.get("port_directions", {}).get(pin) == "output" for bit in bits}
    (bit,) = module["ports"]["ref_lost"]["bits"]
    gate = cells[bit]
    assert gate["type"] == "$_OR_", f"ref_lost: driven by {gate['type']}, not one or gate"
    inputs = [cells[gate["connections"][pin][0]]["type"] for pin in ("A", "B")]
    assert all("DFF" in kind for kind in inputs), f"ref_lost: or gate of {inputs}, not of two flops"
