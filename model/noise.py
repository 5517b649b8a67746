"""Phase-domain noise arithmetic of the bang-bang loop and its fine-code dither."""

from collections.abc import Mapping

import numpy as np
from scipy import signal
from scipy.optimize import brentq

JITTER_BAND = (100e3, 100e6)

# Welch segments hold at least this many bins below the lowest frequency asked for
MIN_BINS = 16
MIN_SEGMENT = 256


def welch_psd(f, values, fs, min_bins=MIN_BINS):
    """One-sided PSD of a sequence sampled at fs, read at f by Welch (Hann, half overlap).

    Every f is read from the shortest power-of-two segment that puts it at least
    min_bins bins from DC, so the high offsets get the most averaging. Values
    between bins are interpolated in log-log.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    values = np.asarray(values, dtype=float)
    if np.any(f <= 0) or np.any(f > fs / 2):
        raise ValueError("frequencies must lie in (0, fs/2]")
    longest = 1 << int(np.floor(np.log2(len(values) / 4)))
    if longest < MIN_SEGMENT:
        raise ValueError(f"{len(values)} samples are too few for a Welch estimate")

    wanted = np.ceil(np.log2(min_bins * fs / f))
    segments = np.clip(2 ** wanted, MIN_SEGMENT, None).astype(np.int64)
    if segments.max() > longest:
        lowest = min_bins * fs / longest
        raise ValueError(f"{len(values)} samples resolve {lowest:.4g} Hz at the lowest, "
                         f"{f.min():.4g} Hz was asked for")

    psd = np.zeros_like(f)
    if np.ptp(values) == 0:
        return psd
    for segment in np.unique(segments):
        grid, estimate = signal.welch(values, fs=fs, window="hann", nperseg=int(segment),
                                      noverlap=int(segment) // 2, detrend="constant",
                                      scaling="density", return_onesided=True)
        chosen = segments == segment
        keep = (grid > 0) & (estimate > 0)
        psd[chosen] = np.exp(np.interp(np.log(f[chosen]), np.log(grid[keep]),
                                       np.log(estimate[keep])))
    return psd


def modulator_time_psd(f, code, fs, unit_rel, min_bins=MIN_BINS):
    """Excess-time PSD of the ring from the applied fine code, one-sided, s^2/Hz.

    u_n = unit_rel (code_n - mean), S_u(f) = S_welch(f) sinc^2(f/fs) with the
    hold of each clk_mod period, and S_x(f) = S_u(f) / (2 pi f)^2.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    code = np.asarray(code, dtype=float)
    fractional = unit_rel * (code - code.mean())
    s_u = welch_psd(f, fractional, fs, min_bins) * np.sinc(f / fs) ** 2
    return s_u / (2 * np.pi * f) ** 2


def phase_noise_dbc(f, S_x, f0):
    """L(f) = 10 log10((2 pi f0)^2 S_x / 2) in dBc/Hz, S_x one-sided excess time."""
    S_x = np.asarray(S_x, dtype=float)
    if np.shape(f) != np.shape(S_x):
        raise ValueError("f and S_x differ in shape")
    return 10 * np.log10((2 * np.pi * f0) ** 2 * S_x / 2)


def detector_gain(sigma):
    """Kbb = sqrt(2/pi) / sigma of a Gaussian timing error, decisions per second of error."""
    if sigma <= 0:
        raise ValueError("sigma must be positive")
    return np.sqrt(2 / np.pi) / sigma


