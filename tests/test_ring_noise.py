import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring_noise"
SCRIPT = ROOT / "model" / "ring_noise.py"
sys.path.insert(0, str(ROOT / "model"))

import ring_noise  # noqa: E402

VDD = 0.7
PERIOD = 250e-12


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def edges(times, first_direction=1):
    times = np.asarray(times, dtype=float)
    directions = first_direction * np.where(np.arange(len(times)) % 2 == 0, 1, -1)
    return times, directions


# edge times

def test_crossings_of_a_sine_fall_at_known_times_and_directions():
    t = np.arange(0, 1e-9, 1e-12)
    v = VDD / 2 * (1 + np.sin(2 * math.pi * t / PERIOD))
    times, directions = ring_noise.crossings(t, v, VDD / 2)
    assert times[:4] == pytest.approx([125e-12, 250e-12, 375e-12, 500e-12], abs=2e-15)
    assert list(directions[:4]) == [-1, 1, -1, 1]


def test_bias_points_start_at_a_rising_edge():
    t = np.arange(0, 2e-9, 1e-12)
    outp = VDD / 2 * (1 + np.sin(2 * math.pi * t / PERIOD))
    table = {"time": t, "v(outp)": outp, "v(ring_p1)": VDD - outp}
    period, edge, phases, voltages = ring_noise.bias_points(table, ["outp", "p1"], VDD, 16)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert (edge / PERIOD) % 1 == pytest.approx(0, abs=1e-4)
    assert voltages[4] == pytest.approx([VDD, 0], abs=1e-3)
    assert voltages[12] == pytest.approx([0, VDD], abs=1e-3)


# charge kicks

def kicked_record(kicks, settle=0.0):
    free = np.arange(0.1e-9, 6e-9, PERIOD / 2)
    moved = free.copy()
    for start, shift in kicks:
        after = free > start
        # the edge right after a kick takes part of the shift
        first = np.flatnonzero(after)[0]
        moved[after] += shift
        moved[first] += settle
    return edges(free), edges(moved)


def test_kick_response_gives_each_shift_with_its_sign():
    kicks = [(1.0e-9, 0.3e-12), (1.8e-9, -0.5e-12), (2.6e-9, 0.1e-12)]
    free, kicked = kicked_record(kicks, settle=0.2e-12)
    starts = [start for start, _ in kicks] + [3.4e-9]
    shifts, unsettled, offset = ring_noise.kick_response(free, kicked, starts, PERIOD)
    assert shifts == pytest.approx([0.3e-12, -0.5e-12, 0.1e-12], abs=1e-18)
    assert unsettled == pytest.approx([0, 0, 0], abs=1e-18)
    assert offset == 0


def test_kick_response_reports_edges_still_moving():
    free = np.arange(0.1e-9, 4e-9, PERIOD / 2)
    moved = free + np.where(free > 1.0e-9, 0.2e-12, 0) + np.where(free > 1.5e-9, 0.05e-12, 0)
    _, unsettled, _ = ring_noise.kick_response(edges(free), edges(moved), [1.0e-9, 1.8e-9], PERIOD)
    assert unsettled == pytest.approx([0.05e-12], abs=1e-18)


def test_kicks_closer_than_two_cycles_fail():
    free, kicked = kicked_record([(1.0e-9, 0.3e-12)])
    with pytest.raises(ring_noise.NoiseError, match="two cycles"):
        ring_noise.kick_response(free, kicked, [1.0e-9, 1.3e-9], PERIOD)


def test_edges_that_change_direction_fail():
    free = edges(np.arange(0.1e-9, 3e-9, PERIOD / 2))
    kicked = edges(free[0], first_direction=-1)
    with pytest.raises(ring_noise.NoiseError, match="direction"):
        ring_noise.match_edges(free, kicked, PERIOD)


def test_kick_phase_counts_from_the_last_rising_edge():
    free = edges(np.arange(0, 3e-9, PERIOD / 2))
    phases = ring_noise.kick_phases(free, [1.0e-9 + 25e-12, 1.0e-9 + 200e-12])
    assert phases == pytest.approx([0.1, 0.8], abs=1e-9)


# noise fits and the combination

