#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, crossings, read_table, time_column  # noqa: E402

TARGET_GHZ = 4.0
SEARCH_TOP_GHZ = 4.8
SEARCH_CODE = 64
FINE_LOW = 1
FINE_HIGH = 13
FINE_MID = 7
UNIT_SPAN = 3
STEP_SPAN = 4


# frequency in each schedule window

def window_period(t, signals, level, start, stop):
    total = 0.0
    intervals = 0
    for signal in signals:
        for edge in ("rise", "fall"):
            times = crossings(t, signal, level, edge)
            times = times[(times >= start) & (times <= stop)]
            if len(times) >= 2:
                total += times[-1] - times[0]
                intervals += len(times) - 1
    # one whole period of a rising and of a falling edge at least, so that
    # an uneven duty cycle cannot bias the result
    if intervals < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {intervals} whole periods, need 2")
    return total / intervals


def read_schedule(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] == "band":
            continue
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, need band coarse fine start stop")
        try:
            band, coarse, fine = (int(field) for field in fields[:3])
            start, stop = (float(field) for field in fields[3:])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not (0 <= band <= 3 and 0 <= coarse <= 127 and 0 <= fine <= 16):
            raise MeasureError(f"{path}:{number}: code out of range")
        if not stop > start:
            raise MeasureError(f"{path}:{number}: window ends before it starts")
        rows.append((band, coarse, fine, start, stop))
    if not rows:
        raise MeasureError(f"{path}: no window")
    return rows


def measure_run(data, schedule, level, swing):
    table = read_table(data)
    t = time_column(table)
    signals = [column(table, "outp"), column(table, "outn")]
    rows = []
    for band, coarse, fine, start, stop in read_schedule(schedule):
        if stop > t[-1]:
            raise MeasureError(f"{data}: record ends at {t[-1]:.4g} s, before the window of coarse {coarse} ends")
        inside = (t >= start) & (t <= stop)
        for signal in signals:
            if np.ptp(signal[inside]) < swing:
                raise MeasureError(f"{data}: ring not swinging at band {band}, coarse {coarse}, fine {fine}")
        period = window_period(t, signals, level, start, stop)
        rows.append((band, coarse, fine, 1e-9 / period))
    return rows


# static run: the fine plates from the start

def plate_columns(table):
    names = [name for name in table if name.lower().rstrip(")").split(".")[-1].startswith("pl")]
    if not names:
        raise MeasureError("no fine plate column (xdco.xfine.xhigh[N].pl or xlow[N].pl)")
    return names


def settle_figures(data, level, before=None, tolerance=0.01):
    table = read_table(data)
    t = time_column(table)
    edges = crossings(t, column(table, "outp"), level, "rise")
    if before is not None:
        edges = edges[edges < before]
    if len(edges) < 8:
        raise MeasureError(f"{data}: {len(edges)} rising edges of outp before the code step, need 8")

    # extremes of every plate in every ring cycle, against the last cycle's
    plates = [np.asarray(table[name]) for name in plate_columns(table)]
    settled = edges[0]
    lowest = min(float(np.min(plate)) for plate in plates)
    for plate in plates:
        cycles = [(start, stop, plate[(t >= start) & (t < stop)]) for start, stop in zip(edges[:-1], edges[1:])]
        final_low, final_high = float(np.min(cycles[-1][2])), float(np.max(cycles[-1][2]))
        for start, stop, values in cycles:
            if abs(np.min(values) - final_low) > tolerance or abs(np.max(values) - final_high) > tolerance:
                settled = max(settled, stop)
    return {"plate_settle_ns": settled * 1e9, "plate_min_v": lowest}


# creep run: the code's off bits on first, then switched off

def creep_start(coarse):
    # the nearest code with every off bit on, so the ring's own step is the
    # smallest that still releases them all
    off = ~coarse & 127
    if off == 0:
        raise MeasureError(f"coarse {coarse} has no bit off")
    codes = [off | extra for extra in range(128) if extra & ~coarse == 0]
    return min(codes, key=lambda code: (abs(code - coarse), code))


def creep_figures(data, schedule, table, level, swing):
    windows = read_schedule(schedule)
    if len(windows) < 2:
        raise MeasureError(f"{schedule}: {len(windows)} window, need two")
    if len({window[:3] for window in windows}) != 1:
        raise MeasureError(f"{schedule}: the windows hold more than one code")
    starts = [window[3] for window in windows]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError(f"{schedule}: windows out of order")

    band, coarse, _ = windows[0][:3]
    _, unit = step_figures(read_tuning(table), band, coarse)
    if not unit > 0:
        raise MeasureError(f"band {band}, coarse {coarse}: the fine unit is not positive")
    rows = measure_run(data, schedule, level, swing)
    first = rows[0][3]
    moves = [(row[3] / first - 1) * 100 / unit for row in rows]
    worst = max(range(len(moves)), key=lambda index: abs(moves[index]))
    return {
        "creep_units": abs(moves[worst]),
        "creep_move_units": moves[worst],
        "creep_at_ns": starts[worst] * 1e9,
        "creep_first_ghz": first,
    }