def histogram_gain(errors, threshold, width):
    """Kbb = 2 p(threshold), p the density of the timing error at the detector.

    A small shift d of every error moves the share of early decisions by
    p(threshold) d, and each decision is +1 or -1, so the mean decision moves by
    2 p d. The density is read from a histogram bin of the given width centred
    on the detector's threshold. A limit cycle or dither puts less of the error
    near the threshold than a Gaussian of the same rms, so this gain is lower.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no timing errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("timing errors must be finite")
    if width <= 0:
        raise ValueError("the bin width must be positive")
    inside = np.count_nonzero(np.abs(errors - threshold) < width / 2)
    if inside == 0:
        raise ValueError("no timing error falls in the bin at the threshold")
    return 2 * inside / (len(errors) * width)


def check_latency(latency):
    if latency < 0:
        raise ValueError("the latency cannot be negative")


def open_loop(f, fref, kbb, kp, ki, unit_rel, latency):
    """L(f) = Kbb (kp + ki / (1 - z^-1)) Tref unit_rel z^-1 / (1 - z^-1) exp(-j 2 pi f D Tref).

    The loop is sampled once per reference period, z = exp(j 2 pi f / fref). The
    detector decides early (+1) when the ring leads, and every added unit slows
    the ring, so a positive unit_rel closes a negative feedback loop.
    """
    check_latency(latency)
    f = np.asarray(f, dtype=float)
    tref = 1 / fref
    z_inverse = np.exp(-2j * np.pi * f * tref)
    accumulate = 1 / (1 - z_inverse)
    control = kp + ki * accumulate
    delay = np.exp(-2j * np.pi * f * latency * tref)
    return kbb * control * tref * unit_rel * z_inverse * accumulate * delay


def characteristic(fref, kbb, kp, ki, unit_rel, latency):
    """Closed-loop denominator in z^-1, with the fractional latency as a linear interpolation.

    The code holds for whole reference periods, so a delay of D = m + r periods is
    (1 - r) z^-m + r z^-(m+1) on the accumulated excess time.
    """
    check_latency(latency)
    gain = kbb * unit_rel / fref
    whole = int(np.floor(latency))
    part = latency - whole
    delay = np.zeros(whole + 2)
    delay[whole] += 1 - part
    delay[whole + 1] += part

    # (1 - z^-1)^2 + gain z^-1 delay ((kp + ki) - kp z^-1), one (1 - z^-1) less without ki
    if ki != 0:
        integrate, control = np.array([1.0, -2.0, 1.0]), np.array([kp + ki, -kp])
    else:
        integrate, control = np.array([1.0, -1.0]), np.array([kp])
    forward = gain * np.convolve(np.convolve([0.0, 1.0], control), delay)
    size = max(len(integrate), len(forward))
    return np.pad(integrate, (0, size - len(integrate))) + np.pad(forward, (0, size - len(forward)))


def loop_poles(fref, kbb, kp, ki, unit_rel, latency):
    """Closed-loop poles in z."""
    return np.roots(np.trim_zeros(characteristic(fref, kbb, kp, ki, unit_rel, latency), "b"))


def stable(fref, kbb, kp, ki, unit_rel, latency):
    return bool(np.all(np.abs(loop_poles(fref, kbb, kp, ki, unit_rel, latency)) < 1))


def closed_loop(f, fref, kbb, kp, ki, unit_rel, latency):
    """H = L / (1 + L) from reference to output, and 1 - H from DCO noise to output.

    An unstable loop has no frequency response, so it raises.
    """
    poles = loop_poles(fref, kbb, kp, ki, unit_rel, latency)
    if np.any(np.abs(poles) >= 1):
        raise ValueError(f"the loop is unstable, largest pole radius {np.abs(poles).max():.4f}")
    gain = open_loop(f, fref, kbb, kp, ki, unit_rel, latency)
    return gain / (1 + gain), 1 / (1 + gain)


def bandwidth_hz(fref, kbb, kp, ki, unit_rel, latency, points=4000):
    """Lowest frequency at which |H| falls through 1/sqrt(2), after any peaking."""
    parameters = (fref, kbb, kp, ki, unit_rel, latency)
    grid = np.geomspace(fref * 1e-7, fref / 2, points)
    below = np.abs(closed_loop(grid, *parameters)[0]) < np.sqrt(0.5)
    if below[0]:
        raise ValueError("|H| is below -3 dB at the lowest frequency")
    if not below.any():
        raise ValueError("|H| stays above -3 dB up to fref/2")
    index = int(np.argmax(below))

    def excess(frequency):
        return np.abs(closed_loop(frequency, *parameters)[0]) ** 2 - 0.5

    return brentq(excess, grid[index - 1], grid[index], xtol=1e-9 * grid[index])


def integrate_rms(f, S, f_low, f_high):
    """sqrt(integral of S df) from f_low to f_high, in seconds for S in s^2/Hz.

    Trapezoid over ln f of S f (log-spaced grids), with S interpolated in ln f at
    the band edges.
    """
    f = np.asarray(f, dtype=float)
    S = np.asarray(S, dtype=float)
    if f.shape != S.shape or f.ndim != 1:
        raise ValueError("f and S must be one-dimensional and of equal length")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must increase")
    if f[0] > f_low or f[-1] < f_high:
        raise ValueError(f"f covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_low:.4g} to {f_high:.4g} Hz")
    if np.any(~np.isfinite(S)) or np.any(S < 0):
        raise ValueError("S must be finite and not negative")

    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[f_low], f[inside], [f_high]])
    density = np.interp(np.log(grid), np.log(f), S * f)
    return float(np.sqrt(np.trapezoid(density, np.log(grid))))


def loop_response(f, loop):
    """(H, 1 - H) at f for closed_loop keywords, or an open ring (H = 0) for None."""
    if loop is None:
        f = np.asarray(f, dtype=float)
        return np.zeros_like(f, dtype=complex), np.ones_like(f, dtype=complex)
    if not isinstance(loop, Mapping):
        raise TypeError("loop must be a mapping of closed_loop keywords or None")
    return closed_loop(f, **loop)


def random_jitter(f, sources, loop, band=JITTER_BAND):
    """Output rms jitter, total and by source, over the band (100 kHz to 100 MHz).

    S_out = |1 - H|^2 S_dco + |H|^2 S_reference, summed in power.
    sources maps a name to (S_x array on f, 'dco' or 'reference').
    """
    f = np.asarray(f, dtype=float)
    reference_gain, dco_gain = loop_response(f, loop)
    shaping = {"dco": np.abs(dco_gain) ** 2, "reference": np.abs(reference_gain) ** 2}

    by_source = {}
    for name, (psd, kind) in sources.items():
        if kind not in shaping:
            raise ValueError(f"source {name} is of kind {kind!r}, not 'dco' or 'reference'")
        psd = np.asarray(psd, dtype=float)
        if psd.shape != f.shape:
            raise ValueError(f"source {name} has {psd.shape} points, f has {f.shape}")
        by_source[name] = integrate_rms(f, shaping[kind] * psd, *band)
    if not by_source:
        raise ValueError("no sources")
    total = float(np.sqrt(sum(value ** 2 for value in by_source.values())))
    return {"total": total, "sources": by_source}


def unit_errors(sigma, seed, count=16):
    """Relative unit weight errors, normal with the given sigma."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def applied_code(code_or_masks, errors):
    """Weighted code sum_i m_i (1 + e_i).

    Takes a dither_sequence result, an (n, 16) array of unit enables, or a
    sequence of 16-bit masks with unit 0 in the least significant bit.
    """
    if isinstance(code_or_masks, Mapping):
        code_or_masks = code_or_masks["unit"]
    enables = np.asarray(code_or_masks)
    if enables.ndim == 1:
        masks = enables.astype(np.int64)
        if masks.min() < 0 or masks.max() > 0xFFFF:
            raise ValueError("masks must be 16-bit")
        enables = (masks[:, None] >> np.arange(16)) & 1
    errors = np.asarray(errors, dtype=float)
    if enables.ndim != 2 or enables.shape[1] != len(errors):
        raise ValueError(f"enables of shape {enables.shape} do not match {len(errors)} unit errors")
    return enables.astype(float) @ (1 + errors)


