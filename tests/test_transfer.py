import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import analog  # noqa: E402
import bench  # noqa: E402
import transfer  # noqa: E402

PERIOD = 4e-9
T0 = 1e-9


def output(h, frequency, amplitude=1e-12, cycles=4096, offset=0.0, slope=0.0, noise=0.0, seed=1):
    """Edges of an output whose phase follows a sine on the reference by the complex transfer h."""
    times = T0 + PERIOD * np.arange(cycles)
    angle = 2 * np.pi * frequency * (times - T0)
    errors = amplitude * abs(h) * np.sin(angle + cmath.phase(h)) + offset + slope * (times - T0)
    errors += np.random.default_rng(seed).normal(0.0, noise, cycles)
    return times, errors


# one frequency

def test_response_of_a_known_transfer():
    h = 0.5 * cmath.exp(-1j * math.radians(60))
    times, errors = output(h, 10e6, offset=3e-12, slope=1e-6)
    value = transfer.response(times, errors, T0, 10e6, 1e-12)
    assert abs(value) == pytest.approx(0.5, rel=1e-6)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-60.0, abs=1e-3)
    assert transfer.gain_db(value) == pytest.approx(-6.0206, abs=1e-3)


def test_response_reads_the_amplitude_it_is_given():
    # the same edges against a sine twice as large are half the transfer
    times, errors = output(1.0, 5e6)
    assert abs(transfer.response(times, errors, T0, 5e6, 2e-12)) == pytest.approx(0.5, rel=1e-6)


def test_response_tells_a_following_output_from_an_opposing_one():
    times, errors = output(1.0, 5e6)
    assert transfer.response(times, errors, T0, 5e6, 1e-12) == pytest.approx(1.0, rel=1e-6)
    assert transfer.response(times, -errors, T0, 5e6, 1e-12) == pytest.approx(-1.0, rel=1e-6)


def test_response_of_a_delayed_output_lags():
    # an output that follows 2.5 ns late lags by 2 pi f 2.5 ns, 9 degrees at 10 MHz
    times, errors = output(1.0, 10e6)
    late = output(cmath.exp(-2j * math.pi * 10e6 * 2.5e-9), 10e6)[1]
    assert math.degrees(cmath.phase(transfer.response(times, late, T0, 10e6, 1e-12))) == pytest.approx(-9.0, abs=1e-3)


def test_response_ignores_a_tone_elsewhere_and_averages_noise():
    times, errors = output(0.7, 10e6, noise=1e-12)
    tone = 8e-12 * np.sin(2 * np.pi * 20e6 * (times - T0))
    value = transfer.response(times, errors + tone, T0, 10e6, 1e-12)
    assert abs(value) == pytest.approx(0.7, abs=0.07)


@pytest.mark.parametrize("change", ["short", "nan", "shape", "order", "fast", "amplitude", "few"])
def test_response_of_garbled_records_fails(change):
    times, errors = output(1.0, 10e6)
    frequency, amplitude = 10e6, 1e-12
    if change == "short":
        times, errors = times[:20], errors[:20]
    elif change == "nan":
        errors[100] = np.nan
    elif change == "shape":
        errors = errors[:-1]
    elif change == "order":
        times = times[::-1]
    elif change == "fast":
        frequency = 130e6
    elif change == "amplitude":
        amplitude = 0.0
    elif change == "few":
        times, errors = times[:4], errors[:4]
    with pytest.raises(transfer.TransferError):
        transfer.response(times, errors, T0, frequency, amplitude)


# the sweep

FREQUENCIES = [value * 1e6 for value in bench.TRANSFER_MHZ]


def low_pass(corner, peak=0.0, at=None):
    def respond(frequency):
        value = 1 / (1 + 1j * frequency / corner)
        if at is not None and frequency == at:
            value *= 10 ** (peak / 20)
        return value
    return respond


def test_corner_of_a_first_order_loop():
    gains = [transfer.gain_db(low_pass(8e6)(f)) for f in FREQUENCIES]
    corner = transfer.corner_frequency(FREQUENCIES, gains)
    # the sweep's points lie 7 and 10 MHz apart, and the interpolation in log frequency
    # lands within 3% of 8 MHz
    assert corner["corner_hz"] == pytest.approx(8e6, rel=0.03)
    assert corner["peak_hz"] == 1e6


def test_corner_is_the_last_crossing_and_the_peak_the_highest():
    # the response falls under -3 dB at 7 MHz, then a resonance lifts it again at 14 MHz
    frequencies = [1e6, 3e6, 7e6, 10e6, 14e6, 20e6, 40e6]
    gains = [0.0, -1.0, -4.0, 2.0, 12.0, -2.0, -10.0]
    corner = transfer.corner_frequency(frequencies, gains)
    # -3.01 dB lies 1.01 of the 8 dB that the response falls from 20 to 40 MHz
    share = (-2.0 + 3.0103) / 8.0
    assert corner["corner_hz"] == pytest.approx(math.exp(math.log(20e6) + share * math.log(2.0)), rel=1e-5)
    assert (corner["peak_db"], corner["peak_hz"]) == (12.0, 14e6)
    reversed_order = transfer.corner_frequency(frequencies[::-1], gains[::-1])
    assert reversed_order == corner


def test_the_higher_of_two_peaks_is_taken_in_either_order():
    frequencies = [1e6, 5e6, 10e6, 20e6]
    assert transfer.corner_frequency(frequencies, [0.0, 6.0, 3.0, -9.0])["peak_hz"] == 5e6
    assert transfer.corner_frequency(frequencies, [0.0, 3.0, 6.0, -9.0])["peak_hz"] == 10e6


@pytest.mark.parametrize("frequencies, gains", [
    ([1e6, 10e6, 20e6], [-4.0, -6.0, -9.0]),
    ([1e6, 10e6, 20e6], [0.0, 1.0, -2.0]),
    ([1e6, 10e6, 10e6], [0.0, -4.0, -6.0]),
    ([1e6, 10e6], [0.0, np.nan]),
    ([1e6], [0.0]),
    ([1e6, 10e6, 20e6], [0.0, -4.0]),
    ([-1e6, 10e6, 20e6], [0.0, -4.0, -6.0]),
])
def test_a_sweep_without_a_crossing_or_garbled_fails(frequencies, gains):
    with pytest.raises(transfer.TransferError):
        transfer.corner_frequency(frequencies, gains)


def test_transfer_figures_of_a_known_loop():
    figures = bench.transfer_figures(low_pass(5e6, peak=6.0, at=10e6), FREQUENCIES, "therm")
    assert figures["transfer_therm_mhz"] == pytest.approx(
        transfer.corner_frequency(FREQUENCIES, [transfer.gain_db(low_pass(5e6, 6.0, 10e6)(f))
                                                for f in FREQUENCIES])["corner_hz"] / 1e6, rel=1e-12)
    # 1/(1 + 2j) is -6.99 dB, lifted by 6 dB at 10 MHz
    assert figures["transfer_therm_10mhz_db"] == pytest.approx(-0.9897, abs=1e-3)
    assert 7.0 < figures["transfer_therm_mhz"] < 14.0


def test_transfer_figures_need_10mhz_and_a_crossing():
    with pytest.raises(bench.BenchError):
        bench.transfer_figures(low_pass(5e6), [1e6, 5e6, 20e6], "therm")
    with pytest.raises(bench.BenchError):
        bench.transfer_figures(low_pass(500e6), FREQUENCIES, "therm")


def test_bandwidth_is_the_higher_figure_in_either_order():
    assert bench.bandwidth(5e6, 16e6) == 16e6
    assert bench.bandwidth(16e6, 5e6) == 16e6
    with pytest.raises(bench.BenchError):
        bench.bandwidth(0.0, 5e6)


def test_rtl_overrides_read_names_and_whole_numbers():
    assert bench.rtl_overrides(["THERM_KP_SHIFT=3", "TRK_KI_SHIFT=0xb"]) == {"THERM_KP_SHIFT": 3, "TRK_KI_SHIFT": 11}
    assert bench.rtl_overrides(None) == {}
    for garbled in ("THERM_KP_SHIFT", "=3", "THERM_KP_SHIFT=", "THERM_KP_SHIFT=1.5", "3X=1"):
        with pytest.raises(bench.BenchError):
            bench.rtl_overrides([garbled])


# the reference's phase moved by the sine

def test_reference_edges_carry_the_sine():
    reference = analog.Reference(PERIOD, T0, sine=(1e-12, 10e6))
    # a quarter of the 100 ns period is 6.25 reference periods, so edge 25 sits at a
    # whole period of the sine and edges 5 and 20 at +0.951 and -0.951 ps
    assert reference.edge_time(25)[0] == pytest.approx(T0 + 25 * PERIOD, rel=1e-12)
    assert (reference.edge_time(5)[0] - T0 - 5 * PERIOD) * 1e12 == pytest.approx(math.sin(0.4 * math.pi), rel=1e-6)
    assert (reference.edge_time(20)[0] - T0 - 20 * PERIOD) * 1e12 == pytest.approx(-math.sin(0.4 * math.pi), rel=1e-6)
    assert analog.Reference(PERIOD, T0).edge_time(5)[0] == pytest.approx(T0 + 5 * PERIOD, rel=1e-12)
