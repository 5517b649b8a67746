"""Noise arithmetic of the phase-domain model, with the modulator sequence from the RTL."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
BUILD = ROOT / "build" / "noise" / "tests"

sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402
import sequence  # noqa: E402

# known-answer case: 12.5 MHz modulator clock, 30 kHz unit
FS = 12.5e6
STEP = 30e3
F0 = 4e9
OFFSET = 200e3
NTF = ([1.0, -3.0, 3.0, -1.0], [1.0, -1.0, 0.5, -0.1])


def ntf_squared(f, fs):
    z_inverse = np.exp(-2j * np.pi * np.asarray(f) / fs)
    numerator = np.polyval(NTF[0][::-1], z_inverse)
    denominator = np.polyval(NTF[1][::-1], z_inverse)
    return np.abs(numerator / denominator) ** 2


def formula_dbc(f):
    """Delta_f^2 / (12 fs) |NTF|^2 / f^2, the two-sided S_phi read as dBc/Hz."""
    return 10 * np.log10(STEP ** 2 / (12 * FS) * ntf_squared(f, FS) / np.asarray(f) ** 2)


def band_average_db(f, estimate_dbc):
    """Power mean of estimate over formula across f, in dB."""
    return 10 * np.log10(np.mean(10 ** ((estimate_dbc - formula_dbc(f)) / 10)))


@pytest.fixture(scope="module")
def rtl():
    return sequence.build(BUILD)


@pytest.fixture(scope="module")
def dithered(rtl):
    return sequence.dither_sequence(7, 0.4137, 2 ** 18, build_dir=rtl)


# modulator noise

def test_phase_noise_convention_reads_the_formula():
    f = np.array([OFFSET])
    two_sided_phase = STEP ** 2 / (12 * FS) * ntf_squared(f, FS) / f ** 2
    one_sided_time = 2 * two_sided_phase / (2 * np.pi * F0) ** 2
    level = noise.phase_noise_dbc(f, one_sided_time, F0)[0]
    assert level == pytest.approx(-150.2, abs=0.05)
    assert level == pytest.approx(formula_dbc(f)[0], abs=1e-9)


def test_rtl_modulator_noise_matches_the_known_answer(dithered):
    assert dithered["code"].mean() == pytest.approx(7 + round(0.4137 * 65536) / 65536, abs=1e-3)

    # the Welch estimate is averaged over 160 to 240 kHz, because the error of a
    # constant input has fine spectral structure of a few dB from bin to bin
    f = np.linspace(0.8 * OFFSET, 1.2 * OFFSET, 41)
    estimate = noise.phase_noise_dbc(
        f, noise.modulator_time_psd(f, dithered["code"], FS, STEP / F0), F0)
    excess = band_average_db(f, estimate)
    level = formula_dbc(np.array([OFFSET]))[0] + excess
    print(f"modulator noise at 200 kHz: {level:.2f} dBc/Hz, formula "
          f"{formula_dbc(np.array([OFFSET]))[0]:.2f}, excess {excess:+.2f} dB")
    assert level == pytest.approx(-150.0, abs=1.0)
    assert excess == pytest.approx(0.0, abs=1.0)


def test_white_error_through_the_ntf_matches_the_formula():
    rng = np.random.default_rng(11)
    error = rng.uniform(-0.5, 0.5, 2 ** 18)
    code = 7 + signal.lfilter(*NTF, error)
    f = np.linspace(0.8 * OFFSET, 1.2 * OFFSET, 41)
    estimate = noise.phase_noise_dbc(f, noise.modulator_time_psd(f, code, FS, STEP / F0), F0)
    assert band_average_db(f, estimate) == pytest.approx(0.0, abs=0.3)


def test_white_code_gives_its_variance():
    rng = np.random.default_rng(3)
    fs, unit_rel, spread = 500e6, 1.2e-3, 0.7
    code = 7 + rng.normal(0.0, spread, 2 ** 18)
    expected = 2 * (unit_rel * spread) ** 2 / fs

    # the hold of each period shows only near fs/2
    for f in (np.geomspace(2e6, 20e6, 30), np.linspace(150e6, 240e6, 30)):
        time_psd = noise.modulator_time_psd(f, code, fs, unit_rel)
        fractional_psd = time_psd * (2 * np.pi * f) ** 2
        ratio = np.mean(fractional_psd / (expected * np.sinc(f / fs) ** 2))
        assert ratio == pytest.approx(1.0, rel=0.1)


def test_psd_refuses_what_the_sequence_cannot_resolve():
    code = np.zeros(4096)
    with pytest.raises(ValueError):
        noise.modulator_time_psd(np.array([10e3]), code, 500e6, 1e-3)
    with pytest.raises(ValueError):
        noise.modulator_time_psd(np.array([300e6]), code, 500e6, 1e-3)


# sequences

def test_sequence_rows_follow_the_code(rtl):
    fraction = 0x8000
    dwa = sequence.dither_sequence(5, fraction, 2000, build_dir=rtl)
    assert dwa["code"].mean() == pytest.approx(5.5, abs=0.01)
    assert set(np.unique(dwa["y"])) <= {-1, 0, 1, 2}
    assert len(set(dwa["unit"].tolist())) > 16

    thermometer = sequence.dither_sequence(5, fraction, 200, thermometer=True, build_dir=rtl)
    assert np.all(thermometer["y"] == 0)
    assert np.all(thermometer["code"] == 6)
    assert np.all(thermometer["unit"] == 0x003F)


def test_sequence_refuses_codes_the_filter_cannot_give(rtl):
    with pytest.raises(ValueError):
        sequence.dither_sequence(14, 0.5, 100, build_dir=rtl)
    with pytest.raises(ValueError):
        sequence.dither_sequence(7, 1.0, 100, build_dir=rtl)


def test_sequence_reader_accepts_a_good_file():
    data = sequence.read_sequence(CASES / "good_sequence.txt", 4)
    assert data["code"].tolist() == [7, 8, 6, 7]
    assert data["y"].tolist() == [0, 1, -1, 0]
    assert data["unit"].tolist() == [0x3F80, 0xC03F, 0x3F00, 0x00FE]


@pytest.mark.parametrize("name, error", [
    ("missing_sequence.txt", FileNotFoundError),
    ("short_sequence.txt", ValueError),
    ("garbled_sequence.txt", ValueError),
    ("extra_field_sequence.txt", ValueError),
    ("wrong_mask_sequence.txt", ValueError),
])
def test_sequence_reader_refuses_a_bad_file(name, error):
    with pytest.raises(error):
        sequence.read_sequence(CASES / name, 4)


# spurs

def cosine_enables(n, fs, tones):
    enables = np.zeros((n, 16))
    time = np.arange(n) / fs
    for column, (frequency, amplitude) in enumerate(tones):
        enables[:, column] = 0.5 + amplitude * np.cos(2 * np.pi * frequency * time + 0.4)
    return enables


def tone_dbc(frequency, amplitude, fs, unit_rel, f0):
    peak = f0 * unit_rel * amplitude * np.sinc(frequency / fs) / frequency
    return 20 * np.log10(peak / 2)


def test_single_tone_reads_its_level():
    fs, unit_rel, f0 = 500e6, 1.16e-3, 4e9
    tone = (10.1234567e6, 0.01)
    enables = cosine_enables(2 ** 16, fs, [tone])
    level, frequency = noise.largest_tone(enables @ np.ones(16), fs, unit_rel, f0, None)
    assert frequency == pytest.approx(tone[0], abs=2 * fs / 2 ** 16)
    assert noise.spur_dbc(enables, np.zeros(16), fs, unit_rel, f0, None) == pytest.approx(
        tone_dbc(*tone, fs, unit_rel, f0), abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_larger_tone_wins_in_either_order(order):
    fs, unit_rel, f0 = 500e6, 1.16e-3, 4e9
    small, large = (3.3217e6, 0.004), (21.0789e6, 0.04)
    enables = cosine_enables(2 ** 16, fs, [small, large][::order])
    level = noise.spur_dbc(enables, np.zeros(16), fs, unit_rel, f0, None)
    assert level == pytest.approx(tone_dbc(*large, fs, unit_rel, f0), abs=0.5)
    assert tone_dbc(*large, fs, unit_rel, f0) > tone_dbc(*small, fs, unit_rel, f0) + 3


def test_mismatched_unit_under_rotation_gives_its_tone():
    # code 4 rotated over 16 units turns each unit on every fourth cycle
    fs, unit_rel, f0, error = 500e6, 1.16e-3, 4e9, 0.01
    pattern = [0x000F << (4 * k) for k in range(4)]
    masks = np.array(pattern * 2 ** 12, dtype=np.int64)
    errors = np.zeros(16)
    errors[0] = error
    expected = tone_dbc(fs / 4, 0.5 * error, fs, unit_rel, f0)
    assert noise.spur_dbc(masks, errors, fs, unit_rel, f0, None) == pytest.approx(expected, abs=0.5)
    assert noise.spur_dbc({"unit": masks}, errors, fs, unit_rel, f0, None) == pytest.approx(
        expected, abs=0.5)


def test_unit_errors_repeat_with_the_seed():
    first = noise.unit_errors(0.01, seed=5)
    assert len(first) == 16
    assert np.array_equal(first, noise.unit_errors(0.01, seed=5))
    assert not np.array_equal(first, noise.unit_errors(0.01, seed=6))


# loop

# detector gain

def test_histogram_gain_of_a_uniform_error():
    # uniform over 4 ps: density 1/4 a ps at every threshold inside, gain 0.5 a ps
    errors = np.linspace(-2e-12, 2e-12, 40001)
    assert noise.histogram_gain(errors, 0.0, 0.2e-12) == pytest.approx(0.5e12, rel=0.01)
    assert noise.histogram_gain(errors, 1e-12, 0.2e-12) == pytest.approx(0.5e12, rel=0.01)


def test_histogram_gain_of_a_gaussian_error_is_the_gaussian_gain():
    errors = np.random.default_rng(3).normal(0.0, 1.5e-12, 200000)
    expected = noise.detector_gain(1.5e-12)
    assert noise.histogram_gain(errors, 0.0, 0.25e-12) == pytest.approx(expected, rel=0.03)


def test_histogram_gain_reads_at_the_threshold_not_at_zero():
    # a triangle from -2 to 2 ps: density 0.5 a ps at 0 and 0.25 a ps at +1 or -1 ps
    rng = np.random.default_rng(4)
    errors = rng.uniform(-1e-12, 1e-12, 400000) + rng.uniform(-1e-12, 1e-12, 400000)
    assert noise.histogram_gain(errors, 0.0, 0.1e-12) == pytest.approx(1.0e12, rel=0.03)
    assert noise.histogram_gain(errors, 1e-12, 0.1e-12) == pytest.approx(0.5e12, rel=0.03)
    assert noise.histogram_gain(errors, -1e-12, 0.1e-12) == pytest.approx(0.5e12, rel=0.03)


def test_histogram_gain_of_a_limit_cycle_is_below_the_gaussian_gain():
    # a square wave of +1 and -1 ps has no error near zero; a little noise puts a few there
    rng = np.random.default_rng(5)
    errors = np.where(np.arange(20000) % 2, 1e-12, -1e-12) + rng.normal(0.0, 0.3e-12, 20000)
    rms = np.sqrt(np.mean(errors ** 2))
    assert noise.histogram_gain(errors, 0.0, 0.25e-12) < 0.3 * noise.detector_gain(rms)


@pytest.mark.parametrize("errors, width", [([], 0.25e-12), ([1e-12, np.nan], 0.25e-12),
                                           ([0.0, 1e-13], 0.0), ([5e-12, 6e-12], 0.25e-12)])
def test_histogram_gain_without_errors_at_the_threshold_fails(errors, width):
    with pytest.raises(ValueError):
        noise.histogram_gain(np.asarray(errors, dtype=float), 0.0, width)


# loop

def test_proportional_loop_has_the_analytic_bandwidth():
    fref, kbb, kp, unit_rel = 250e6, noise.detector_gain(10e-12), 1 / 16, 1e-3
    expected = kbb * kp * unit_rel / fref * fref / (2 * np.pi)
    measured = noise.bandwidth_hz(fref, kbb, kp, 0.0, unit_rel, 0.0)
    assert measured == pytest.approx(expected, rel=0.1)
    assert noise.bandwidth_hz(fref, kbb / 2, kp, 0.0, unit_rel, 0.0) == pytest.approx(expected / 2, rel=0.1)


def test_loop_sign():
    parameters = dict(fref=250e6, kbb=noise.detector_gain(1e-12), kp=1 / 8, ki=1 / 512, unit_rel=1.16e-3,
                      latency=1.25)
    f = np.array([10e3, 125e6])
    reference_gain, dco_gain = noise.closed_loop(f, **parameters)
    assert abs(reference_gain[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(dco_gain[0]) < 0.01
    assert abs(reference_gain[1]) < 0.5

    for wrong in (dict(parameters, unit_rel=-1.16e-3), dict(parameters, kp=-1 / 8, ki=-1 / 512)):
        assert not noise.stable(**wrong)
        with pytest.raises(ValueError):
            noise.closed_loop(f, **wrong)
        with pytest.raises(ValueError):
            noise.bandwidth_hz(**wrong)


# integration

def test_integrate_rms_known_shapes():
    f = np.geomspace(1e4, 1e9, 1501)
    assert noise.integrate_rms(f, np.full_like(f, 1e-30), 1e5, 1e8) == pytest.approx(
        np.sqrt(1e-30 * (1e8 - 1e5)), rel=1e-3)
    assert noise.integrate_rms(f, 1e-20 / f ** 2, 1e5, 1e8) == pytest.approx(
        np.sqrt(1e-20 * (1 / 1e5 - 1 / 1e8)), rel=1e-3)
    with pytest.raises(ValueError):
        noise.integrate_rms(f[f > 2e5], 1e-20 / f[f > 2e5] ** 2, 1e5, 1e8)


def test_random_jitter_shapes_each_kind():
    f = np.geomspace(1e4, 1e9, 1501)
    flat = np.full_like(f, 1e-30)
    sources = {"dco": (flat, "dco"), "detector": (flat, "reference")}

    open_ring = noise.random_jitter(f, sources, None)
    assert open_ring["sources"]["detector"] == 0.0
    assert open_ring["total"] == pytest.approx(noise.integrate_rms(f, flat, 1e5, 1e8))

    loop = dict(fref=250e6, kbb=noise.detector_gain(1e-12), kp=1 / 8, ki=1 / 512, unit_rel=1.16e-3,
                latency=1.25)
    closed = noise.random_jitter(f, sources, loop)
    assert 0 < closed["sources"]["detector"] < closed["total"]
    assert closed["total"] == pytest.approx(np.hypot(*closed["sources"].values()))

    with pytest.raises(ValueError):
        noise.random_jitter(f, {"ring": (flat, "ring")}, loop)


# plot

def test_plot_noise_writes_a_png(tmp_path):
    f = np.geomspace(1e4, 1e9, 50)
    data = {"f_hz": f.tolist(), "sources": {"dco": (-100 - 20 * np.log10(f / 1e6)).tolist()},
            "total": (-99 - 20 * np.log10(f / 1e6)).tolist(), "title": "test"}
    source = tmp_path / "noise.json"
    source.write_text(json.dumps(data))
    output = tmp_path / "noise.png"
    script = ROOT / "model" / "plot_noise.py"
    run = subprocess.run([sys.executable, str(script), str(source), str(output)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    data["total"] = data["total"][:-1]
    source.write_text(json.dumps(data))
    run = subprocess.run([sys.executable, str(script), str(source), str(output)],
                         capture_output=True, text=True)
    assert run.returncode != 0
