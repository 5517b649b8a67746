import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fine_switch"
SCRIPT = ROOT / "tb" / "fine_switch.py"

spec = importlib.util.spec_from_file_location("fine_switch", SCRIPT)
fine_switch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fine_switch)

VDD = 0.7
PERIOD = 250e-12
EDGE = 10e-12
T = np.arange(0.0, 1.5e-9, 0.25e-12)

# p2 crosses vdd/2 rising at every whole period, n2 is its complement
P2 = VDD / 2 * (1 + np.sin(2 * np.pi * T / PERIOD))
N2 = VDD - P2


def ramp(times, start_level, crossings):
    """a level that swaps at each crossing time, with EDGE-long ramps"""
    corners = [(0.0, start_level)]
    level = start_level
    for time in crossings:
        corners += [(time - EDGE / 2, level), (time + EDGE / 2, VDD - level)]
        level = VDD - level
    corners.append((times[-1], level))
    corner_times, values = zip(*corners)
    return np.interp(times, corner_times, values)


def unit(on_phases, off_phases=()):
    """u and ub of a unit switched on with ub at the first phase and u at the
    second of each pair, in periods after the p2 rise of period 2, 3 ..."""
    ub_times, u_times = [], []
    for index, (first, second) in enumerate(list(on_phases) + list(off_phases)):
        base = (2 + index) * PERIOD
        ub_times.append(base + first * PERIOD)
        u_times.append(base + second * PERIOD)
    order = np.argsort(u_times)
    u = ramp(T, 0.0, np.array(u_times)[order])
    ub = ramp(T, VDD, np.array(ub_times)[order])
    return u, ub


def distance_pct(phase):
    return (1 - np.sin(2 * np.pi * phase)) / 2 * 100


# distance of the node from its holder's level

def test_known_answer_is_the_far_end_of_the_interval():
    # ub crosses at 0.10 and u at 0.15 of the period: the far end is ub's
    figures = fine_switch.switch_figures(T, P2, N2, [unit([(0.10, 0.15)])], VDD, 0.0, T[-1])
    assert figures["fine_switch_pct"] == pytest.approx(distance_pct(0.10), abs=0.05)
    assert figures["switch_events"] == 1
    assert figures["switch_phase_min"] == pytest.approx(0.125, abs=1e-3)


def test_interval_holds_both_drive_edges_in_either_order():
    # u ahead of ub gives the same interval
    u, ub = unit([(0.15, 0.10)])
    figures = fine_switch.switch_figures(T, P2, N2, [(u, ub)], VDD, 0.0, T[-1])
    assert figures["fine_switch_pct"] == pytest.approx(distance_pct(0.10), abs=0.05)


def test_odd_units_are_read_on_n2_against_vss():
    # at the middle of the plateau both kinds stand at their holders' levels;
    # read against the wrong node or level they would be a whole vdd away
    quiet = unit([(0.24, 0.26)])
    figures = fine_switch.switch_figures(T, P2, N2, [quiet, quiet], VDD, 0.0, T[-1])
    assert figures["fine_switch_pct"] < 0.5
    swapped = fine_switch.switch_figures(T, N2, P2, [quiet, quiet], VDD, 0.0, T[-1])
    assert swapped["fine_switch_pct"] > 99


def test_switching_off_is_counted():
    u, ub = unit([(0.24, 0.26)], [(0.60, 0.62)])
    figures = fine_switch.switch_figures(T, P2, N2, [(u, ub)], VDD, 0.0, T[-1])
    assert figures["switch_events"] == 2
    # p2 falls towards its low at 0.75, so the later end is the far one
    assert figures["fine_switch_pct"] == pytest.approx(distance_pct(0.62), abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_unit_in_either_order(order):
    near = unit([(0.22, 0.25)])
    far = unit([(0.05, 0.08)])
    drives = [near, quiet_low(), far] if order == 0 else [far, quiet_low(), near]
    figures = fine_switch.switch_figures(T, P2, N2, drives, VDD, 0.0, T[-1])
    assert figures["fine_switch_pct"] == pytest.approx(distance_pct(0.05), abs=0.05)
    assert figures["worst_unit"] == (2 if order == 0 else 0)


def quiet_low():
    return unit([(0.25, 0.27)])


def test_switching_before_the_window_is_left_out():
    late = unit([(0.24, 0.26)], [(0.05, 0.08)])
    figures = fine_switch.switch_figures(T, P2, N2, [late], VDD, 2.9 * PERIOD, T[-1])
    assert figures["switch_events"] == 1


def test_switching_after_the_window_is_left_out():
    early = unit([(0.05, 0.08)], [(0.60, 0.62)])
    figures = fine_switch.switch_figures(T, P2, N2, [early], VDD, 0.0, 2.9 * PERIOD)
    assert figures["switch_events"] == 1
    assert figures["fine_switch_pct"] == pytest.approx(distance_pct(0.05), abs=0.05)


def test_u_without_ub_fails():
    u, _ = unit([(0.10, 0.15)])
    with pytest.raises(fine_switch.MeasureError, match="no opposite ub edge"):
        fine_switch.switch_figures(T, P2, N2, [(u, np.full_like(T, VDD))], VDD, 0.0, T[-1])


def test_ub_without_u_fails():
    _, ub = unit([(0.10, 0.15)])
    with pytest.raises(fine_switch.MeasureError, match="has no u edge"):
        fine_switch.switch_figures(T, P2, N2, [(np.zeros_like(T), ub)], VDD, 0.0, T[-1])


def test_nothing_switching_fails():
    with pytest.raises(fine_switch.MeasureError, match="no unit switches"):
        fine_switch.switch_figures(T, P2, N2, [(np.zeros_like(T), np.full_like(T, VDD))], VDD, 0.0, T[-1])


# setup and hold of the phase flops

CLOCK_FALLS = 100e-12 + PERIOD * np.arange(6)
CLOCK = ramp(T, VDD, np.sort(np.concatenate([CLOCK_FALLS, CLOCK_FALLS[:-1] + PERIOD / 2])))


def flop(d_time, q_time):
    return ramp(T, 0.0, [d_time]), ramp(T, 0.0, [q_time])


def test_margins_known_answer():
    # d at 1030 ps, taken by the fall at 1100 ps, the fall before at 850 ps
    d, q = flop(1030e-12, 1115e-12)
    setup, hold = fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "fall", 0.0, T[-1])
    assert setup == [pytest.approx(70e-12, abs=0.1e-12)]
    assert hold == [pytest.approx(180e-12, abs=0.1e-12)]


