#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

_spec = importlib.util.spec_from_file_location("measure", Path(__file__).resolve().parent / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
MeasureError = measure.MeasureError


def edges_of(t, v, vth):
    return measure.crossings(t, v, vth, "rise"), measure.crossings(t, v, vth, "fall")


def window_rises(clock_rises, t0, cycles):
    # a divider cycle is two clk_mod periods
    rises = clock_rises[clock_rises >= t0]
    need = 2 * cycles + 1
    if len(rises) < need:
        raise MeasureError(f"{len(rises)} rising clk_mod edges after {t0:g} s, {cycles} divider cycles need {need}")
    return rises[:need]


def count_between(edges, start, stop):
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# each clk_mod period must hold one clk_mod fall, two div4 rises and falls
# and one fb edge, or the waveforms are not the divider's
def check_ratios(rises, clock_falls, div4_rises, div4_falls, fb_edges):
    for start, stop in zip(rises[:-1], rises[1:]):
        counts = {
            "clk_mod falls": (count_between(clock_falls, start, stop), 1),
            "div4 rises": (count_between(div4_rises, start, stop), 2),
            "div4 falls": (count_between(div4_falls, start, stop), 2),
            "fb edges": (count_between(fb_edges, start, stop), 1),
        }
        for name, (count, wanted) in counts.items():
            if count != wanted:
                raise MeasureError(f"{count} {name} in the clk_mod period from {start:.6g} s, expected {wanted}")


def true_quarter(times, rises):
    index = np.searchsorted(rises, times, side="right") - 1
    start = rises[index]
    period = rises[index + 1] - start
    position = 4 * (times - start) / period
    quarter = np.minimum(np.floor(position).astype(int), 3)
    # distance to the nearest quarter boundary, in seconds
    distance = np.minimum(position - np.floor(position), np.ceil(position) - position) * period / 4
    return quarter, distance


def decoded_quarter(clock_high, div4_high):
    return 2 * (1 - clock_high) + (1 - div4_high)


def nearest_offsets(edges, at):
    # signed time from each instant in at to the nearest edge
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges to pair with, need two")
    index = np.clip(np.searchsorted(edges, at), 1, len(edges) - 1)
    before = edges[index - 1] - at
    after = edges[index] - at
    return np.where(np.abs(after) < np.abs(before), after, before)


def sweep(t, clock, fb, div4, vth, t0, step, cycles=1, limit=0.25):
    if not 0 < step <= 1e-12:
        raise MeasureError(f"sweep step {step:g} s, must be above 0 and at most 1 ps")
    if not 0 < limit < 1:
        raise MeasureError(f"lag limit {limit:g} quarter, must be between 0 and 1")

    clock_rises, clock_falls = edges_of(t, clock, vth)
    div4_rises, div4_falls = edges_of(t, div4, vth)
    fb_rises, fb_falls = edges_of(t, fb, vth)
    fb_edges = np.sort(np.concatenate([fb_rises, fb_falls]))
    rises = window_rises(clock_rises, t0, cycles)
    check_ratios(rises, clock_falls, div4_rises, div4_falls, fb_edges)
    quarter_s = float(np.mean(np.diff(rises))) / 4

    # every instant of the window, read as the logic reads it; half a step in,
    # so that no instant sits exactly on the first edge
    times = np.arange(rises[0] + step / 2, rises[-1], step)
    clock_high = (np.interp(times, t, clock) > vth).astype(int)
    div4_high = (np.interp(times, t, div4) > vth).astype(int)
    fb_high = (np.interp(times, t, fb) > vth).astype(int)
    read = decoded_quarter(clock_high, div4_high)
    truth, distance = true_quarter(times, rises)
    error = (read - truth + 2) % 4 - 2
    wrong = error != 0

    # div4 rises after every clk_mod edge of the window
    falls = clock_falls[(clock_falls > rises[0]) & (clock_falls < rises[-1])]
    clock_edges = np.sort(np.concatenate([rises[:-1], falls]))
    lags = nearest_offsets(div4_rises, clock_edges)

    # fb moves after the rising clk_mod edge, and where the logic reads
    # quarter 3 it must read the fb level of the falling clk_mod edge before
    fb_lags = nearest_offsets(fb_edges, rises[:-1])
    last_fall = np.searchsorted(falls, times, side="right") - 1
    fb_at_fall = (np.interp(falls, t, fb) > vth).astype(int)
    third = (read == 3) & (last_fall >= 0)
    fb_misreads = int(np.count_nonzero(fb_high[third] != fb_at_fall[last_fall[third]]))

    figures = {
        "instants": len(times),
        "quarter_ps": quarter_s * 1e12,
        "max_error_lsb": int(np.max(np.abs(error))),
        "misread_max_ps": float(np.max(distance[wrong])) * 1e12 if np.any(wrong) else 0.0,
        "div4_lag_min_ps": float(np.min(lags)) * 1e12,
        "div4_lag_max_ps": float(np.max(lags)) * 1e12,
        "div4_lag_mean_ps": float(np.mean(lags)) * 1e12,
        "div4_lag_max_quarters": float(np.max(np.abs(lags))) / quarter_s,
        "fb_lag_min_ps": float(np.min(fb_lags)) * 1e12,
        "fb_lag_max_ps": float(np.max(fb_lags)) * 1e12,
        "fb_misreads": fb_misreads,
    }

    misses = []
    if figures["max_error_lsb"] > 1:
        misses.append(f"the decoded quarter is {figures['max_error_lsb']} LSB wrong")
    if figures["misread_max_ps"] * 1e-12 >= limit * quarter_s:
        misses.append(f"a wrong reading lies {figures['misread_max_ps']:.2f} ps from a quarter boundary")
    if figures["div4_lag_min_ps"] <= 0:
        misses.append(f"div4 leads a clk_mod edge by {-figures['div4_lag_min_ps']:.2f} ps")
    if figures["div4_lag_max_quarters"] >= limit:
        misses.append(f"div4 lags a clk_mod edge by {figures['div4_lag_max_quarters']:.3f} quarter")
    if figures["fb_lag_min_ps"] <= 0:
        misses.append(f"fb leads a rising clk_mod edge by {-figures['fb_lag_min_ps']:.2f} ps")
    if fb_misreads:
        misses.append(f"fb differs from its level at the falling clk_mod edge at {fb_misreads} instants read as quarter 3")
    figures["sweep_ok"] = int(not misses)
    return figures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="sampling sweep of the divider: the quarter of the clk_mod period read from clk_mod and "
                    "div4 at every instant of whole divider cycles, against the quarter from the rising clk_mod edges")
    parser.add_argument("--data", required=True, help="wrdata table with the three signals")
    parser.add_argument("--clock", default="v(clk_mod)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--div4", default="v(div4)")
    parser.add_argument("--vth", type=float, required=True, help="the logic's input threshold in V")
    parser.add_argument("--t0", type=float, required=True, help="the sweep starts at the first rising clk_mod edge after this, in s")
    parser.add_argument("--step", type=float, default=0.25e-12, help="sweep step in s, at most 1 ps")
    parser.add_argument("--cycles", type=int, default=1, help="divider cycles swept")
    parser.add_argument("--limit", type=float, default=0.25,
                        help="largest div4 lag, and farthest wrong reading from a quarter boundary, in quarters")
    args = parser.parse_args(argv)

    try:
        if args.cycles < 1:
            raise MeasureError("at least one divider cycle")
        table = measure.read_table(args.data)
        t = measure.time_column(table)
        figures, misses = sweep(t, measure.column(table, args.clock), measure.column(table, args.fb),
                                measure.column(table, args.div4), args.vth, args.t0, args.step,
                                args.cycles, args.limit)
    except MeasureError as error:
        print(f"divider_sweep.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for miss in misses:
        print(f"divider_sweep.py: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
