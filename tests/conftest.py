import numbers

import numpy as np
import pytest

_approx = pytest.approx


def _has_zero(expected):
    if isinstance(expected, dict):
        return any(_has_zero(value) for value in expected.values())
    if isinstance(expected, numbers.Number):
        return expected == 0
    try:
        return bool(np.any(np.asarray(expected, dtype=float) == 0))
    except (TypeError, ValueError):
        return True


def approx(expected, rel=None, abs=None, nan_ok=False):
    # pytest's default absolute tolerance of 1e-12 swallows every figure in seconds,
    # farads or s^2/Hz, so a nonzero expectation is held to its relative tolerance alone
    if abs is None and not _has_zero(expected):
        abs = 0.0
        if rel is None:
            rel = 1e-6
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx
