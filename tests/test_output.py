import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "output"
SCRIPT = ROOT / "tb" / "output.py"

spec = importlib.util.spec_from_file_location("output", SCRIPT)
output = importlib.util.module_from_spec(spec)
spec.loader.exec_module(output)

VDD = 0.7
RAMP = 20e-12
PERIOD = 250e-12


def time_grid(stop, seed):
    # uneven steps, so no edge lands on a sample
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.0e-12, int(stop / 0.3e-12) + 1)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def signal(times, edges, start=0.0, bumps=()):
    # crossings of half supply at the given times, plus triangular bumps (time, peak)
    level = start
    corners = [(0.0, level)]
    for edge in edges:
        corners += [(edge - RAMP / 2, level), (edge + RAMP / 2, VDD - level)]
        level = VDD - level
    corner_times, corner_values = zip(*corners)
    v = np.interp(times, corner_times, corner_values)
    for time, peak in bumps:
        rest = np.interp(time, corner_times, corner_values)
        shape = np.clip(1 - np.abs(times - time) / (RAMP / 2), 0, None)
        v = v + shape * (peak - rest)
    return v


def clock_edges(first, high, count, period=PERIOD):
    edges = []
    for k in range(count):
        edges += [first + k * period, first + k * period + high]
    return edges


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


GATE = ["gate", "--clock", "v(outp)", "--enable", "v(en)", "--signal", "v(clk_out)",
        "--vdd", VDD, "--t0", 0.3e-9, "--phases", 1, "--max-gap", 1]
DUTY = ["duty", "--signal", "v(clk_out)", "--vth", VDD / 2, "--t0", 0]


# pulses and runts

def test_shortest_pulse_of_a_known_clock():
    times = time_grid(2.2e-9, 1)
    v = signal(times, clock_edges(0.1e-9, 0.3 * PERIOD, 8))
    pulse, count, runts = output.min_pulse(times, v, VDD, PERIOD, 0.0)
    assert pulse == pytest.approx(30.0, abs=0.05)
    assert count == 15
    assert runts == []


def test_pulse_kinds_follow_the_edges():
    # a high time of 30% must not be read as the 70% low time
    times = time_grid(1.2e-9, 2)
    v = signal(times, clock_edges(0.1e-9, 0.3 * PERIOD, 4))
    pulses = output.pulse_widths(times, v, VDD / 2, 0.0)
    highs = [width for _, width, kind in pulses if kind == "high"]
    lows = [width for _, width, kind in pulses if kind == "low"]
    assert np.allclose(highs, 0.3 * PERIOD, atol=0.1e-12)
    assert np.allclose(lows, 0.7 * PERIOD, atol=0.1e-12)


def test_short_pulse_at_the_gate_opening():
    # a 20% first pulse after a long low time, then a 50% clock
    times = time_grid(2.0e-9, 3)
    edges = [0.5e-9, 0.5e-9 + 0.2 * PERIOD] + clock_edges(0.5e-9 + PERIOD, 0.5 * PERIOD, 4)
    v = signal(times, edges)
    pulse, _, _ = output.min_pulse(times, v, VDD, PERIOD, 0.0)
    assert pulse == pytest.approx(20.0, abs=0.05)


def test_runt_below_half_supply_counts_as_zero():
    times = time_grid(2.0e-9, 4)
    v = signal(times, clock_edges(0.2e-9, 0.5 * PERIOD, 3), bumps=[(1.6e-9, 0.3)])
    pulse, _, runts = output.min_pulse(times, v, VDD, PERIOD, 0.0)
    assert pulse == 0.0
    assert len(runts) == 1
    assert runts[0][1] == pytest.approx(0.3 / VDD, abs=0.01)


def test_runt_from_the_high_rail():
    times = time_grid(2.0e-9, 5)
    v = signal(times, [], start=VDD, bumps=[(1.0e-9, 0.45)])
    runts = output.rest_level_runts(times, v, VDD, 0.0)
    assert len(runts) == 1
    assert runts[0][1] == pytest.approx(0.25 / VDD, abs=0.01)


def test_small_ripple_is_not_a_runt():
    times = time_grid(2.0e-9, 6)
    v = signal(times, clock_edges(0.2e-9, 0.5 * PERIOD, 3), bumps=[(1.6e-9, 0.05)])
    assert output.rest_level_runts(times, v, VDD, 0.0) == []


