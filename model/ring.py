"""Ring period against band, coarse code and fine loading, and its phase."""

import json
import math

import numpy as np

FINE_LOW = 1
FINE_HIGH = 13


class ParameterError(ValueError):
    pass


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: cannot read: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON: {error}") from error
    for key in ("corner", "tuning", "detector", "divider", "register", "ref_loss"):
        if key not in params:
            raise ParameterError(f"{path}: no {key}")
    for key in ("fb_delay_s", "div4_lag_s"):
        if not isinstance(params["divider"], dict) or key not in params["divider"]:
            raise ParameterError(f"{path}: no divider {key}")
    for key in ("trip_low_s", "trip_high_s", "clear_s"):
        value = params["ref_loss"].get(key) if isinstance(params["ref_loss"], dict) else None
        if not (isinstance(value, (int, float)) and value > 0):
            raise ParameterError(f"{path}: no positive ref_loss {key}")
    return params


class Tuning:
    """Period of one ring cycle.

    Each band holds the period at fine codes 1 and 13 at a few coarse codes.
    The period is close to linear in the loading, so it is interpolated
    linearly in the coarse code and in the number of fine units on:

        T(b, c, n) = T1(b, c) + (n - 1) * (T13(b, c) - T1(b, c)) / 12
    """

    def __init__(self, table, unit_weights=None):
        self.bands = {}
        for band, entry in table.items():
            coarse = np.asarray(entry["coarse"], dtype=float)
            low = np.asarray(entry["t_fine1"], dtype=float)
            high = np.asarray(entry["t_fine13"], dtype=float)
            if not (len(coarse) == len(low) == len(high)) or len(coarse) == 0:
                raise ParameterError(f"band {band}: coarse and period lists differ in length")
            if np.any(np.diff(coarse) <= 0):
                raise ParameterError(f"band {band}: coarse codes must rise")
            if np.any(low <= 0) or np.any(high <= low):
                raise ParameterError(f"band {band}: fine code 13 must be slower than fine code 1")
            self.bands[int(band)] = (coarse, low, high)
        if unit_weights is None:
            unit_weights = np.ones(16)
        self.unit_weights = np.asarray(unit_weights, dtype=float)
        if len(self.unit_weights) != 16:
            raise ParameterError("16 unit weights needed")

    def units(self, mask):
        return float(sum(w for i, w in enumerate(self.unit_weights) if (mask >> i) & 1))

    def period(self, band, coarse, units):
        if band not in self.bands:
            raise ParameterError(f"no tuning for band {band}")
        codes, low, high = self.bands[band]
        if len(codes) == 1:
            if coarse != codes[0]:
                raise ParameterError(f"band {band} is tuned at coarse code {codes[0]:g} only, not {coarse}")
            t1, t13 = low[0], high[0]
        else:
            t1 = float(np.interp(coarse, codes, low))
            t13 = float(np.interp(coarse, codes, high))
        return t1 + (units - FINE_LOW) * (t13 - t1) / (FINE_HIGH - FINE_LOW)

    def frequency(self, band, coarse, units):
        return 1.0 / self.period(band, coarse, units)

    def unit_rel(self, band, coarse, units):
        """Fractional frequency step of one fine unit."""
        t = self.period(band, coarse, units)
        return (self.period(band, coarse, units + 1) - t) / t


def single_point(band, coarse, units, period, unit_period):
    """Table of one coarse code, as the loop bench's characterisation gives it."""
    t1 = period - (units - FINE_LOW) * unit_period
    t13 = t1 + (FINE_HIGH - FINE_LOW) * unit_period
    return {str(band): {"coarse": [coarse], "t_fine1": [t1], "t_fine13": [t13]}}


def white_fm_sigma(c_white, interval):
    """Rms excess time gathered over an interval by white frequency noise.

    A one-sided S_x(f) = c_white / f^2 is a random walk with
    Var(x(t + tau) - x(t)) = 2 pi^2 c_white tau.
    """
    return math.sqrt(2.0 * math.pi ** 2 * c_white * interval)