def test_fit_recovers_white_and_flicker():
    f = np.logspace(3, 9, 31)
    white, flicker, residual = ring_noise.fit_flicker(f, 4e-23 + 2e-17 / f)
    assert white == pytest.approx(4e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)
    assert residual < 1e-6


def test_fit_keeps_white_and_flicker_apart():
    f = np.logspace(3, 9, 31)
    white, flicker, _ = ring_noise.fit_flicker(f, 2e-17 + 4e-23 / f)
    assert white == pytest.approx(2e-17, rel=1e-6)
    assert flicker == pytest.approx(4e-23, rel=1e-6)


def test_fit_of_a_non_positive_spectrum_fails():
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.fit_flicker([1e3, 1e4, 1e5], [1e-20, 0.0, 1e-22])


def test_white_combination_of_a_sine_isf():
    phases = np.arange(64) / 64
    isf = 1000 * np.sin(2 * math.pi * phases)
    c_white, _ = ring_noise.combine(phases, isf, np.arange(16) / 16, np.full(16, 4e-23), np.zeros(16))
    assert c_white == pytest.approx(1000**2 * 4e-23 / 2 / (2 * math.pi) ** 2, rel=2e-3)


def test_flicker_lobes_add_in_power():
    # a plain cycle average of a sine isf is zero; two independent lobes are not
    phases = np.arange(64) / 64
    isf = 1000 * np.sin(2 * math.pi * phases)
    _, c_flicker = ring_noise.combine(phases, isf, np.arange(16) / 16, np.zeros(16), np.full(16, 1e-16))
    expected = 2 * (1000 / math.pi) ** 2 * 1e-16 / (2 * math.pi) ** 2
    assert c_flicker == pytest.approx(expected, rel=5e-3)


def test_flicker_follows_the_noise_under_each_lobe():
    # noise only under the positive lobe, then only under the negative one
    phases = np.arange(64) / 64
    isf = np.where(phases < 0.5, 1000.0, -500.0)
    bias = np.arange(16) / 16
    first = np.where(bias < 0.5, 1e-16, 0.0)
    _, high = ring_noise.combine(phases, isf, bias, np.zeros(16), first)
    _, low = ring_noise.combine(phases, isf, bias, np.zeros(16), first[::-1])
    assert high / low == pytest.approx(4, rel=0.15)


def test_integrated_jitter_of_known_coefficients():
    # c_white 1e-18 over 1 to 100 MHz gives 0.99e-24 s^2, c_flicker 1e-12 gives 0.49995e-24 s^2
    sigma = ring_noise.integrated_jitter(1e-18, 1e-12, 1e6, 100e6)
    assert sigma == pytest.approx(math.sqrt(0.99e-24 + 0.49995e-24), rel=1e-9)


# reference path

def test_trip_point_of_a_linear_inverter():
    table = ring_noise.read_table(CASES / "trip.txt")
    assert ring_noise.trip_point(table["v(in_a)"], table["v(mid_a)"]) == pytest.approx(0.325, abs=1e-9)


def test_trip_cli_reads_every_block():
    result = run_cli("trip", CASES / "trip.txt")
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == pytest.approx([0.325], abs=1e-6)


@pytest.mark.parametrize("pole", [3e8, 5e9])
def test_stage_white_power_of_a_single_pole(pole):
    # (a + b/f) through one pole: the white part integrates to a * pi/2 * fp
    f = np.logspace(3, 13, 101)
    power, white, flicker, fitted, _ = ring_noise.stage_white(f, (1e-18 + 1e-13 / f) / (1 + (f / pole) ** 2))
    assert fitted == pytest.approx(pole, rel=0.02)
    assert white == pytest.approx(1e-18, rel=0.01)
    assert flicker == pytest.approx(1e-13, rel=0.01)
    assert power == pytest.approx(1e-18 * math.pi / 2 * pole, rel=0.01)


def test_edge_slopes_of_ramps_by_direction():
    t = np.arange(0, 400e-12, 0.5e-12)
    v = np.interp(t, [0, 100e-12, 120e-12, 200e-12, 240e-12, 400e-12], [0, 0, VDD, VDD, 0, 0])
    rise = ring_noise.edge_slopes(t, v, VDD / 2, "rise", 0.07)
    fall = ring_noise.edge_slopes(t, v, VDD / 2, "fall", 0.07)
    assert rise == pytest.approx([VDD / 20e-12], rel=1e-6)
    assert fall == pytest.approx([VDD / 40e-12], rel=1e-6)