def test_pulse_through_half_supply_short_of_the_rail_is_measured():
    # crosses half supply and turns back at 0.5 V: a narrow pulse, not a runt
    times = time_grid(2.0e-9, 7)
    v = signal(times, clock_edges(0.2e-9, 0.5 * PERIOD, 3), bumps=[(1.6e-9, 0.5)])
    pulse, _, runts = output.min_pulse(times, v, VDD, PERIOD, 0.0)
    assert runts == []
    assert 0.0 < pulse < 10.0


def test_signal_left_between_the_rails_is_a_runt():
    times = time_grid(1.0e-9, 8)
    v = signal(times, clock_edges(0.2e-9, 0.5 * PERIOD, 2))
    v[times > 0.9e-9] = 0.3
    assert len(output.rest_level_runts(times, v, VDD, 0.0)) == 1


def test_pulses_before_t0_are_left_out():
    times = time_grid(2.0e-9, 9)
    edges = [0.2e-9, 0.22e-9] + clock_edges(0.5e-9, 0.5 * PERIOD, 4)
    v = signal(times, edges)
    pulse, _, _ = output.min_pulse(times, v, VDD, PERIOD, 0.3e-9)
    assert pulse == pytest.approx(50.0, abs=0.05)


def test_no_pulse_fails():
    times = time_grid(1.0e-9, 10)
    with pytest.raises(output.MeasureError, match="no whole pulse"):
        output.min_pulse(times, np.zeros_like(times), VDD, PERIOD, 0.0)


# period, phases and duty

def test_period_is_a_whole_cycle():
    # a half period read as the period would be 2x off
    times = time_grid(2.0e-9, 11)
    v = signal(times, clock_edges(0.1e-9, 0.3 * PERIOD, 7))
    period, _ = output.clock_period(times, v, VDD / 2, 0.0)
    assert period == pytest.approx(PERIOD, abs=0.05e-12)


def test_edge_phase_after_the_clock_rise():
    rises = 0.1e-9 + PERIOD * np.arange(8)
    phases = output.edge_phases([0.1e-9 + 2 * PERIOD + 0.3 * PERIOD], rises, PERIOD)
    assert phases == pytest.approx([0.3], abs=1e-9)


def test_edge_before_the_clock_fails():
    with pytest.raises(output.MeasureError, match="before the first clock rise"):
        output.edge_phases([0.05e-9], [0.1e-9, 0.35e-9], PERIOD)


@pytest.mark.parametrize("phases, gap", [
    ([k / 8 for k in range(8)], 0.125),
    ([0.0, 0.1, 0.2, 0.9], 0.7),
    ([0.9, 0.1, 0.0, 0.2], 0.7),
])
def test_largest_phase_gap_wraps(phases, gap):
    assert output.largest_gap(phases) == pytest.approx(gap)


@pytest.mark.parametrize("high, duty", [(0.4, 40.0), (0.55, 55.0)])
def test_duty_known_answer(high, duty):
    # a swapped edge would read 100 - duty
    times = time_grid(2.2e-9, 12)
    v = signal(times, clock_edges(0.1e-9, high * PERIOD, 8))
    assert np.allclose(output.duty_cycles(times, v, VDD / 2, 0.0), duty, atol=0.05)


def test_duty_with_a_glitch_in_a_cycle_fails():
    times = time_grid(1.5e-9, 13)
    edges = clock_edges(0.1e-9, 0.5 * PERIOD, 5)
    edges = sorted(edges + [0.5e-9, 0.52e-9])
    v = signal(times, edges)
    with pytest.raises(output.MeasureError, match="lasts"):
        output.duty_cycles(times, v, VDD / 2, 0.0)


# worst of the runs

@pytest.mark.parametrize("values", [
    [("a", 48.0), ("b", 51.0)],
    [("b", 51.0), ("a", 48.0)],
])
def test_worst_in_both_orders(values):
    assert output.worst(values, "min") == ("a", 48.0)
    assert output.worst(values, "max") == ("b", 51.0)


def test_worst_of_nothing_fails():
    with pytest.raises(output.MeasureError):
        output.worst([], "min")


# command line on the cases

