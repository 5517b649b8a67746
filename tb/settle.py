import collections
import math
import pathlib

import numpy as np

from measure import MeasureError

ERRORS_HEADER = ["cycle", "t_ref_ns", "error_ps"]
PEAK_MARGIN = 2e-12

Settling = collections.namedtuple("Settling", "time last_outside inside_from_start")
Comparison = collections.namedtuple("Comparison", "figures failure notes")


def read_errors(path):
    """Reference edge times and phase errors, in s, from the loop bench's errors record."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    number, header = numbered[0]
    if header != ERRORS_HEADER:
        raise MeasureError(f"{path}:{number}: header is {' '.join(header)!r}, not {' '.join(ERRORS_HEADER)!r}")

    times = []
    errors = []
    for number, fields in numbered[1:]:
        if len(fields) != len(ERRORS_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, need {len(ERRORS_HEADER)}")
        try:
            cycle = int(fields[0])
            time = float(fields[1]) * 1e-9
            error = float(fields[2]) * 1e-12
        except ValueError as problem:
            raise MeasureError(f"{path}:{number}: not a number ({problem})") from problem
        if not (math.isfinite(time) and math.isfinite(error)):
            raise MeasureError(f"{path}:{number}: non-finite value")
        if cycle != len(times):
            raise MeasureError(f"{path}:{number}: cycle {cycle} where {len(times)} is next")
        if times and time <= times[-1]:
            raise MeasureError(f"{path}:{number}: reference time does not increase")
        times.append(time)
        errors.append(error)
    if len(times) < 2:
        raise MeasureError(f"{path}: {len(times)} rows, need two")
    return np.array(times), np.array(errors)


def _trajectory(times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("times and errors must be 1-d arrays of one length")
    if len(errors) < 2:
        raise MeasureError(f"{len(errors)} phase errors, need two")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("non-finite time or phase error")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("reference times do not increase")
    return times, errors


def from_step(times, errors, t0, period):
    """The cycles from the step on; the first must lie within half a reference period of t0."""
    times, errors = _trajectory(times, errors)
    if period <= 0:
        raise MeasureError("reference period must be positive")
    keep = times >= t0 - period / 2
    if not np.any(keep) or times[keep][0] > t0 + period / 2:
        raise MeasureError(f"no phase error within half a reference period of the step at {t0 * 1e9:.6g} ns")
    return _trajectory(times[keep], errors[keep])


def settle_time(times, errors, band, t0):
    """Last exit from the band, counted from t0, with the first error being the step's.

    |error| is interpolated linearly between the last cycle outside and the
    next one, so the exit moves smoothly when that next cycle lands near the
    band on either side of zero.
    """
    times, errors = _trajectory(times, errors)
    if band <= 0:
        raise MeasureError("band must be positive")
    magnitude = np.abs(errors)
    if magnitude[-1] > band:
        raise MeasureError(f"phase error {errors[-1] * 1e12:.4g} ps at the last cycle, outside the "
                           f"{band * 1e12:g} ps band, so it has not settled")
    outside = np.flatnonzero(magnitude > band)
    if len(outside) == 0:
        return Settling(float(times[0] - t0), None, True)
    last = int(outside[-1])
    fraction = (magnitude[last] - band) / (magnitude[last] - magnitude[last + 1])
    exit_time = times[last] + fraction * (times[last + 1] - times[last])
    return Settling(float(exit_time - t0), last, False)


def later_peaks(errors, last_outside):
    """Cycles after the last exit where |error| is a local maximum, the record's end included."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    first = 0 if last_outside is None else last_outside + 1
    peaks = []
    for index in range(first, len(magnitude)):
        left = magnitude[index - 1] if index > 0 else -math.inf
        right = magnitude[index + 1] if index + 1 < len(magnitude) else -math.inf
        if magnitude[index] >= left and magnitude[index] >= right:
            peaks.append(index)
    return np.array(peaks, dtype=int)


def undershoot(errors):
    """Largest error past zero on the side opposite the first error, and its cycle."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2:
        raise MeasureError(f"{len(errors)} phase errors, need two")
    if errors[0] == 0:
        raise MeasureError("the first phase error is zero, so no side is opposite")
    past = -np.sign(errors[0]) * errors
    crossed = np.flatnonzero(past >= 0)
    if len(crossed) == 0:
        raise MeasureError("the phase error never passes zero, so it has no undershoot")
    index = int(crossed[0] + np.argmax(past[crossed[0]:]))
    return float(past[index]), index


def settle_error_pct(model, transistor):
    """Difference of the model's settling time from the transistor loop's, in percent of the latter."""
    if transistor <= 0 or model <= 0:
        raise MeasureError("settling times must be positive")
    return 100.0 * abs(model - transistor) / transistor


def compare(model, transistor, offset, band, margin=PEAK_MARGIN):
    """Settling of the model against the transistor loop about the detector's zero.

    model and transistor are (times, errors, t0), errors being fb minus the
    reference, from the step on. settle_error_pct is left out, and failure
    says why, when a later peak of either trajectory lies within margin of
    the band, because a peak there makes the settling time jump by cycles.
    """
    figures = {"settle_band_ps": band * 1e12}
    notes = []
    failures = []
    settling = {}
    nearest = None
    margin_known = True
    for name, (times, errors, t0) in (("model", model), ("transistor", transistor)):
        times, errors = _trajectory(times, errors)
        errors = errors - offset
        settling[name] = settle_time(times, errors, band, t0)
        figures[f"{name}_settle_ns"] = settling[name].time * 1e9
        if settling[name].inside_from_start:
            notes.append(f"the {name}'s error never leaves the {band * 1e12:g} ps band, "
                         f"so its settling time is that of its first cycle")

        try:
            value, cycle = undershoot(errors)
        except MeasureError as error:
            failures.append(f"the {name}'s undershoot: {error}")
        else:
            figures[f"{name}_undershoot_ps"] = value * 1e12
            figures[f"{name}_undershoot_cycle"] = cycle

        peaks = later_peaks(errors, settling[name].last_outside)
        if len(peaks) == 0:
            failures.append(f"the {name}'s error has no peak after its last exit, so the band's margin is unknown")
            margin_known = False
            continue
        peak = int(peaks[np.argmax(np.abs(errors[peaks]))])
        if nearest is None or abs(errors[peak]) > nearest[0]:
            nearest = (abs(errors[peak]), name, peak)

    if margin_known:
        figures["settle_peak_margin_ps"] = (band - nearest[0]) * 1e12
        if band - nearest[0] < margin:
            failures.append(f"the {nearest[1]}'s peak of {nearest[0] * 1e12:.3f} ps at cycle {nearest[2]} lies "
                            f"{(band - nearest[0]) * 1e12:.3f} ps inside the {band * 1e12:g} ps band, "
                            f"under {margin * 1e12:g} ps")
    if not failures:
        try:
            figures["settle_error_pct"] = settle_error_pct(settling["model"].time, settling["transistor"].time)
        except MeasureError as error:
            failures.append(str(error))
    return Comparison(figures, "; ".join(failures) or None, notes)