def test_margins_read_on_the_other_edge_differ():
    # the rises sit at 975 and 1225 ps, so the rising edge before q reads -55 ps
    d, q = flop(1030e-12, 1115e-12)
    setup, _ = fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "rise", 0.0, T[-1])
    assert setup == [pytest.approx(-55e-12, abs=0.1e-12)]


def test_capture_a_period_late_reads_a_negative_hold():
    d, q = flop(1030e-12, 1365e-12)
    setup, hold = fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "fall", 0.0, T[-1])
    assert hold[0] == pytest.approx(-70e-12, abs=0.1e-12)
    assert setup[0] > 0


def test_q_following_d_at_once_reads_a_negative_setup():
    d, q = flop(1030e-12, 1045e-12)
    setup, _ = fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "fall", 0.0, T[-1])
    assert setup[0] == pytest.approx(850e-12 - 1030e-12, abs=0.1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margins_over_flops_in_either_order(order):
    early = flop(980e-12, 1115e-12)
    late = flop(1060e-12, 1115e-12)
    flops = [early, late] if order == 0 else [late, early]
    figures = fine_switch.margin_figures(T, CLOCK, flops, VDD / 2, "fall", 0.0, T[-1])
    assert figures["phase_setup_ps"] == pytest.approx(40, abs=0.1)
    assert figures["phase_hold_ps"] == pytest.approx(130, abs=0.1)
    assert figures["phase_captures"] == 2


LAG = 12e-12
CLOCK_B = ramp(T, 0.0, np.sort(np.concatenate([CLOCK_FALLS, CLOCK_FALLS[:-1] + PERIOD / 2])) + LAG)


def test_complement_clock_shortens_hold_alone():
    d, q = flop(1030e-12, 1115e-12)
    setup, hold = fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "fall", 0.0, T[-1], CLOCK_B)
    assert setup == [pytest.approx(70e-12, abs=0.1e-12)]
    assert hold == [pytest.approx(180e-12 - LAG, abs=0.1e-12)]


def test_complement_clock_leading_leaves_hold_to_the_clock():
    early = ramp(T, 0.0, np.sort(np.concatenate([CLOCK_FALLS, CLOCK_FALLS[:-1] + PERIOD / 2])) - LAG)
    d, q = flop(1030e-12, 1115e-12)
    setup, hold = fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "fall", 0.0, T[-1], early)
    assert setup == [pytest.approx(70e-12, abs=0.1e-12)]
    assert hold == [pytest.approx(180e-12, abs=0.1e-12)]


def test_complement_clock_that_never_moves_fails():
    d, q = flop(1030e-12, 1115e-12)
    with pytest.raises(fine_switch.MeasureError, match="0 complement clock edges"):
        fine_switch.capture_margins(T, d, CLOCK, q, VDD / 2, "fall", 0.0, T[-1], np.zeros_like(T))


def test_d_never_reaching_q_fails():
    d, _ = flop(1030e-12, 1115e-12)
    with pytest.raises(fine_switch.MeasureError, match="never reaches q"):
        fine_switch.capture_margins(T, d, CLOCK, np.zeros_like(T), VDD / 2, "fall", 0.0, T[-1])


# command line

def run_cli(data, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--data", str(data), "--vdd", "0.7", "--t0", "0", "--t1", "1.4e-9",
                           "--high", "v(p2)", "--low", "v(n2)", "--u", "v(u{})", "--ub", "v(ub{})",
                           "--units", "2", *extra], capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def test_cli_known_answer():
    result = run_cli(CASES / "switch.txt", "--clock", "v(clock)", "--d", "v(d{})", "--q", "v(q{})")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fine_switch_pct"] == pytest.approx(distance_pct(0.10), abs=0.3)
    assert values["worst_unit"] == 1
    assert values["phase_setup_ps"] == pytest.approx(70, abs=1)
    assert values["phase_hold_ps"] == pytest.approx(130, abs=1)


@pytest.mark.parametrize("name, message", [("absent.txt", "cannot read"), ("garbled.txt", "not a number")])
def test_cli_bad_record_fails(name, message):
    result = run_cli(CASES / name)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_cli_window_past_the_record_fails():
    result = run_cli(CASES / "switch.txt", "--t1", "2e-9")
    assert result.returncode == 1
    assert "not inside the record" in result.stderr


def test_cli_clock_without_flops_fails():
    result = run_cli(CASES / "switch.txt", "--clock", "v(clock)")
    assert result.returncode == 1
    assert "go together" in result.stderr


def test_cli_complement_clock_alone_fails():
    result = run_cli(CASES / "switch.txt", "--clock-late", "v(clock)")
    assert result.returncode != 0
    assert "--clock-late needs --clock" in result.stderr