def test_edge_slopes_skip_the_start_from_rest():
    # a glitch through the level at 3 ps, then one 20 ps rise at 1 ns
    t = np.arange(0, 1.2e-9, 0.5e-12)
    v = np.interp(t, [0, 2e-12, 4e-12, 6e-12, 1e-9, 1.02e-9], [0.3 * VDD, 0.6 * VDD, 0.3 * VDD, 0, 0, VDD])
    assert len(ring_noise.edge_slopes(t, v, VDD / 2, "rise", 0.07, 0.0)) == 2
    assert ring_noise.edge_slopes(t, v, VDD / 2, "rise", 0.07, 0.5e-9) == pytest.approx([VDD / 20e-12], rel=1e-6)


def test_edge_slopes_need_an_edge_after_the_start():
    t = np.arange(0, 400e-12, 0.5e-12)
    v = np.interp(t, [0, 100e-12, 120e-12, 400e-12], [0, 0, VDD, VDD])
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.edge_slopes(t, v, VDD / 2, "rise", 0.07, 200e-12)


def test_stages_add_in_power():
    assert ring_noise.path_sigma([3e-15, 4e-15]) == pytest.approx(5e-15)


# the model's interface

def test_load_and_psds():
    ring = ring_noise.load(CASES / "ring_noise.json")
    white, flicker = ring_noise.dco_time_psd([1e6, 1e7], ring)
    assert white == pytest.approx([2e-30, 2e-32])
    assert flicker == pytest.approx([1e-30, 1e-33])
    reference = ring_noise.load(CASES / "reference_noise.json")
    psd = ring_noise.reference_time_psd(np.array([1e5, 1e7]), reference, 250e6)
    assert psd == pytest.approx([2 * 1.5e-13**2 / 250e6] * 2)


@pytest.mark.parametrize("name", ["missing_key.json", "garbled.json", "wrong_kind.json", "negative.json",
                                  "text_value.json", "absent.json"])
def test_load_of_a_bad_file_fails(name):
    with pytest.raises(ValueError):
        ring_noise.load(CASES / name)


# input files

def test_noise_blocks_are_read_in_order():
    blocks = ring_noise.read_blocks(CASES / "noise.txt")
    assert len(blocks) == 2
    fits = [ring_noise.fit_flicker(block["frequency"], block["onoise_spectrum"] ** 2) for block in blocks]
    assert [fit[0] for fit in fits] == pytest.approx([4e-23, 1e-23], rel=1e-6)
    assert [fit[1] for fit in fits] == pytest.approx([2e-17, 5e-16], rel=1e-6)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_no_header.txt", "absent.txt"])
def test_bad_noise_file_fails(name):
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.read_blocks(CASES / name)


def test_kick_list_is_read_by_node():
    kicks = ring_noise.read_kicks(CASES / "kicks.txt")
    assert list(kicks) == ["p1", "p2"]
    assert kicks["p2"][:, 1] == pytest.approx([1.0015e-9, 1.8015e-9])


@pytest.mark.parametrize("name", ["kicks_garbled.txt", "kicks_header.txt", "absent.txt"])
def test_bad_kick_list_fails(name):
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.read_kicks(CASES / name)


# the whole extraction on synthetic runs

def write_wave(path, t, columns):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index, time in enumerate(t):
            handle.write(f"{time:.12e} " + " ".join(f"{values[index]:.12e}" for values in columns.values()) + "\n")