# tuning table

def read_tuning(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    tuning = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] == "band":
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, need band coarse fine f_ghz")
        try:
            key = tuple(int(field) for field in fields[:3])
            value = float(fields[3])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{path}:{number}: frequency must be positive")
        if key in tuning:
            raise MeasureError(f"{path}:{number}: band {key[0]}, coarse {key[1]}, fine {key[2]} given twice")
        tuning[key] = value
    if not tuning:
        raise MeasureError(f"{path}: empty table")
    return tuning


def write_tuning(path, rows):
    with open(path, "w") as handle:
        handle.write("band coarse fine f_ghz\n")
        for band, coarse, fine, f_ghz in sorted(rows):
            handle.write(f"{band} {coarse} {fine} {f_ghz:.6f}\n")


def get(tuning, band, coarse, fine):
    key = (band, coarse, fine)
    if key not in tuning:
        raise MeasureError(f"no frequency for band {band}, coarse {coarse}, fine {fine}")
    return tuning[key]


def mid_fine(tuning, band, coarse):
    # fine units add equal load, so the period is linear in the fine code
    low = get(tuning, band, coarse, FINE_LOW)
    high = get(tuning, band, coarse, FINE_HIGH)
    share = (FINE_MID - FINE_LOW) / (FINE_HIGH - FINE_LOW)
    return 1.0 / ((1 - share) / low + share / high)


def bands(tuning):
    return sorted({key[0] for key in tuning})


# overlap and span over every measured pair of adjacent codes

def pair_figures(tuning):
    pairs = []
    for band, coarse, fine in sorted(tuning):
        if fine != FINE_LOW or (band, coarse + 1, FINE_LOW) not in tuning or (band, coarse, FINE_HIGH) not in tuning:
            continue
        fast = tuning[(band, coarse, FINE_LOW)]
        slow = tuning[(band, coarse, FINE_HIGH)]
        following = tuning[(band, coarse + 1, FINE_LOW)]
        fine_range = fast - slow
        if fine_range <= 0:
            raise MeasureError(f"band {band}, coarse {coarse}: fine code {FINE_HIGH} is not slower than {FINE_LOW}")
        step = fast - following
        overlap = (following - slow) / fine_range
        span = fine_range / step if step > 0 else -math.inf
        pairs.append((band, coarse, overlap, span))
    if not pairs:
        raise MeasureError("no pair of adjacent coarse codes with fine codes 1 and 13")
    worst_overlap = min(pairs, key=lambda pair: pair[2])
    worst_span = min(pairs, key=lambda pair: pair[3])
    return pairs, worst_overlap, worst_span


def band_at_code(tuning, target, code=SEARCH_CODE):
    distances = [(abs(mid_fine(tuning, band, code) - target), band) for band in bands(tuning)]
    return min(distances)[1]


def highest_visit(tuning):
    reached = [band for band in bands(tuning) if mid_fine(tuning, band, SEARCH_CODE) >= SEARCH_TOP_GHZ]
    band = reached[0] if reached else max(bands(tuning))
    return band, mid_fine(tuning, band, 0)


def code_at(tuning, band, target):
    codes = sorted(coarse for b, coarse, fine in tuning
                   if b == band and fine == FINE_LOW and (band, coarse, FINE_HIGH) in tuning)
    if len(codes) < 2:
        raise MeasureError(f"band {band}: fewer than two codes with fine codes 1 and 13")
    periods = [1.0 / mid_fine(tuning, band, coarse) for coarse in codes]
    if np.any(np.diff(periods) <= 0):
        raise MeasureError(f"band {band}: the period does not grow with the coarse code")
    wanted = 1.0 / target
    if not periods[0] <= wanted <= periods[-1]:
        raise MeasureError(f"band {band}: {target} GHz lies outside codes {codes[0]} to {codes[-1]}")
    code = float(np.interp(wanted, periods, codes))
    return int(min(max(round(code), STEP_SPAN), 127 - STEP_SPAN))


def step_points(band, code):
    return [(band, code + STEP_SPAN, FINE_MID), (band, code, FINE_MID), (band, code, FINE_MID - UNIT_SPAN),
            (band, code, FINE_MID + UNIT_SPAN), (band, code - STEP_SPAN, FINE_MID)]


# mean step over codes either side and mean unit either side of the middle fine code
def step_figures(tuning, band, code):
    centre = get(tuning, band, code, FINE_MID)
    faster = get(tuning, band, code - STEP_SPAN, FINE_MID)
    slower = get(tuning, band, code + STEP_SPAN, FINE_MID)
    step = (faster - slower) / (2 * STEP_SPAN) / centre
    fewer = get(tuning, band, code, FINE_MID - UNIT_SPAN)
    more = get(tuning, band, code, FINE_MID + UNIT_SPAN)
    unit = (fewer - more) / (2 * UNIT_SPAN) / centre
    return 100.0 * step, 100.0 * unit