def largest_tone(code, fs, unit_rel, f0, loop, f_low=JITTER_BAND[0]):
    """Largest phase tone from f_low to fs/2, as (dBc, Hz).

    A flat-top window reads a tone's amplitude within 0.01 dB wherever it falls
    between bins. A code tone of amplitude a at f gives a phase tone of peak
    phi = f0 unit_rel a sinc(f/fs) |1 - H| / f, and each sideband is phi/2.
    Note that a bin of shaped noise counts as a tone, so the sequence must be
    long enough for the tones to stand above the noise in a bin.
    """
    code = np.asarray(code, dtype=float)
    window = signal.windows.flattop(len(code), sym=False)
    spectrum = np.fft.rfft((code - code.mean()) * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    frequency = np.fft.rfftfreq(len(code), 1 / fs)
    if len(code) % 2 == 0:
        amplitude[-1] /= 2

    inside = frequency >= f_low
    if not inside.any():
        raise ValueError("no bin between f_low and fs/2")
    frequency, amplitude = frequency[inside], amplitude[inside]
    dco_gain = loop_response(frequency, loop)[1]
    phase = f0 * unit_rel * amplitude * np.sinc(frequency / fs) * np.abs(dco_gain) / frequency
    index = int(np.argmax(phase))
    return float(20 * np.log10(phase[index] / 2)), float(frequency[index])


def spur_dbc(code_or_masks, unit_errors, fs, unit_rel, f0, loop):
    """Largest output spur in dBc of a unit-mask sequence with unit i weighted (1 + unit_errors[i])."""
    return largest_tone(applied_code(code_or_masks, unit_errors), fs, unit_rel, f0, loop)[0]