def synthetic_ring(tmp_path, shift, late=0.0):
    """A sine ring with 8 kicks a node, each moving the edges by shift (and late more 2.5 cycles on), and flat noise."""
    t = np.arange(0, 9e-9, 0.5e-12)
    count, pitch = 8, (3 + 1 / 8) * PERIOD
    centres = 1.0e-9 + pitch * np.arange(count)
    starts = centres - 1.5e-12
    charge = 0.3e-15

    def wave(delay):
        return {"v(outp)": VDD / 2 * (1 + np.sin(2 * math.pi * (t - delay) / PERIOD))}

    write_wave(tmp_path / "free.txt", t, wave(0))
    kicked = {}
    for node in ("p1", "p2"):
        delay = shift * np.searchsorted(starts, t) + late * np.searchsorted(starts + 2.5 * PERIOD, t)
        write_wave(tmp_path / f"{node}.txt", t, wave(delay))
        kicked[node] = str(tmp_path / f"{node}.txt")
    with open(tmp_path / "kicks.txt", "w") as handle:
        handle.write("node start_s centre_s charge_c\n")
        for node in kicked:
            for start, centre in zip(starts, centres):
                handle.write(f"{node} {start:.9e} {centre:.9e} {charge:.6e}\n")
    with open(tmp_path / "bias.txt", "w") as handle:
        handle.write("index phase p1 p2\n")
        for index in range(16):
            handle.write(f"{index} {index / 16} 0.3 0.4\n")
    f = np.logspace(3, 9, 13)
    with open(tmp_path / "noise.txt", "w") as handle:
        for _ in range(16 * 2):
            handle.write("frequency onoise_spectrum\n")
            for value in f:
                handle.write(f"{value:.6e} {math.sqrt(4e-23 + 1e-16 / value):.12e}\n")
    return kicked, shift / charge


