#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_line, names = numbered[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: duplicate columns {', '.join(duplicates)}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0))
        raise MeasureError(f"{path}: {names[0]} goes back after {data[bad, 0]:.6g}")
    # ngspice prints sub-resolution steps after a breakpoint as equal times;
    # the last row of such a run holds the state after the step
    keep = np.append(steps > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(table, name):
    if name in table:
        return table[name]

    # ngspice writes node voltages as v(node), so a bare node name also matches
    wanted = _bare(name)
    matches = [key for key in table if _bare(key) == wanted]
    if len(matches) == 1:
        return table[matches[0]]
    if matches:
        raise MeasureError(f"column {name} is ambiguous: {', '.join(matches)}")
    raise MeasureError(f"no column {name} (have {', '.join(table)})")


def _bare(key):
    key = key.lower()
    if key.startswith("v(") and key.endswith(")"):
        return key[2:-1]
    return key


def time_column(table):
    return next(iter(table.values()))


def crossings(t, v, level, edge):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and signal must be 1-d arrays of one length")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    before = v[index]
    after = v[index + 1]
    fraction = (level - before) / (after - before)
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(ref_edges, fb_edges, period=None):
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period is None:
        if len(ref_edges) < 2:
            raise MeasureError(f"{len(ref_edges)} reference edges, need two to find the period")
        period = float(np.median(np.diff(ref_edges)))
    if period <= 0:
        raise MeasureError("reference period must be positive")
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges")

    # nearest feedback edge on either side of each reference edge
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    before = np.clip(after - 1, 0, len(fb_edges) - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    keep = np.abs(errors) < period / 2
    if not np.any(keep):
        raise MeasureError("no feedback edge within half a reference period of any reference edge")
    return ref_edges[keep], errors[keep]


def _last(errors, window):
    errors = np.asarray(errors, dtype=float)
    if window < 1:
        raise MeasureError("window must be at least 1")
    if len(errors) < window:
        raise MeasureError(f"{len(errors)} phase errors, window needs {window}")
    return errors[-window:]


def locked(errors, window=8, limit=10e-12):
    return int(np.all(np.abs(_last(errors, window)) <= limit))


def worst_error(errors, window=8):
    return float(np.max(np.abs(_last(errors, window))))


def settle_time(ref_times, errors, limit, t0=0.0):
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    after = ref_times >= t0
    times = ref_times[after]
    inside = np.abs(errors[after]) <= limit
    if len(inside) == 0 or not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if len(outside) else 0
    return float(times[first] - t0)


def setup_margin(data_edges_list, clock_edges, period=None):
    clock_edges = np.asarray(clock_edges, dtype=float)
    if period is None:
        if len(clock_edges) < 2:
            raise MeasureError(f"{len(clock_edges)} clock edges, need two to find the period")
        period = float(np.median(np.diff(clock_edges)))
    data_edges = np.sort(np.concatenate([np.asarray(edges, dtype=float) for edges in data_edges_list]))
    if len(data_edges) == 0:
        raise MeasureError("no data edges")

    # latest data edge at or before each clock edge
    latest = np.searchsorted(data_edges, clock_edges, side="right") - 1
    valid = latest >= 0
    margins = clock_edges[valid] - data_edges[latest[valid]]
    margins = margins[margins < period]
    if len(margins) == 0:
        raise MeasureError("no data edge within a clock period before any clock edge")
    return float(np.min(margins))


def min_pulse_pct(t, v, level, period=None, t0=None):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if t0 is not None:
        rises = rises[rises >= t0]
        falls = falls[falls >= t0]
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges, need two of each")

    # whole pulses only, bounded by edges inside the record
    highs = _to_next(rises, falls)
    lows = _to_next(falls, rises)
    if period is None:
        period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if period <= 0:
        raise MeasureError("clock period must be positive")
    return float(100.0 * min(highs.min(), lows.min()) / period)


def reference_window(ref_edges, cycles):
    ref_edges = np.asarray(ref_edges, dtype=float)
    if cycles < 1:
        raise MeasureError("window must be at least one reference cycle")
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, a window of {cycles} cycles needs {cycles + 1}")
    return float(ref_edges[-cycles - 1]), float(ref_edges[-1])


def interval_errors(edges, period):
    edges = np.asarray(edges, dtype=float)
    if period <= 0:
        raise MeasureError("clock period must be positive")
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} clock edges, need three")

    # ideal clock counted edge by edge, its phase fitted to the mean
    errors = edges - period * np.arange(len(edges))
    return errors - errors.mean()


def dither_jitter(clock_edges, ref_edges, ratio, tref, cycles):
    if ratio < 1:
        raise MeasureError("reference multiple must be at least 1")
    start, _ = reference_window(ref_edges, cycles)
    clock_edges = np.asarray(clock_edges, dtype=float)
    # a fixed count of edges, because in lock an edge may sit on either side of the reference edge
    count = ratio * cycles
    inside = clock_edges[clock_edges >= start][:count]
    if len(inside) < count:
        raise MeasureError(f"{len(inside)} clock edges after {start:g} s, the window needs {count}")
    errors = interval_errors(inside, tref / ratio)
    return float(errors.max() - errors.min()), len(inside), interval_slope(errors, ratio)


def interval_slope(errors, ratio):
    """Slope of a line through time-interval errors, a clock edge apart, in s a reference cycle."""
    errors = np.asarray(errors, dtype=float)
    if ratio < 1:
        raise MeasureError("reference multiple must be at least 1")
    if len(errors) < 3:
        raise MeasureError(f"{len(errors)} time-interval errors, a fit needs three")
    cycles = np.arange(len(errors)) / ratio
    return float(np.polyfit(cycles, errors, 1)[0])


CODE_LOG_HEADER = ["time_ps", "update", "early", "integral"]
INTEGRAL_ONE = 65536
INTEGRAL_TOP = 1 << 20


def read_code_log(path):
    """Times in s, update and early flags and the loop filter's integral from the logic's code log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    if not lines or lines[0].split() != CODE_LOG_HEADER:
        raise MeasureError(f"{path}: first line is not {' '.join(CODE_LOG_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 4 or not all(field.isdigit() for field in fields):
            raise MeasureError(f"{path}:{number}: not four unsigned integers: {line!r}")
        time, update, early, integral = (int(field) for field in fields)
        if update > 1 or early > 1:
            raise MeasureError(f"{path}:{number}: update and early must be 0 or 1")
        if integral >= INTEGRAL_TOP:
            raise MeasureError(f"{path}:{number}: integral {integral} is wider than 20 bits")
        rows.append((time, update, early, integral))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two clock edges logged")
    data = np.array(rows, dtype=np.int64)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: times do not increase")
    return data[:, 0] * 1e-12, data[:, 1].astype(bool), data[:, 2].astype(bool), data[:, 3]


def code_word(times, update, early, integral, start, stop):
    """Mean code word in units over the clock edges from start to stop, and the share of early decisions."""
    times = np.asarray(times, dtype=float)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{np.count_nonzero(inside)} logged edges from {start:g} to {stop:g} s, need two")
    updates = inside & np.asarray(update, dtype=bool)
    if np.count_nonzero(updates) < 1:
        raise MeasureError(f"no update from {start:g} to {stop:g} s")
    # the edges are evenly spaced, so their mean is the mean over time
    mean = float(np.asarray(integral, dtype=float)[inside].mean() / INTEGRAL_ONE)
    share = float(np.asarray(early, dtype=bool)[updates].mean())
    return mean, share, int(np.count_nonzero(updates))


def applied_code(capture_times, masks, start, stop):
    """Mean count of enabled units over the captures from start to stop."""
    capture_times = np.asarray(capture_times, dtype=float)
    masks = np.asarray(masks, dtype=np.int64)
    inside = (capture_times >= start) & (capture_times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{np.count_nonzero(inside)} captures from {start:g} to {stop:g} s, need two")
    counts = np.array([bin(int(mask)).count("1") for mask in masks[inside]])
    return float(counts.mean()), int(len(counts))


def fitted_frequency(edges, t0, t1=None):
    """Frequency from a least-squares line through edge times, so that a
    bounded phase dither averages out over the record."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t0]
    if t1 is not None:
        edges = edges[edges <= t1]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} clock edges after {t0:g} s, a fit needs three")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if period <= 0:
        raise MeasureError("clock edges do not advance")
    return float(1.0 / period), int(len(edges))