def test_cli_gate_known_answer():
    run = run_cli(*GATE, "--data", CASES / "gate.txt")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["min_pulse_pct"] == pytest.approx(40.0, abs=0.01)
    assert result["runts"] == 0
    assert result["freq_ghz"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("order", [("gate.txt", "gate_wide.txt"), ("gate_wide.txt", "gate.txt")])
def test_cli_gate_worst_in_both_orders(order):
    args = [arg for name in order for arg in ("--data", CASES / name)]
    run = run_cli(*GATE, *args)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["min_pulse_pct"] == pytest.approx(40.0, abs=0.01)


def test_cli_gate_runt_shows_in_the_pulse():
    run = run_cli(*GATE, "--data", CASES / "gate_wide.txt", "--data", CASES / "runt.txt")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["min_pulse_pct"] == 0.0
    assert result["runts"] == 1
    assert "runt at 1720.0 ps" in run.stderr


def test_cli_gate_too_few_phases_fails():
    run = run_cli(*GATE[:-4], "--phases", 8, "--max-gap", 0.15, "--data", CASES / "gate.txt")
    assert run.returncode != 0
    assert "1 enable edges, need 8" in run.stderr


@pytest.mark.parametrize("order", [("duty40.txt", "duty55.txt"), ("duty55.txt", "duty40.txt")])
def test_cli_duty_in_both_orders(order):
    args = [arg for name in order for arg in ("--data", CASES / name)]
    run = run_cli(*DUTY, *args)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["duty_min_pct"] == pytest.approx(40.0, abs=0.01)
    assert result["duty_max_pct"] == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("command", [GATE, DUTY])
@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_cli_bad_input_fails(command, name):
    run = run_cli(*command, "--data", CASES / "gate.txt", "--data", CASES / name)
    assert run.returncode != 0
    assert run.stdout == ""
    assert name in run.stderr


def test_cli_missing_column_fails():
    run = run_cli("gate", "--clock", "v(outn)", "--enable", "v(en)", "--signal", "v(clk_out)",
                  "--vdd", VDD, "--t0", 0.3e-9, "--data", CASES / "gate.txt")
    assert run.returncode != 0
    assert "no column v(outn)" in run.stderr


# flattening with threshold offsets

LIBRARY = """\
.subckt unit d g vss
* one device and its wire
N1 d g vss vss nmos_lvt nfin=4 l=20n
C1 d vss {cwire*cap_scale} m=1
.ends
.subckt pair a b g vss
x1 a g vss unit
x2 b g
+ vss unit
.ends
"""

DECK = """\
two units
.include header.spice
.include lib.sp
vg g 0 0.35
xtop d1 d2 g 0 pair
Nload d1 g 0 0 pmos_lvt nfin=1 l=20n
.control
run
.endc
.end
"""


def device_offsets(text):
    return dict(re.findall(r"^(\S+) .*delvtrand=\{(\S+)\*vt_sigma\}", text, re.MULTILINE))


def test_flatten_names_and_nodes():
    text, devices = output.flatten(DECK, [LIBRARY])
    lines = text.splitlines()
    assert lines[0] == "two units"
    assert ".include header.spice" in lines
    assert "n.xtop.x1.n1 d1 g 0 0 nmos_lvt nfin=4 l=20n" in lines
    assert "n.xtop.x2.n1 d2 g 0 0 nmos_lvt nfin=4 l=20n" in lines
    assert "c.xtop.x1.c1 d1 0 {cwire*cap_scale} m=1" in lines
    assert "nload d1 g 0 0 pmos_lvt nfin=1 l=20n" in lines
    assert [name for name, _, _ in devices] == ["n.xtop.x1.n1", "n.xtop.x2.n1", "nload"]
    assert "delvtrand" not in text


def test_flatten_keeps_internal_nodes_apart():
    library = ".subckt inv a y vdd vss\nN1 mid a vdd vdd pmos_lvt nfin=2 l=20n\nN2 y mid vss vss nmos_lvt nfin=2 l=20n\n.ends\n"
    deck = "t\nx1 a b vdd 0 inv\nx2 b c vdd 0 inv\n.end\n"
    text, _ = output.flatten(deck, [library])
    assert "n.x1.n1 x1.mid a vdd vdd pmos_lvt nfin=2 l=20n" in text
    assert "n.x2.n2 c x2.mid 0 0 nmos_lvt nfin=2 l=20n" in text


def test_instances_of_one_subcircuit_draw_apart():
    text, _ = output.flatten(DECK, [LIBRARY], seed=1)
    offsets = device_offsets(text)
    assert set(offsets) == {"n.xtop.x1.n1", "n.xtop.x2.n1", "nload"}
    assert offsets["n.xtop.x1.n1"] != offsets["n.xtop.x2.n1"]


def test_a_seed_repeats_and_another_differs():
    first, _ = output.flatten(DECK, [LIBRARY], seed=7)
    again, _ = output.flatten(DECK, [LIBRARY], seed=7)
    other, _ = output.flatten(DECK, [LIBRARY], seed=8)
    assert first == again
    assert device_offsets(first) != device_offsets(other)


def test_offset_sigma_falls_with_the_fins():
    # written offset is the device's standard normal draw over sqrt(nfin)
    text, devices = output.flatten(DECK, [LIBRARY], seed=3)
    offsets = device_offsets(text)
    for name, nfin, offset in devices:
        assert float(offsets[name]) == pytest.approx(output.offset_of(3, name) / np.sqrt(nfin), abs=1e-6)
        assert offset == pytest.approx(output.offset_of(3, name) / np.sqrt(nfin))


def test_draws_are_standard_normal():
    # a factor of 2 in sigma or a bias would show over 4000 draws
    draws = np.array([output.offset_of(seed, f"n.x{k}.n1") for seed in (1, 2) for k in range(2000)])
    assert abs(draws.mean()) < 0.06
    assert draws.std() == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("library, deck, message", [
    (LIBRARY, DECK.replace("pair\n", "pairs\n"), "no subcircuit pairs"),
    (LIBRARY, DECK.replace("xtop d1 d2 g 0", "xtop d1 d2 0"), "3 nodes for the 4 ports"),
    (LIBRARY.replace(" nfin=4", ""), DECK, "has no nfin"),
    (LIBRARY.replace("C1 d vss", "L1 d vss"), DECK, "only N, R, C and X"),
    (LIBRARY + LIBRARY.replace(" nfin=4", " nfin=2", 1), DECK, "defined twice, differently"),
    (LIBRARY.replace(".ends\n.subckt pair", ".subckt pair"), DECK, "nested"),
])
def test_flatten_bad_netlist_fails(library, deck, message):
    with pytest.raises(output.MeasureError, match=message):
        output.flatten(deck, [library], seed=1)


def test_flatten_takes_a_repeated_identical_definition_once():
    once = output.flatten(DECK, [LIBRARY], seed=1)
    assert output.flatten(DECK, [LIBRARY + LIBRARY], seed=1) == once


def test_cli_flatten_drops_the_library_include(tmp_path):
    (tmp_path / "lib.sp").write_text(LIBRARY)
    (tmp_path / "deck.sp").write_text(DECK)
    run = run_cli("flatten", "--deck", tmp_path / "deck.sp", "--library", tmp_path / "lib.sp",
                  "--seed", 2, "--out", tmp_path / "flat.sp")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["devices"] == 3
    text = (tmp_path / "flat.sp").read_text()
    assert ".include lib.sp" not in text
    assert ".include header.spice" in text
    assert len(device_offsets(text)) == 3


def test_cli_flatten_missing_library_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    run = run_cli("flatten", "--deck", tmp_path / "deck.sp", "--library", tmp_path / "lib.sp",
                  "--out", tmp_path / "flat.sp")
    assert run.returncode != 0
    assert "cannot read" in run.stderr
    assert not (tmp_path / "flat.sp").exists()


def test_ngspice_takes_each_instance_offset(tmp_path):
    # two instances of one subcircuit at one bias carry different currents,
    # and ngspice reads back the offset that was written
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so this check cannot run")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so this check cannot run")
    kit = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit / 'osdi' / 'bsimcmg.osdi'}\n")
    (tmp_path / "lib.sp").write_text(".subckt unit d g vss\nN1 d g vss vss nmos_lvt nfin=2 l=20n\n.ends\n")
    deck = (f"two units\n.include {kit / 'ngspice' / '7nm_TT.pm'}\n.include lib.sp\n.param vt_sigma=0.02\n"
            "vg g 0 0.35\nvd1 d1 0 0.7\nvd2 d2 0 0.7\nx1 d1 g 0 unit\nx2 d2 g 0 unit\n"
            ".control\nop\nprint i(vd1) i(vd2) @n.x1.n1[delvtrand]\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)

    def currents(seed):
        flags = [] if seed is None else ["--seed", seed]
        flat = run_cli("flatten", "--deck", tmp_path / "deck.sp", "--library", tmp_path / "lib.sp",
                       *flags, "--out", tmp_path / "flat.sp")
        assert flat.returncode == 0, flat.stderr
        run = subprocess.run([ngspice, "-b", "flat.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
        log = run.stdout + run.stderr
        assert run.returncode == 0 and "rror" not in log, log
        values = dict(re.findall(r"^(\S+) = (\S+)", log, re.MULTILINE))
        return float(values["i(vd1)"]), float(values["i(vd2)"]), float(values.get("@n.x1.n1[delvtrand]", "nan"))

    plain = currents(None)
    assert plain[0] == pytest.approx(plain[1], rel=1e-9)
    first = currents(5)
    again = currents(5)
    assert first == again
    assert abs(first[0] / first[1] - 1) > 0.01
    assert first[2] == pytest.approx(0.02 * output.offset_of(5, "n.x1.n1") / np.sqrt(2), rel=1e-4)