@pytest.mark.parametrize("shift", [0.3e-12, -0.2e-12])
def test_ring_extraction_of_a_known_isf(tmp_path, shift):
    kicked, isf = synthetic_ring(tmp_path, shift)
    data = ring_noise.ring_noise(tmp_path / "free.txt", tmp_path / "kicks.txt", kicked, tmp_path / "bias.txt",
                                 [tmp_path / "noise.txt"], VDD)
    assert data["f0_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert data["nodes"]["p1"]["isf_s_per_c"] == pytest.approx([isf] * 8, rel=1e-4)
    assert data["nodes"]["p2"]["isf_phase"] == pytest.approx(np.arange(8) / 8, abs=1e-6)
    # a flat isf lies in one lobe, and eight nodes carry it
    scale = 8 * isf**2 / (2 * math.pi) ** 2
    assert data["c_white"] == pytest.approx(scale * 4e-23, rel=1e-3)
    assert data["c_flicker"] == pytest.approx(scale * 1e-16, rel=1e-3)


def test_ring_that_has_not_recovered_before_the_next_kick_fails(tmp_path):
    kicked, _ = synthetic_ring(tmp_path, 0.3e-12, late=0.06e-12)
    with pytest.raises(ring_noise.NoiseError, match="still move"):
        ring_noise.ring_noise(tmp_path / "free.txt", tmp_path / "kicks.txt", kicked, tmp_path / "bias.txt",
                              [tmp_path / "noise.txt"], VDD)


def test_ring_cli_writes_json_and_fails_on_a_short_noise_file(tmp_path):
    kicked, _ = synthetic_ring(tmp_path, 0.3e-12)
    args = ["ring", "--free", tmp_path / "free.txt", "--kicks", tmp_path / "kicks.txt",
            "--kicked", *[f"{node}={path}" for node, path in kicked.items()], "--bias", tmp_path / "bias.txt",
            "--vdd", VDD, "--band", 1, "--coarse", 41, "--fine", 10, "--out", tmp_path / "ring.json"]
    result = run_cli(*args, "--noise", tmp_path / "noise.txt")
    assert result.returncode == 0, result.stderr
    assert ring_noise.load(tmp_path / "ring.json")["fine"] == 10

    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run_cli(*args, "--noise", tmp_path / "short.txt")
    assert result.returncode != 0
    assert "noise spectra" in result.stderr


# transient check: sources

LAGS = {"outp": 0.0, "n1": 0.125, "n2": 0.25, "n3": 0.375, "outn": 0.5, "p1": 0.625, "p2": 0.75, "p3": 0.875}


def ring_record(cycles=6, step=0.5e-12):
    t = np.arange(0, cycles * PERIOD, step)
    return {"time": t, **{f"v({node})": VDD / 2 * (1 + np.sin(2 * math.pi * (t / PERIOD - lag)))
                          for node, lag in LAGS.items()}}


def estimate_nodes(white_p2=None, flicker=1e-16):
    phases = np.arange(16) / 16
    white_p2 = np.full(16, 4e-23) if white_p2 is None else white_p2
    return {"f0_hz": 1 / PERIOD, "nodes": {
        "p1": {"represents": ["p1", "n1"], "bias_phase": phases.tolist(),
               "white_a2_per_hz": [4e-23] * 16, "flicker_a2": [flicker] * 16},
        "p2": {"represents": ["p2", "n2", "p3", "n3", "outp", "outn"], "bias_phase": phases.tolist(),
               "white_a2_per_hz": list(white_p2), "flicker_a2": [flicker] * 16},
    }}


def test_pseudo_angle_turns_once_in_quarters():
    turn = np.linspace(0, 2 * math.pi, 97)[:-1]
    angle = ring_noise.pseudo_angle(np.cos(turn), np.sin(turn))
    assert angle[::24] == pytest.approx([0, 1, 2, 3], abs=1e-12)
    assert np.all(np.diff(angle) > 0)


def test_pseudo_angle_at_the_origin_fails():
    with pytest.raises(ring_noise.NoiseError, match="origin"):
        ring_noise.pseudo_angle([1.0, 0.0], [0.5, 0.0])


def test_quadrature_pair_is_a_quarter_cycle_from_p1():
    assert ring_noise.quadrature_pair(LAGS) == (("p1", "n1"), ("p3", "n3"))
    with pytest.raises(ring_noise.NoiseError, match="quadrature"):
        ring_noise.quadrature_pair({**LAGS, "p2": 0.625, "p3": 0.625, "outp": 0.625})


def test_source_tables_size_white_and_split_flicker_at_the_rising_crossing():
    tables = ring_noise.source_tables(ring_record(), estimate_nodes(), VDD, white_step=5e-12, boost=10)
    assert tables["lags"] == pytest.approx(LAGS, abs=1e-3)
    assert tables["pair"] == (("p1", "n1"), ("p3", "n3"))
    assert np.all(np.diff(tables["angle"]) > 0)
    p1 = tables["nodes"]["p1"]
    assert p1["white"] == pytest.approx(math.sqrt(4e-23 / (2 * 5e-12)))
    distance = np.abs((tables["phase"] - LAGS["p1"] + 0.5) % 1.0 - 0.5)
    assert np.all(p1["up"][distance < 0.24] == pytest.approx(10 * 1e-8))
    assert np.all(p1["down"][distance < 0.24] == 0)
    assert np.all(p1["up"][distance > 0.26] == 0)
    assert np.all(p1["down"][distance > 0.26] == pytest.approx(10 * 1e-8))


def test_source_tables_carry_the_noise_of_the_node_that_stands_for_them_one_lag_later():
    peak = np.where(np.arange(16) == 4, 9e-23, 1e-23)
    tables = ring_noise.source_tables(ring_record(), estimate_nodes(white_p2=peak), VDD, 5e-12, 1)
    for node in ("p2", "p3", "outp"):
        white = tables["nodes"][node]["white"]
        at = tables["phase"][np.argmax(white)]
        assert at == pytest.approx((4 / 16 + LAGS[node] - LAGS["p2"]) % 1.0, abs=1e-9)


def test_source_tables_fail_on_a_ring_that_does_not_turn():
    record = ring_record()
    record["v(p3)"], record["v(n3)"] = record["v(p1)"].copy(), record["v(n1)"].copy()
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.source_tables(record, estimate_nodes(), VDD, 5e-12, 1)


def test_flicker_sequence_has_exactly_one_over_f_up_to_the_cut():
    count, step, cut = 4096, 100e-12, 500e6
    values = ring_noise.flicker_sequence(np.random.default_rng(3), count, step, cut)
    f = np.arange(count // 2 + 1) / (count * step)
    density = 2 * step / count * np.abs(np.fft.rfft(values)) ** 2
    inside = (f > 0) & (f <= cut)
    assert density[inside] == pytest.approx(1 / f[inside], rel=1e-9)
    assert np.all(density[f > cut] < 1e-12 * density[inside].min())


def ngspice_pwl(x, points):
    """ngspice's pwl function: binary search, linear inside and past either end."""
    xs, ys = points[0::2], points[1::2]
    k = np.clip(np.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def evaluate_series(expression, t):
    total = np.zeros_like(t)
    for body in expression.split("pwl(time, ")[1:]:
        points = np.array([float(value) for value in body.rstrip(" +)").split(",")])
        total += ngspice_pwl(t, points)
    return total


def test_time_series_segments_add_to_the_samples_and_vanish_outside():
    values = np.array([0.5, -1.0, 2.0, 0.25, -0.75, 1.5, 1.0])
    expression = ring_noise.time_series(1e-12, values, segment=3)
    assert expression.count("pwl(time") == 3
    t = np.linspace(-5e-12, 12e-12, 341)
    expected = np.interp(t, np.arange(len(values)) * 1e-12, values, left=0.0, right=0.0)
    ends = (t > -1e-12) & (t < 0) | (t > 6e-12) & (t < 7e-12)
    assert evaluate_series(expression, t)[~ends] == pytest.approx(expected[~ends], abs=1e-9)


# transient check: the edges

F0 = 4e9
CUT = 500e6


def noisy_edges(count, c_white, c_flicker, seed=5):
    """Rising edges of a ring with a known white random walk and a known 1/f^3 excess time up to CUT."""
    rng = np.random.default_rng(seed)
    period = 1 / F0
    walk = np.cumsum(rng.normal(0, math.sqrt(2 * math.pi**2 * c_white * period), count))
    f = np.arange(count // 2 + 1) / (count * period)
    inside = (f > 0) & (f <= CUT)
    spectrum = np.zeros(len(f), dtype=complex)
    amplitude = np.sqrt(2 * c_flicker / f[inside] ** 3 / (count * period))
    spectrum[inside] = amplitude * count / 2 * np.exp(2j * math.pi * rng.random(np.count_nonzero(inside)))
    return np.arange(count) * period + walk + np.fft.irfft(spectrum, count)


def fitted(edges):
    deviations, period = ring_noise.excess_periods(edges)
    f, power = ring_noise.period_spectrum(deviations, period)
    return ring_noise.fit_time_noise(f, power, 1 / period, CUT)


def test_period_spectrum_of_white_deviations_has_their_variance():
    deviations = np.random.default_rng(2).normal(0, 1e-13, 1 << 14)
    f, power = ring_noise.period_spectrum(deviations, 1 / F0)
    assert np.mean(power) == pytest.approx(2 / F0 * 1e-26, rel=0.03)
    assert f[0] == pytest.approx(3 * F0 / len(deviations))


@pytest.mark.parametrize("c_white, c_flicker", [(3e-18, 4e-10), (1.5e-18, 4e-10), (3e-18, 2e-10)])
def test_fit_recovers_white_and_flicker_time_noise(c_white, c_flicker):
    white, flicker, covariance = fitted(noisy_edges(1 << 15, c_white, c_flicker))
    assert white == pytest.approx(c_white, rel=0.04)
    assert flicker == pytest.approx(c_flicker, rel=0.15)
    assert math.sqrt(covariance[0, 0]) == pytest.approx(0.012 * white, rel=0.3)


def test_fit_of_white_noise_alone_finds_little_flicker():
    white, flicker, _ = fitted(noisy_edges(1 << 15, 3e-18, 1e-16))
    assert white == pytest.approx(3e-18, rel=0.04)
    assert flicker < 0.01 * 4e-10


def test_swapped_edges_fail():
    edges = noisy_edges(256, 3e-18, 4e-10)
    edges[[100, 101]] = edges[[101, 100]]
    with pytest.raises(ring_noise.NoiseError, match="increase"):
        ring_noise.excess_periods(edges)


def test_a_lost_edge_fails():
    edges = np.delete(noisy_edges(256, 3e-18, 4e-10), 100)
    with pytest.raises(ring_noise.NoiseError, match="lost or extra"):
        ring_noise.excess_periods(edges)


def test_too_few_edges_fail():
    with pytest.raises(ring_noise.NoiseError, match="64"):
        ring_noise.excess_periods(np.arange(20) / F0)


def test_phase_noise_and_figure_of_merit_of_known_coefficients():
    # (2 pi 4 GHz)^2 / 2 * (2e-18 / 1e12 + 1e-12 / 1e18) = 9.4748e-10
    level = ring_noise.phase_noise_dbc(F0, 2e-18, 1e-12, 1e6)
    assert level == pytest.approx(10 * math.log10(9.4748e-10), abs=1e-3)
    assert ring_noise.figure_of_merit(-90.0, F0, 1e6, 0.5e-3) == pytest.approx(
        -90 - 20 * math.log10(4000) - 10 * math.log10(2), abs=1e-9)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.figure_of_merit(-90.0, F0, 1e6, 0.0)


def test_mean_supply_power_and_its_sign():
    t = np.linspace(0, 1e-9, 101)
    current = 0.7e-3 + 0.2e-3 * np.sin(2 * math.pi * t / 0.25e-9)
    assert ring_noise.mean_supply_power(t, current, VDD, 0, 1e-9) == pytest.approx(0.49e-3, rel=1e-3)
    with pytest.raises(ring_noise.NoiseError, match="sign"):
        ring_noise.mean_supply_power(t, -current, VDD, 0, 1e-9)
    with pytest.raises(ring_noise.NoiseError, match="no supply"):
        ring_noise.mean_supply_power(t, current, VDD, 2e-9, 3e-9)


def write_record(path, edges, current=0.7e-3, ramp=5e-12):
    """An ngspice record whose outp crosses vdd/2 upwards at the edges and downwards halfway between."""
    falls = (edges[:-1] + edges[1:]) / 2
    t = np.sort(np.concatenate([edges - ramp, edges + ramp, falls - ramp, falls + ramp]))
    level = np.concatenate([[0.0, VDD, VDD, 0.0]] * len(falls) + [[0.0, VDD]])
    with open(path, "w") as handle:
        handle.write(" time v(outp) i(vsupply_dco)\n")
        for time, value in zip(t, level):
            handle.write(f" {time:.15e} {value:.6e} {current:.6e}\n")


def test_transient_check_agrees_with_an_estimate_of_the_same_coefficients(tmp_path):
    # the case estimate: 4 GHz, c_white 2e-18, c_flicker 1e-12; the ring's flicker boosted by 10
    edges = 1e-9 + noisy_edges(1 << 13, 2e-18, 100 * 1e-12)
    write_record(tmp_path / "record.txt", edges)
    result = ring_noise.transient_noise(tmp_path / "record.txt", CASES / "ring_noise.json", VDD, 0.5e-9,
                                        edges[-1], 10, 0.125, "i(vsupply_dco)")
    assert result["f0_hz"] == pytest.approx(F0, rel=1e-4)
    assert result["power_w"] == pytest.approx(0.49e-3, rel=1e-6)
    assert result["transient"]["c_white"] == pytest.approx(2e-18, rel=0.06)
    assert result["transient"]["c_flicker"] == pytest.approx(1e-12, rel=0.25)
    assert abs(result["difference_1mhz_db"]) < 0.7
    assert abs(result["difference_10mhz_db"]) < 0.3
    assert result["estimate"]["fom_1mhz_db"] == pytest.approx(
        result["estimate"]["l_1mhz_dbc"] - 20 * math.log10(4000) + 10 * math.log10(0.49), abs=1e-6)


def test_transient_check_sees_an_estimate_twice_too_high(tmp_path):
    edges = 1e-9 + noisy_edges(1 << 13, 1e-18, 50 * 1e-12)
    write_record(tmp_path / "record.txt", edges)
    result = ring_noise.transient_noise(tmp_path / "record.txt", CASES / "ring_noise.json", VDD, 0.5e-9,
                                        edges[-1], 10, 0.125, "i(vsupply_dco)")
    assert result["difference_1mhz_db"] == pytest.approx(3.0, abs=0.7)
    assert result["difference_10mhz_db"] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("name, message", [("absent.txt", "cannot read"), ("record_garbled.txt", "not a number"),
                                           ("record_no_supply.txt", "no column"),
                                           ("record_truncated.txt", "before the run's stop")])
def test_transient_cli_fails_on_a_bad_record(name, message):
    result = run_cli("transient", "--record", CASES / name, "--estimate", CASES / "ring_noise.json", "--vdd", VDD,
                     "--settle", 0, "--stop", 2e-12, "--boost", 10, "--flicker-cut-fraction", 0.125,
                     "--supply", "i(vsupply_dco)", "--out", "/dev/null")
    assert result.returncode != 0
    assert message in result.stderr
    assert "difference" not in result.stdout