def code_at(freq, points):
    """Code at a frequency between two (code, frequency) points, interpolated
    in period, which is close to linear in the loading."""
    if len(points) != 2:
        raise MeasureError(f"{len(points)} points, interpolation needs two")
    values = [freq] + [value for point in points for value in point]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite code or frequency")
    if freq <= 0 or any(point[1] <= 0 for point in points):
        raise MeasureError("frequencies must be positive")
    (low_code, low_freq), (high_code, high_freq) = sorted(points)
    if low_code == high_code:
        raise MeasureError(f"both points are at code {low_code:g}")
    low_period = 1.0 / low_freq
    high_period = 1.0 / high_freq
    if high_period <= low_period:
        raise MeasureError(f"code {high_code:g} does not run slower than {low_code:g}")
    return low_code + (1.0 / freq - low_period) / (high_period - low_period) * (high_code - low_code)


def undershoot(errors):
    """Largest error past zero, on the side opposite to the first error."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2:
        raise MeasureError(f"{len(errors)} phase errors, need two")
    if errors[0] == 0:
        raise MeasureError("the first phase error is zero, so no side is opposite")
    past = -np.sign(errors[0]) * errors
    crossed = np.flatnonzero(past >= 0)
    if len(crossed) == 0:
        return 0.0
    return float(past[crossed[0]:].max())


def sample_bits(t, columns, level, times):
    mask = np.zeros(len(times), dtype=np.int64)
    for bit, signal in enumerate(columns):
        high = np.interp(times, t, signal) >= level
        mask |= high.astype(np.int64) << bit
    return mask


def is_thermometer(mask):
    mask = np.asarray(mask, dtype=np.int64)
    return (mask & (mask + 1)) == 0


def mode_switch_time(capture_times, masks):
    capture_times = np.asarray(capture_times, dtype=float)
    rotated = np.flatnonzero(~is_thermometer(masks))
    if len(rotated) == 0:
        raise MeasureError("the unit word never leaves thermometer form, so no mode switch is seen")
    last = rotated[-1]
    if last + 1 >= len(capture_times):
        raise MeasureError("the unit word is still rotated at the end of the record")
    return float(capture_times[last + 1])


def first_edge(t, v, level, name):
    rises = crossings(t, v, level, "rise")
    if len(rises) == 0:
        raise MeasureError(f"{name} never rises")
    return float(rises[0])


def cycle_of(ref_edges, time, t0):
    ref_edges = np.asarray(ref_edges, dtype=float)
    return int(np.count_nonzero((ref_edges >= t0) & (ref_edges <= time)))


def frequency(edges, divide, t0=0.0):
    edges = np.asarray(edges)
    edges = edges[edges >= t0]
    if len(edges) < 2:
        raise MeasureError(f"need two clock edges after {t0:g} s, found {len(edges)}")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return divide / period


def delay(from_edges, to_edges, limit):
    from_edges = np.asarray(from_edges)
    to_edges = np.asarray(to_edges)
    following = np.searchsorted(to_edges, from_edges, side="left")
    delays = []
    for start, index in zip(from_edges, following):
        if index < len(to_edges) and to_edges[index] - start <= limit:
            delays.append(to_edges[index] - start)
    if not delays:
        raise MeasureError(f"no output edge within {limit:g} s of an input edge")
    return float(np.mean(delays))


def edge_spans(t, v, vdd, within=np.inf, minimum=1):
    """Mean 10-90% rise and fall times, each edge ended within `within` of its
    start; fewer than `minimum` whole edges of either kind fail."""
    spans = {}
    for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        starts = crossings(t, v, first * vdd, edge)
        ends = crossings(t, v, last * vdd, edge)
        times = []
        for start in starts:
            later = ends[(ends > start) & (ends < start + within)]
            if len(later):
                times.append(later[0] - start)
        if len(times) < minimum:
            raise MeasureError(f"{len(times)} whole {edge} edges from 10 to 90%, need {minimum}")
        spans[edge] = float(np.mean(times))
    return spans


def _to_next(starts, ends):
    following = np.searchsorted(ends, starts, side="right")
    whole = following < len(ends)
    return ends[following[whole]] - starts[whole]


def mean_over(t, v, start, stop):
    """Time average of v from start to stop, trapezoidal, ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def supply_power(t, vdd, supplies, ref_edges, clock_edges, ratio, cycles, skip):
    """Power over whole reference cycles from each supply source at vdd, with
    the lock checked by the clock's edge count in the window."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < skip + cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, need {skip + cycles + 1}")
    start, stop = ref_edges[skip], ref_edges[skip + cycles]
    clock_edges = np.asarray(clock_edges, dtype=float)
    count = int(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
    if abs(count - ratio * cycles) > 1:
        raise MeasureError(f"{count} clock edges in {cycles} reference cycles, not {ratio * cycles}: not in lock")
    if not supplies:
        raise MeasureError("no supply source given")

    # a source delivering power carries negative current in ngspice
    figures = {}
    total = 0.0
    for name, current in supplies.items():
        power = -vdd * mean_over(t, current, start, stop)
        figures[f"{name}_mw"] = power * 1e3
        total += power
    if total <= 0:
        raise MeasureError(f"the supplies deliver {total * 1e3:.4g} mW")
    for name in supplies:
        if figures[f"{name}_mw"] < -0.01 * total * 1e3:
            raise MeasureError(f"supply {name} takes in {-figures[name + '_mw']:.4g} mW")
    figures["supply_mw"] = total * 1e3
    figures["fout_ghz"] = count / (stop - start) * 1e-9
    figures["window_ns"] = (stop - start) * 1e9
    return figures


def _format(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def _loop(args):
    table = read_table(args.data)
    t = time_column(table)
    ref_edges = crossings(t, column(table, args.ref), args.vth, args.edge)
    fb_edges = crossings(t, column(table, args.fb), args.vth, args.edge)
    ref_times, errors = phase_errors(ref_edges, fb_edges, args.tref)

    figures = {"locked": locked(errors, args.window, args.limit)}
    settle = settle_time(ref_times, errors, args.limit, args.t0)
    if settle is not None:
        figures["settle_ns"] = settle * 1e9
    figures["err_last_max_ps"] = worst_error(errors, args.window) * 1e12
    figures["err_first_ps"] = errors[0] * 1e12
    figures["undershoot_ps"] = undershoot(errors) * 1e12

    if (args.clock is None) != (args.data_bits is None):
        raise MeasureError("--clock and --data-bits go together")
    if args.clock is not None:
        # capture edges of the running loop only, not the start of the record
        clock_edges = crossings(t, column(table, args.clock), args.vth, args.clock_edge)
        clock_edges = clock_edges[clock_edges >= args.t0]
        bits = [name for name in args.data_bits.split(",") if name]
        if not bits:
            raise MeasureError("--data-bits names no column")
        data_edges = []
        for name in bits:
            signal = column(table, name)
            data_edges.append(crossings(t, signal, args.vth, "rise"))
            data_edges.append(crossings(t, signal, args.vth, "fall"))
        figures["setup_margin_ns"] = setup_margin(data_edges, clock_edges) * 1e9

    figures["cycles"] = len(errors)

    if args.errors_out:
        try:
            with open(args.errors_out, "w") as handle:
                handle.write("cycle t_ref_ns error_ps\n")
                for index, (time, error) in enumerate(zip(ref_times, errors)):
                    handle.write(f"{index} {time * 1e9:.6f} {error * 1e12:.4f}\n")
        except OSError as error:
            raise MeasureError(f"{args.errors_out}: cannot write: {error.strerror}") from error

    if settle is None:
        print(f"measure: phase error not settled within {args.limit * 1e12:g} ps by the end of the record; settle_ns omitted", file=sys.stderr)
    return figures


def _char(args):
    table = read_table(args.data)
    t = time_column(table)
    clock_edges = crossings(t, column(table, args.clock), args.vth, "rise")
    fb_edges = crossings(t, column(table, args.fb), args.vth, "rise")
    if len(fb_edges) == 0:
        raise MeasureError("no fb edge in the record")
    freq = frequency(clock_edges, args.divide, args.t0)
    ref_in = crossings(t, column(table, args.ref_in), args.vth, "rise")
    ref_out = crossings(t, column(table, args.ref), args.vth, "rise")
    falls = crossings(t, column(table, args.clock), args.vth, "fall")
    if len(falls) == 0:
        raise MeasureError("no falling clock edge in the record")
    return {
        "freq": freq,
        "first_fall": falls[0],
        "fb_edges": ",".join(f"{edge:.6e}" for edge in fb_edges),
        "refbuf_delay": delay(ref_in, ref_out, 200e-12),
    }


def start_figures(t, v, level, release, minimum_edges):
    rises = crossings(t, v, level, "rise")
    rises = rises[rises > release]
    late = t >= release + 0.5 * (t[-1] - release)
    if not np.any(late):
        raise MeasureError("the record ends before the start-up window")
    swing = float(v[late].max() - v[late].min())
    started = int(len(rises) >= minimum_edges)
    figures = {"started": started, "edges": len(rises), "swing": swing}
    if len(rises) > 0:
        figures["start_ns"] = (rises[0] - release) * 1e9
    return figures


def _start(args):
    table = read_table(args.data)
    t = time_column(table)
    return start_figures(t, column(table, args.signal), args.vth, args.release, args.edges)


def _pulse(args):
    table = read_table(args.data)
    t = time_column(table)
    return {"min_pulse_pct": min_pulse_pct(t, column(table, args.signal), args.vth, args.period, args.t0)}


def _jitter(args):
    table = read_table(args.data)
    t = time_column(table)
    clock_edges = crossings(t, column(table, args.clock), args.vth, args.edge)
    ref_edges = crossings(t, column(table, args.ref), args.vth, "rise")
    pk_pk, count, slope = dither_jitter(clock_edges, ref_edges, args.ratio, args.tref, args.cycles)
    figures = {"dj_dither_ps": pk_pk * 1e12, "edges": count, "tie_slope_ps": slope * 1e12}
    if (args.capture is None) != (args.units is None):
        raise MeasureError("--capture and --units go together")
    if args.capture is not None:
        start, stop = reference_window(ref_edges, args.cycles)
        figures["applied_code"], figures["captures"] = _applied(table, t, args, start, stop)
    if (args.code_log is None) != (args.preset is None):
        raise MeasureError("--code-log and --preset go together")
    if args.code_log is not None:
        start, stop = reference_window(ref_edges, args.cycles)
        mean, share, updates = code_word(*read_code_log(args.code_log), start, stop)
        figures["code_word"] = mean
        figures["preset_error_units"] = args.preset - mean
        figures["early_share"] = share
        figures["updates"] = updates
    return figures


def _applied(table, t, args, start, stop):
    captures = crossings(t, column(table, args.capture), args.vth, "fall")
    names = [name for name in args.units.split(",") if name]
    if not names:
        raise MeasureError("--units names no column")
    masks = sample_bits(t, [column(table, name) for name in names], args.vth, captures)
    return applied_code(captures, masks, start, stop)


def _edge(args):
    table = read_table(args.data)
    t = time_column(table)
    edges = crossings(t, column(table, args.signal), args.vth, args.edge)
    edges = edges[edges >= args.after]
    if len(edges) == 0:
        raise MeasureError(f"{args.signal} has no {args.edge} edge after {args.after:g} s")
    return {"edge": float(edges[0])}


def _rate(args):
    table = read_table(args.data)
    t = time_column(table)
    edges = crossings(t, column(table, args.clock), args.vth, "rise")
    freq, count = fitted_frequency(edges, args.t0)
    middle = 0.5 * (args.t0 + t[-1])
    figures = {
        "freq": freq,
        "edges": count,
        "freq_first": fitted_frequency(edges, args.t0, middle)[0],
        "freq_second": fitted_frequency(edges, middle)[0],
    }
    fb_edges = crossings(t, column(table, args.fb), args.vth, "rise")
    if len(fb_edges) == 0:
        raise MeasureError("no fb edge in the record")
    figures["fb_edges"] = ",".join(f"{edge:.6e}" for edge in fb_edges)
    if (args.capture is None) != (args.units is None):
        raise MeasureError("--capture and --units go together")
    if args.capture is not None:
        captures = crossings(t, column(table, args.capture), args.vth, "fall")
        captures = captures[captures >= args.t0]
        if len(captures) < 3:
            raise MeasureError(f"{len(captures)} captures after {args.t0:g} s, need three")
        # each capture's word holds until the next, so the mean over all but
        # the last belongs to the time between the first and the last
        figures["applied_code"], figures["captures"] = _applied(table, t, args, captures[0], captures[-2])
        figures["freq_window"] = args.divide * (len(captures) - 1) / (captures[-1] - captures[0])
    # ten digits, because a fine unit moves the frequency by only about 0.1%
    for key in ("freq", "freq_first", "freq_second", "freq_window"):
        if key in figures:
            figures[key] = f"{figures[key]:.10g}"
    return figures


def _pair(text, option):
    fields = text.split(",")
    try:
        code, freq = (float(field) for field in fields)
    except ValueError as error:
        raise MeasureError(f"{option} {text!r} is not CODE,FREQ") from error
    return code, freq


def _offset(args):
    static_code, static_freq = _pair(args.static, "--static")
    points = [_pair(text, "--dithered") for text in args.dithered]
    code = code_at(static_freq, points)
    return {"dithered_code": code, "offset_units": static_code - code}


def _power(args):
    table = read_table(args.data)
    t = time_column(table)
    supplies = {}
    for item in args.supply:
        name, separator, key = item.partition("=")
        if not separator or not name or not key:
            raise MeasureError(f"--supply {item!r} is not NAME=COLUMN")
        supplies[name] = column(table, key)
    ref_edges = crossings(t, column(table, args.ref), args.vth, "rise")
    clock_edges = crossings(t, column(table, args.clock), args.vth, "rise")
    return supply_power(t, args.vdd, supplies, ref_edges, clock_edges, args.ratio, args.cycles, args.skip)


def _switch(args):
    table = read_table(args.data)
    t = time_column(table)
    ref_edges = crossings(t, column(table, args.ref), args.vth, "rise")
    period = args.tref / args.ratio

    lock = first_edge(t, column(table, args.lock), args.vth, args.lock)
    gate = first_edge(t, column(table, args.enable), args.vth, args.enable)
    captures = crossings(t, column(table, args.clock), args.vth, "fall")
    captures = captures[captures >= args.t0]
    names = [name for name in args.units.split(",") if name]
    if not names:
        raise MeasureError("--units names no column")
    masks = sample_bits(t, [column(table, name) for name in names], args.vth, captures)
    switch = mode_switch_time(captures, masks)

    # pulses from one output period before the enable crosses, so a runt at the opening counts
    pulse = min_pulse_pct(t, column(table, args.signal), args.vth, period, gate - period)
    return {
        "min_pulse_pct": pulse,
        "lock_cycle": cycle_of(ref_edges, lock, args.t0),
        "gate_cycle": cycle_of(ref_edges, gate, args.t0),
        "mode_cycle": cycle_of(ref_edges, switch, args.t0),
        "cycles": cycle_of(ref_edges, t[-1], args.t0),
    }


def _parser():
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="phase error, lock, settling and retiming setup margin")
    loop.add_argument("--data", required=True, help="wrdata file with column names")
    loop.add_argument("--ref", required=True)
    loop.add_argument("--fb", required=True)
    loop.add_argument("--vth", type=float, required=True)
    loop.add_argument("--tref", type=float, help="reference period in s (median edge spacing if omitted)")
    loop.add_argument("--edge", choices=("rise", "fall"), default="rise")
    loop.add_argument("--window", type=int, default=8)
    loop.add_argument("--limit", type=float, default=10e-12)
    loop.add_argument("--t0", type=float, default=0.0)
    loop.add_argument("--clock")
    loop.add_argument("--clock-edge", choices=("rise", "fall"), default="fall")
    loop.add_argument("--data-bits")
    loop.add_argument("--errors-out")
    loop.set_defaults(run=_loop)

    char = commands.add_parser("char", help="oscillator frequency, fb edges and reference buffer delay")
    char.add_argument("--data", required=True)
    char.add_argument("--clock", required=True, help="divided clock whose rising edges give the frequency")
    char.add_argument("--divide", type=int, required=True, help="division ratio of --clock")
    char.add_argument("--fb", required=True)
    char.add_argument("--ref-in", required=True)
    char.add_argument("--ref", required=True)
    char.add_argument("--vth", type=float, required=True)
    char.add_argument("--t0", type=float, default=0.0)
    char.set_defaults(run=_char)

    start = commands.add_parser("start", help="oscillator start after a reset release")
    start.add_argument("--data", required=True)
    start.add_argument("--signal", required=True)
    start.add_argument("--vth", type=float, required=True)
    start.add_argument("--release", type=float, required=True, help="reset release time in s")
    start.add_argument("--edges", type=int, default=4, help="rising edges needed after the release")
    start.set_defaults(run=_start)

    pulse = commands.add_parser("pulse", help="shortest high or low time")
    pulse.add_argument("--data", required=True)
    pulse.add_argument("--signal", required=True)
    pulse.add_argument("--vth", type=float, required=True)
    pulse.add_argument("--period", type=float, help="clock period in s (mean rise spacing if omitted)")
    pulse.add_argument("--t0", type=float, help="count pulses that start at or after this time")
    pulse.set_defaults(run=_pulse)

    jitter = commands.add_parser("jitter", help="peak-to-peak time-interval error against an ideal multiple of the reference")
    jitter.add_argument("--data", required=True)
    jitter.add_argument("--clock", required=True)
    jitter.add_argument("--ref", required=True)
    jitter.add_argument("--vth", type=float, required=True)
    jitter.add_argument("--tref", type=float, required=True, help="reference period in s")
    jitter.add_argument("--ratio", type=int, required=True, help="clock edges per reference period")
    jitter.add_argument("--cycles", type=int, default=32, help="last reference cycles of the record")
    jitter.add_argument("--edge", choices=("rise", "fall"), default="rise")
    jitter.add_argument("--capture", help="clock whose falling edges capture the unit word")
    jitter.add_argument("--units", help="unit word, least significant bit first")
    jitter.add_argument("--code-log", help="the logic's code log: clock edge times, update, early, integral")
    jitter.add_argument("--preset", type=float, help="preset code in units, against the code log's mean")
    jitter.set_defaults(run=_jitter)

    edge = commands.add_parser("edge", help="first edge of a signal at or after a time")
    edge.add_argument("--data", required=True)
    edge.add_argument("--signal", required=True)
    edge.add_argument("--vth", type=float, required=True)
    edge.add_argument("--after", type=float, required=True)
    edge.add_argument("--edge", choices=("rise", "fall"), default="rise")
    edge.set_defaults(run=_edge)

    rate = commands.add_parser("rate", help="least-squares frequency of a dithered ring and its applied code")
    rate.add_argument("--data", required=True)
    rate.add_argument("--clock", required=True, help="ring output whose rising edges are fitted")
    rate.add_argument("--fb", required=True)
    rate.add_argument("--vth", type=float, required=True)
    rate.add_argument("--t0", type=float, required=True, help="first edge of the fit, after the plates settle")
    rate.add_argument("--capture", help="clock whose falling edges capture the unit word")
    rate.add_argument("--units", help="unit word, least significant bit first")
    rate.add_argument("--divide", type=int, default=8, help="ring periods in a capture clock period")
    rate.set_defaults(run=_rate)

    offset = commands.add_parser("offset", help="static code minus the dithered code at the static run's frequency")
    offset.add_argument("--static", required=True, help="CODE,FREQ of the static run")
    offset.add_argument("--dithered", action="append", required=True,
                        help="CODE,FREQ of a dithered run, given twice")
    offset.set_defaults(run=_offset)

    switch = commands.add_parser("switch", help="lock, gate opening, mode switch and shortest output pulse")
    switch.add_argument("--data", required=True)
    switch.add_argument("--signal", required=True, help="gated output clock")
    switch.add_argument("--enable", required=True)
    switch.add_argument("--lock", required=True)
    switch.add_argument("--ref", required=True)
    switch.add_argument("--clock", required=True, help="clock whose falling edges capture the unit word")
    switch.add_argument("--units", required=True, help="unit word, least significant bit first")
    switch.add_argument("--vth", type=float, required=True)
    switch.add_argument("--tref", type=float, required=True)
    switch.add_argument("--ratio", type=int, required=True)
    switch.add_argument("--t0", type=float, default=0.0, help="first reference edge of the run")
    switch.set_defaults(run=_switch)

    power = commands.add_parser("power", help="supply power over whole reference cycles, split by block")
    power.add_argument("--data", required=True)
    power.add_argument("--vdd", type=float, required=True)
    power.add_argument("--supply", action="append", required=True,
                       help="NAME=COLUMN, current of a supply source at vdd")
    power.add_argument("--ref", required=True)
    power.add_argument("--clock", required=True)
    power.add_argument("--vth", type=float, required=True)
    power.add_argument("--ratio", type=int, required=True)
    power.add_argument("--cycles", type=int, default=4)
    power.add_argument("--skip", type=int, default=1, help="reference edges before the window")
    power.set_defaults(run=_power)
    return parser


# exit status of a measurement: its figures as name = value lines, or its error
def report(prefix, measurement):
    try:
        figures = measurement()
    except MeasureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


def main(argv=None):
    args = _parser().parse_args(argv)
    return report("measure: error", lambda: args.run(args))


if __name__ == "__main__":
    sys.exit(main())
