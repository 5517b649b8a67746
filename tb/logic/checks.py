"""Timing rules of the reference monitor and the search, as the logic bench judges them."""

import math

# toggles of every fourth reference edge outside the closed loop
GAP_PERIODS = 4

# the expected gap with two fraction bits is within a quarter cycle once 16 periods are in
LEARNED_ERROR = 0.25

PAUSE_FACTOR = 1.375
WATCHDOG_CYCLES = 4096

# ref_lost within this many reference periods of the last edge, in every state
LOSS_PERIODS = 8.0


class CheckError(ValueError):
    pass


def _positive(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise CheckError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def stop_outcome(periods, period, duty, trip_low, trip_high, tolerance=0.01):
    """Whether the missing-edge detector calls a stop of some reference edges a loss.

    A stopped reference stays low from the fall after its last edge, so the low lasts
    periods + 1 - duty reference periods. Returns "loss", "short", or "either" within
    tolerance of the trip time.
    """
    period = _positive(period, "period")
    trip_low = _positive(trip_low, "trip_low")
    _positive(trip_high, "trip_high")
    if not (isinstance(duty, (int, float)) and 0 < duty < 1):
        raise CheckError(f"duty of {duty!r}")
    if not (isinstance(periods, (int, float)) and periods >= 0):
        raise CheckError(f"stop of {periods!r} periods")
    low = (periods + 1 - duty) * period
    if low > trip_low * (1 + tolerance):
        return "loss"
    if low < trip_low * (1 - tolerance):
        return "short"
    return "either"


def pause_outcome(periods, ratio, error=LEARNED_ERROR):
    """Whether a reference stop of some periods in a learned gap must be a pause.

    A gap over 1.375 expected gaps plus one clk_mod cycle is a pause. The gap is
    read as the whole cycles just under or over its length, and the expected gap
    within error. Returns "pause", "none", or "either" where quantisation can give both.
    """
    ratio = _positive(ratio, "ratio")
    if not (isinstance(periods, (int, float)) and periods >= 0):
        raise CheckError(f"pause of {periods!r} periods")
    gap = (GAP_PERIODS + periods) * ratio
    expected = GAP_PERIODS * ratio
    highest = PAUSE_FACTOR * (expected + error) + 1
    lowest = PAUSE_FACTOR * (expected - error) + 1
    if math.floor(gap) > highest:
        return "pause"
    if math.ceil(gap) <= lowest:
        return "none"
    return "either"


def code_changes(codes):
    """Times at which band or coarse code changed, from (time, band, coarse, ...) records."""
    changes = []
    last = None
    for record in sorted(codes, key=lambda r: r[0]):
        if len(record) < 3:
            raise CheckError(f"code record {record!r} has no band and coarse code")
        code = (int(record[1]), int(record[2]))
        if last is not None and code != last:
            changes.append(float(record[0]))
        last = code
    return changes


def early_openings(changes, openings, period):
    """Window openings less than one whole toggle gap after the last code change before them."""
    period = _positive(period, "period")
    changes = sorted(changes)
    early = []
    for opening in sorted(openings):
        before = [t for t in changes if t < opening]
        if before and opening - before[-1] < GAP_PERIODS * period:
            early.append((opening, (opening - before[-1]) / period))
    return early


def repeated(windows, index):
    """True when window index was discarded and the next window counted the same codes."""
    if not 0 <= index < len(windows):
        raise CheckError(f"no window {index} in {len(windows)}")
    first = windows[index]
    if not first["discard"]:
        return False
    if index + 1 >= len(windows):
        return False
    after = windows[index + 1]
    keys = ("band", "coarse", "band_window", "step")
    return all(after[k] == first[k] for k in keys)


def edges_between(edges, start, stop):
    """Reference edges in (start, stop]."""
    if stop < start:
        raise CheckError("the span ends before it starts")
    return sum(1 for t in edges if start < t <= stop)


def return_edge(edges, since, period):
    """First reference edge after a gap of more than two periods that starts after since."""
    period = _positive(period, "period")
    edges = sorted(edges)
    for before, after in zip(edges, edges[1:]):
        if after > since and after - before > 2 * period:
            return after
    return None


def search_hold_faults(stretch, names, settle):
    """Loop register moves and unit words off the preset's code within one search stretch.

    stretch holds (time, register values, unit word, preset code) at each falling edge from
    the first in the search; the first settle edges are left out.
    """
    if settle < 1:
        raise ValueError("settle must leave out at least the first edge")
    moved, words = [], []
    for (_, before, _, _), (t, values, word, code) in zip(stretch[settle - 1:], stretch[settle:]):
        if len(values) != len(names) or len(before) != len(names):
            raise ValueError("a sample does not hold every loop register")
        if values != before:
            moved.append((t, [name for name, old, new in zip(names, before, values) if old != new]))
        if word != (1 << code) - 1:
            words.append((t, word, code))
    return moved, words
