"""Jitter transfer of the loop, from a sine on the reference's phase."""

import math

import numpy as np

# -3 dB on the transferred amplitude
CORNER_DB = 20 * math.log10(math.sqrt(0.5))

# least whole periods of the sine in a fitted window
MIN_PERIODS = 4


class TransferError(ValueError):
    pass


def response(times, errors, t0, frequency, amplitude):
    """Complex transfer at one frequency from the output's timing errors.

    The reference's edges at t were moved by amplitude sin(2 pi frequency (t - t0)),
    and errors holds the output's edges against the unmoved reference grid.
    Least squares of errors = a sin + b cos + c + d (t - t0) gives H = (a + j b) /
    amplitude, so an output that follows with a lag phi reads |H| at an angle of -phi.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise TransferError("times and errors differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise TransferError("times and errors must be finite")
    if not (amplitude > 0 and frequency > 0):
        raise TransferError("the sine needs a positive amplitude and frequency")
    if len(times) < 8:
        raise TransferError(f"{len(times)} edges are too few to fit a sine")
    if np.any(np.diff(times) <= 0):
        raise TransferError("edge times must rise")
    span = times[-1] - times[0]
    if span * frequency < MIN_PERIODS:
        raise TransferError(f"the window holds {span * frequency:.2f} periods of the "
                            f"{frequency / 1e6:g} MHz sine, at least {MIN_PERIODS} are needed")
    spacing = float(np.median(np.diff(times)))
    if frequency * spacing >= 0.5:
        raise TransferError(f"{frequency / 1e6:g} MHz is above half the edge rate")

    x = times - t0
    angle = 2 * np.pi * frequency * x
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(x), x - x.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return complex(coefficients[0], coefficients[1]) / amplitude


def gain_db(value):
    magnitude = abs(value)
    if magnitude == 0:
        return -math.inf
    return 20 * math.log10(magnitude)


def corner_frequency(frequencies, gains):
    """Frequency above which the transfer stays under -3 dB, and its peak.

    The crossing is interpolated in dB against log frequency between the last
    point at or above -3 dB and the point after it. The sweep must start at
    or above -3 dB and end below it, or there is no crossing to read.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or len(frequencies) < 2:
        raise TransferError("need two or more frequencies, each with a gain")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise TransferError("frequencies must be positive")
    if np.any(np.isnan(gains)):
        raise TransferError("a gain is not a number")
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    if np.any(np.diff(frequencies) == 0):
        raise TransferError("a frequency appears twice")
    if gains[0] < CORNER_DB:
        raise TransferError(f"the transfer is {gains[0]:.2f} dB at {frequencies[0] / 1e6:g} MHz, "
                            "already under -3 dB at the lowest frequency")
    above = np.flatnonzero(gains >= CORNER_DB)
    last = int(above[-1])
    if last == len(gains) - 1:
        raise TransferError(f"the transfer is {gains[-1]:.2f} dB at {frequencies[-1] / 1e6:g} MHz, "
                            "still at or above -3 dB at the highest frequency")
    low, high = np.log(frequencies[last]), np.log(frequencies[last + 1])
    share = (gains[last] - CORNER_DB) / (gains[last] - gains[last + 1])
    peak = int(np.argmax(gains))
    return {
        "corner_hz": float(np.exp(low + share * (high - low))),
        "peak_db": float(gains[peak]),
        "peak_hz": float(frequencies[peak]),
    }