# fine code nearest the target at the searched code, from the three step
# points there; the period is close to linear in the fine code
def fine_at(tuning, band, code, target):
    fines = [FINE_MID - UNIT_SPAN, FINE_MID, FINE_MID + UNIT_SPAN]
    periods = [1.0 / get(tuning, band, code, fine) for fine in fines]
    slope, offset = np.polyfit(fines, periods, 1)
    if not slope > 0:
        raise MeasureError(f"band {band}, coarse {code}: the period does not grow with the fine code")
    fine = (1.0 / target - offset) / slope
    return int(min(max(round(fine), 1), 15))


def search_figures(tuning):
    band = band_at_code(tuning, TARGET_GHZ)
    return {"band_4g": band, "code_4g": code_at(tuning, band, TARGET_GHZ)}


def figures(tuning):
    result = {
        "f_low_ghz": get(tuning, min(bands(tuning)), 127, FINE_HIGH),
        "f_high_ghz": get(tuning, max(bands(tuning)), 0, FINE_LOW),
    }
    _, worst_overlap, worst_span = pair_figures(tuning)
    result["band_overlap"] = worst_overlap[2]
    result["fine_span_steps"] = worst_span[3]
    result.update(search_figures(tuning))
    step, unit = step_figures(tuning, result["band_4g"], result["code_4g"])
    result["step_4g_pct"] = step
    result["unit_4g_pct"] = unit
    _, result["f_visit_ghz"] = highest_visit(tuning)
    return result


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def _print(result):
    for name, value in result.items():
        print(f"{name} = {_format(value)}")


def _measure(args):
    rows = []
    for run in args.runs:
        rows += measure_run(f"{run}.txt", f"{run}.schedule", args.vth, args.swing)
    if args.append:
        old = read_tuning(args.out)
        for band, coarse, fine, f_ghz in rows:
            if (band, coarse, fine) in old:
                raise MeasureError(f"band {band}, coarse {coarse}, fine {fine} already in {args.out}")
        rows += [key + (value,) for key, value in old.items()]
    write_tuning(args.out, rows)
    return {}


def _parser():
    parser = argparse.ArgumentParser(description="dco tuning table and its figures")
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("measure")
    measure.add_argument("runs", nargs="+", help="run names: RUN.txt holds v(outp) and v(outn), RUN.schedule the windows")
    measure.add_argument("--vth", type=float, required=True)
    measure.add_argument("--swing", type=float, required=True)
    measure.add_argument("--out", required=True)
    measure.add_argument("--append", action="store_true")
    for name in ("search", "figures", "pairs"):
        command = commands.add_parser(name)
        command.add_argument("--table", required=True)
    commands.add_parser("steps").add_argument("--table", required=True)
    commands.add_parser("target").add_argument("--table", required=True)
    commands.add_parser("creep-point").add_argument("--table", required=True)
    settle = commands.add_parser("settle")
    settle.add_argument("data", help="static run: time, v(outp) and the fine plates")
    settle.add_argument("--vth", type=float, required=True)
    settle.add_argument("--before", type=float, help="time of the first code step")
    creep = commands.add_parser("creep")
    creep.add_argument("run", help="RUN.txt holds v(outp) and v(outn), RUN.schedule the windows in time order")
    creep.add_argument("--table", required=True)
    creep.add_argument("--vth", type=float, required=True)
    creep.add_argument("--swing", type=float, required=True)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.command == "measure":
            _measure(args)
        elif args.command == "search":
            _print(search_figures(read_tuning(args.table)))
        elif args.command == "steps":
            search = search_figures(read_tuning(args.table))
            for band, coarse, fine in step_points(search["band_4g"], search["code_4g"]):
                print(f"{band} {coarse} {fine}")
        elif args.command == "target":
            table = read_tuning(args.table)
            search = search_figures(table)
            fine = fine_at(table, search["band_4g"], search["code_4g"], TARGET_GHZ)
            print(f"{search['band_4g']} {search['code_4g']} {fine}")
        elif args.command == "figures":
            _print(figures(read_tuning(args.table)))
        elif args.command == "creep-point":
            search = search_figures(read_tuning(args.table))
            band, coarse = search["band_4g"], search["code_4g"]
            print(f"{band} {coarse} {FINE_MID} {creep_start(coarse)}")
        elif args.command == "settle":
            _print(settle_figures(args.data, args.vth, args.before))
        elif args.command == "creep":
            _print(creep_figures(f"{args.run}.txt", f"{args.run}.schedule", args.table, args.vth, args.swing))
        else:
            pairs, _, _ = pair_figures(read_tuning(args.table))
            for band, coarse, overlap, span in pairs:
                print(f"{band} {coarse} {overlap:.4f} {span:.4f}")
    except MeasureError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
