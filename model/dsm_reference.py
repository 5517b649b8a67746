"""Reference models of the third-order feed-forward modulator (dsm3)."""

import numpy as np

FRACTION_BITS = 16
ONE = 1 << FRACTION_BITS

# widths of the logic
STATE_WIDTH = 19
P_FRACTION = 8
P_WIDTH = P_FRACTION + 3
SUM_FRACTION = P_FRACTION + 6

# third integrator weight as it is coded in the logic (0.4 rounded to 16 bits)
C3_CODE = 0x6666
Y_MIN, Y_MAX = -1, 2

# The logic's quantiser input is off the exact one by less than this: x and p each
# truncated to P_FRACTION bits, twenty terms truncated to SUM_FRACTION bits, and 0x6666
# short of 0.4 on a third state below 4.
DECISION_TOLERANCE = (2.0 * 2.0 ** -P_FRACTION + 20 * 2.0 ** -SUM_FRACTION
                      + 4 * (0.4 - C3_CODE / ONE))

NTF_NUMERATOR = (1.0, -3.0, 3.0, -1.0)
NTF_DENOMINATOR = (1.0, -1.0, 0.5, -0.1)


def modulate_float(x, weights=(2.0, 1.5, 0.4)):
    """Float modulator with the exact coefficients unless weights says otherwise. Returns y, v."""
    c1, c2, c3 = weights
    s1 = s2 = s3 = 0.0
    ys, vs = [], []
    for xn in np.asarray(x, dtype=float):
        v = xn + c1 * s1 + c2 * s2 + c3 * s3
        y = min(max(int(np.floor(v + 0.5)), Y_MIN), Y_MAX)
        ys.append(y)
        vs.append(v)
        s1, s2, s3 = s1 + xn - y, s2 + s1, s3 + s2
    return np.array(ys), np.array(vs)


def wrap(value, width):
    """Two's complement wrap of an integer to width bits, as a register of that width holds it."""
    half = 1 << (width - 1)
    return ((value + half) & ((1 << width) - 1)) - half


def quantiser_code(x_code, p):
    """Unclipped decision of the logic: floor(x + 0.5 + p) with x and p at P_FRACTION bits."""
    return (p + (x_code >> (FRACTION_BITS - P_FRACTION)) + (1 << (P_FRACTION - 1))) >> P_FRACTION


def two_fifths(s):
    """0x6666 / 2^16 times s, from units of 2^-16 to 2^-SUM_FRACTION, term by term as the logic."""
    shift = FRACTION_BITS - SUM_FRACTION
    return sum((s >> (shift + 2 + 4 * k)) + (s >> (shift + 3 + 4 * k)) for k in range(4))


def next_quantiser_input(x_code, s1, s2, s3, y):
    """p of the next cycle, 3.5 s1 + 2 x + 1.9 s2 + c3 s3 - 2 y, in units of 2^-P_FRACTION.

    x_code and the states are in units of 2^-16.
    """
    shift = FRACTION_BITS - SUM_FRACTION
    weighted = ((s1 >> (shift - 2)) - (s1 >> (shift + 1)) + (x_code >> (shift - 1))
                + (s2 >> shift) + (s2 >> (shift + 1)) + two_fifths(s2) + two_fifths(s3))
    return wrap((weighted >> (SUM_FRACTION - P_FRACTION)) - 2 * y * (1 << P_FRACTION), P_WIDTH)


def modulate_fixed(x_code):
    """Bit-exact model of the logic. x_code holds 16-bit fractions.

    Returns y and the registers seen by each decision, as columns s1, s2, s3 (units of 2^-16)
    and p (units of 2^-P_FRACTION).
    """
    s1 = s2 = s3 = p = 0
    ys, registers = [], []
    for xn in (int(value) for value in x_code):
        y = min(max(quantiser_code(xn, p), Y_MIN), Y_MAX)
        ys.append(y)
        registers.append((s1, s2, s3, p))
        p = next_quantiser_input(xn, s1, s2, s3, y)
        s1, s2, s3 = (wrap(s1 + xn - y * ONE, STATE_WIDTH), wrap(s2 + s1, STATE_WIDTH),
                      wrap(s3 + s2, STATE_WIDTH))
    return np.array(ys), np.array(registers, dtype=np.int64)


def quantiser_input_float(x, states, c3=0.4):
    """Quantiser input with exact coefficients, from states in units of 2^-16."""
    s = np.asarray(states, dtype=float)[:, :3] / ONE
    return np.asarray(x, float) + 2.0 * s[:, 0] + 1.5 * s[:, 1] + c3 * s[:, 2]


def ntf_residual(x, y, v, c3=0.4):
    """D(z)(y - x) - (1 - z^-1)^3 (y - v). Zero when the loop realises the NTF.

    c3 sets the third denominator coefficient (-1 + 2 - 1.5 + c3).
    """
    denominator = np.array([1.0, -1.0, 0.5, -1.0 + 2.0 - 1.5 + c3])
    error = np.asarray(y, float) - np.asarray(x, float)
    quantisation = np.asarray(y, float) - np.asarray(v, float)
    left = np.convolve(error, denominator)[: len(error)]
    right = np.convolve(quantisation, NTF_NUMERATOR)[: len(error)]
    return left - right


def ntf_power(frequency):
    """abs(NTF)^2 at frequencies in units of fs."""
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float))
    return np.abs(np.polyval(NTF_NUMERATOR[::-1], z) / np.polyval(NTF_DENOMINATOR[::-1], z)) ** 2


def error_bands(x, y, segment, edges):
    """Power of y - x from DC to each edge (units of fs) over abs(NTF)^2 / 12, in dB.

    The error is cut into whole Hann-windowed segments whose periodograms are averaged,
    and the DC bin is left out.
    """
    error = np.asarray(y, dtype=float) - np.asarray(x, dtype=float)
    if not np.all(np.isfinite(error)):
        raise ValueError("the error holds a sample that is not a number")
    count = len(error) // segment
    if count < 1:
        raise ValueError(f"{len(error)} samples do not fill one segment of {segment}")
    window = np.hanning(segment)
    blocks = error[: count * segment].reshape(count, segment)
    spectrum = np.mean(np.abs(np.fft.rfft(blocks * window, axis=1)) ** 2, axis=0)
    spectrum /= np.sum(window ** 2)
    frequency = np.arange(len(spectrum)) / segment
    figures = []
    for edge in edges:
        band = (frequency > 0) & (frequency <= edge)
        if not band.any():
            raise ValueError(f"no bin below {edge} fs with segments of {segment}")
        figures.append(10 * np.log10(spectrum[band].sum() / (ntf_power(frequency[band]).sum() / 12)))
    return np.array(figures)


def window_bias(segment, edges, grid=1 << 20):
    """What error_bands reads, in dB, for an error whose spectrum is exactly abs(NTF)^2 / 12.

    The expected periodogram is the spectrum seen through the window, so this is the
    leakage of the estimate alone.
    """
    window = np.hanning(segment)
    correlation = np.fft.irfft(ntf_power(np.fft.rfftfreq(grid)) / 12, grid)
    window_correlation = np.correlate(window, window, "full")
    lags = np.arange(-(segment - 1), segment)
    folded = np.zeros(segment)
    np.add.at(folded, lags % segment, correlation[lags % grid] * window_correlation)
    expected = np.real(np.fft.fft(folded))[: segment // 2 + 1] / np.sum(window ** 2)
    frequency = np.arange(len(expected)) / segment
    figures = []
    for edge in edges:
        band = (frequency > 0) & (frequency <= edge)
        figures.append(10 * np.log10(expected[band].sum() / (ntf_power(frequency[band]).sum() / 12)))
    return np.array(figures)
