import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
SCRIPT = ROOT / "tb" / "startup.py"

spec = importlib.util.spec_from_file_location("startup", SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

VDD = 0.7
VTH = 0.35
RAMP = 20e-12
RING = 0.5e-9
RELEASE = 0.5e-9


def time_grid(stop, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.0e-12, int(stop / 0.3e-12) + 1)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def square(times, first_rise, period, stop):
    corners = [(0.0, 0.0)]
    rise = first_rise
    while rise < stop:
        fall = rise + period / 2
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD), (fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
        rise += period
    corner_times, corner_values = zip(*corners)
    return np.interp(times, corner_times, corner_values)


def levels_of(bits):
    return [VDD * bit for bit in bits]


def test_reset_code_known_answer():
    figures = startup.register_figures(levels_of(startup.reset_levels()), VTH)
    assert figures == {"band": 0, "coarse": 64, "fine": 7, "reset_code_ok": 1}


@pytest.mark.parametrize("bit, band, coarse, fine", [
    (23, 1, 64, 7),   # band bit 0 set
    (24, 2, 64, 7),   # band bit 1 set
    (5, 0, 96, 7),    # coarse bit 5 set
    (14, 0, 64, 8),   # unit 7 set
])
def test_reset_code_one_bit_wrong(bit, band, coarse, fine):
    bits = startup.reset_levels()
    bits[bit] ^= 1
    figures = startup.register_figures(levels_of(bits), VTH)
    assert (figures["band"], figures["coarse"], figures["fine"]) == (band, coarse, fine)
    assert figures["reset_code_ok"] == 0


def test_reset_code_of_the_powered_up_states():
    band3_coarse0 = [0] * 7 + [0] * 16 + [1, 1]
    figures = startup.register_figures(levels_of(band3_coarse0), VTH)
    assert (figures["band"], figures["coarse"], figures["reset_code_ok"]) == (3, 0, 0)
    band0_coarse127 = [1] * 7 + [0] * 16 + [0, 0]
    figures = startup.register_figures(levels_of(band0_coarse127), VTH)
    assert (figures["band"], figures["coarse"], figures["reset_code_ok"]) == (0, 127, 0)


def test_reset_code_seven_units_in_another_pattern_fails():
    # fine code 7 counts the same, but the drivers must hold units 0 to 6
    bits = startup.reset_levels()
    bits[7] = 0
    bits[14] = 1
    figures = startup.register_figures(levels_of(bits), VTH)
    assert figures["fine"] == 7
    assert figures["reset_code_ok"] == 0


def test_reset_code_wrong_length_fails():
    with pytest.raises(startup.MeasureError):
        startup.register_figures(levels_of(startup.reset_levels())[:24], VTH)
    levels = levels_of(startup.reset_levels())
    levels[3] = float("nan")
    with pytest.raises(startup.MeasureError):
        startup.register_figures(levels, VTH)


@pytest.mark.parametrize("division, divided", [(8, 1), (4, 0), (16, 0)])
def test_divided_clock_ratio(division, divided):
    stop = 12e-9
    times = time_grid(stop, seed=division)
    ring = square(times, 0.8e-9, RING, stop)
    clock = square(times, 0.8e-9 + 0.05e-9, division * RING, stop)
    figures = startup.divided_clock(times, ring, clock, VTH, RELEASE, 4)
    assert figures["divided"] == divided
    assert figures["ring_per_half_min"] == division // 2
    assert figures["ring_per_half_max"] == division // 2


def toggles(times, edges):
    corners = [(0.0, 0.0)]
    level = 0.0
    for edge in edges:
        corners += [(edge - RAMP / 2, level), (edge + RAMP / 2, VDD - level)]
        level = VDD - level
    corner_times, corner_values = zip(*corners)
    return np.interp(times, corner_times, corner_values)


@pytest.mark.parametrize("halves", [(4, 5), (5, 4), (4, 3), (3, 4)])
def test_divided_clock_uneven_halves_in_both_orders(halves):
    stop = 8e-9
    times = time_grid(stop, seed=sum(halves))
    ring = square(times, 0.8e-9, RING, stop)
    first = 0.85e-9
    edges = [first, first + halves[0] * RING, first + (halves[0] + halves[1]) * RING]
    figures = startup.divided_clock(times, ring, toggles(times, edges), VTH, RELEASE, 4)
    assert figures["divided"] == 0
    assert figures["ring_per_half_min"] == min(halves)
    assert figures["ring_per_half_max"] == max(halves)


def test_divided_clock_stopped_or_before_release():
    stop = 6e-9
    times = time_grid(stop, seed=3)
    ring = square(times, 0.8e-9, RING, stop)
    stopped = np.zeros_like(times)
    figures = startup.divided_clock(times, ring, stopped, VTH, RELEASE, 4)
    assert figures == {"clock_edges": 0, "divided": 0}
    # a clock that toggles only before the release does not count
    early = np.where(times < RELEASE, square(times, 0.1e-9, 0.2e-9, stop), 0.0)
    figures = startup.divided_clock(times, ring, early, VTH, RELEASE, 4)
    assert figures["divided"] == 0


def test_ring_period_known_answer():
    stop = 5e-9
    times = time_grid(stop, seed=5)
    ring = square(times, 0.8e-9, 0.37e-9, stop)
    assert startup.ring_period(times, ring, VTH, RELEASE, 1) == pytest.approx(0.37e-9, rel=1e-3)
    with pytest.raises(startup.MeasureError):
        startup.ring_period(times, ring, VTH, 4.9e-9, 1)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def register_arguments(name, reference_ps):
    return ["register", "--data", str(CASES / name), "--vth", str(VTH), "--release", "0.5e-9",
            "--at", "0.49e-9", "--ring", "v(outp)", "--clock", "v(clk_mod)", "--reference-ps", str(reference_ps)]


def test_cli_register_case():
    result = run_cli(*register_arguments("register.txt", 500))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["reset_code_ok"] == "1"
    assert figures["coarse"] == "64"
    assert figures["divided"] == "1"
    assert float(figures["period_ps"]) == pytest.approx(500, rel=1e-3)
    assert figures["period_ok"] == "1"
    # the same record against a ring twice as fast
    result = run_cli(*register_arguments("register.txt", 250))
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["period_ok"] == "0"


@pytest.mark.parametrize("name", ["garbled.txt", "missing_bit.txt", "absent.txt"])
def test_cli_bad_input_fails(name):
    result = run_cli(*register_arguments(name, 500))
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_register_outputs_by_name():
    # bits named in another order read another code
    names = [f"q{bit}" for bit in range(25)]
    names[6], names[0] = names[0], names[6]
    result = run_cli(*register_arguments("register.txt", 500), "--outputs", ",".join(names))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["coarse"] == "1"
    assert figures["reset_code_ok"] == "0"
    result = run_cli(*register_arguments("register.txt", 500), "--outputs", ",".join(names[:24]))
    assert result.returncode != 0


def test_timed_units_known_answer():
    levels = levels_of(startup.reset_levels()[7:23])
    assert startup.timed_figures(levels, VTH) == {"timed_fine": 7, "timed_code_ok": 1}


@pytest.mark.parametrize("unit", [0, 6, 7, 15])
def test_timed_units_one_wrong(unit):
    bits = startup.reset_levels()[7:23]
    bits[unit] ^= 1
    figures = startup.timed_figures(levels_of(bits), VTH)
    assert figures["timed_code_ok"] == 0


def test_timed_units_in_another_pattern_fail():
    bits = [0] * 9 + [1] * 7
    figures = startup.timed_figures(levels_of(bits), VTH)
    assert figures == {"timed_fine": 7, "timed_code_ok": 0}


def test_cli_timed_units_need_sixteen_names():
    names = ",".join(f"q{bit}" for bit in range(7, 22))
    result = run_cli(*register_arguments("register.txt", 500), "--timed", names)
    assert result.returncode != 0
    assert "expected 16" in result.stderr


def test_cli_timed_units_read_from_the_record():
    # the register's own unit outputs stand in for the phase flops here
    names = ",".join(f"q{bit}" for bit in range(7, 23))
    result = run_cli(*register_arguments("register.txt", 500), "--timed", names)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["timed_code_ok"] == "1"
    reversed_names = ",".join(f"q{bit}" for bit in reversed(range(7, 23)))
    result = run_cli(*register_arguments("register.txt", 500), "--timed", reversed_names)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["timed_code_ok"] == "0"
