#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, crossings, read_table, report, time_column  # noqa: E402

UNITS = 16
# ub leads u by one inverter; a u edge further than this from its ub edge is
# not the same switching
PAIR_LIMIT = 100e-12


def edges(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times)
    return times[order], signs[order]


# one interval per switching, from the first to the last crossing of u and ub;
# it holds the holder's gate and both devices of the transmission gate
def switch_intervals(t, u, ub, level, t0, t1):
    u_times, u_signs = edges(t, u, level)
    ub_times, ub_signs = edges(t, ub, level)
    intervals = []
    paired = set()
    for time, sign in zip(u_times, u_signs):
        if not t0 <= time <= t1:
            continue
        opposite = np.flatnonzero(ub_signs == -sign)
        if len(opposite) == 0:
            raise MeasureError(f"u edge at {time:.6g} s has no opposite ub edge")
        partner = opposite[np.argmin(np.abs(ub_times[opposite] - time))]
        if abs(ub_times[partner] - time) > PAIR_LIMIT:
            raise MeasureError(f"u edge at {time:.6g} s has no ub edge within {PAIR_LIMIT * 1e12:g} ps")
        paired.add(int(partner))
        intervals.append((min(time, ub_times[partner]), max(time, ub_times[partner]), int(sign)))
    alone = [time for index, time in enumerate(ub_times)
             if t0 + PAIR_LIMIT <= time <= t1 - PAIR_LIMIT and index not in paired]
    if alone:
        raise MeasureError(f"ub edge at {alone[0]:.6g} s has no u edge")
    return intervals


def largest_distance(t, v, level, start, stop):
    inside = (t > start) & (t < stop)
    values = np.concatenate([np.interp([start, stop], t, v), v[inside]])
    return float(np.max(np.abs(values - level)))


# phase of a time after the last rise of a node, in periods of that node
def phase_after_rise(rises, time):
    index = np.searchsorted(rises, time) - 1
    if index < 0 or index + 1 >= len(rises):
        raise MeasureError(f"no whole period of p2 around {time:.6g} s")
    return float((time - rises[index]) / (rises[index + 1] - rises[index]))


def switch_figures(t, high, low, drives, vdd, t0, t1):
    """high and low are p2 and n2; drives is a list of (u, ub) per unit, even
    units on p2 held at vdd, odd units on n2 held at vss"""
    if len(drives) == 0:
        raise MeasureError("no unit drive given")
    rises = crossings(t, high, vdd / 2, "rise")
    worst = None
    phases = []
    events = 0
    for unit, (u, ub) in enumerate(drives):
        node, level = (high, vdd) if unit % 2 == 0 else (low, 0.0)
        for start, stop, _ in switch_intervals(t, u, ub, vdd / 2, t0, t1):
            if stop > t[-1]:
                raise MeasureError(f"unit {unit} switches at the end of the record")
            distance = largest_distance(t, node, level, start, stop) / vdd * 100.0
            if worst is None or distance > worst[0]:
                worst = (distance, unit, start)
            phases.append(phase_after_rise(rises, 0.5 * (start + stop)))
            events += 1
    if events == 0:
        raise MeasureError(f"no unit switches from {t0:.6g} to {t1:.6g} s")
    return {
        "fine_switch_pct": worst[0],
        "worst_unit": worst[1],
        "worst_at_ns": worst[2] * 1e9,
        "switch_phase_min": min(phases),
        "switch_phase_max": max(phases),
        "switch_events": events,
    }


# setup is the distance of a d edge from the clock edge after which q takes it,
# hold its distance from the clock edge before that one; a d edge that q takes
# a clock edge late reads a negative hold, one that q takes early a negative setup.
# A transmission gate shuts on its complement clock's opposite edge too, so
# with late given, hold is read from the later of the two edges that shut it,
# each within a quarter of the clock's period
def capture_margins(t, d, clock, q, level, edge, t0, t1, late=None):
    clock_edges = crossings(t, clock, level, edge)
    hold_edges = clock_edges
    if late is not None:
        late_edges = crossings(t, late, level, "rise" if edge == "fall" else "fall")
        if len(clock_edges) < 2:
            raise MeasureError("fewer than two clock edges")
        reach = 0.25 * float(np.median(np.diff(clock_edges)))
        hold_edges = []
        for time in clock_edges:
            near = late_edges[np.abs(late_edges - time) < reach]
            if len(near) != 1:
                raise MeasureError(f"{len(near)} complement clock edges near the clock edge at {time:.6g} s, expected one")
            hold_edges.append(max(time, near[0]))
        hold_edges = np.asarray(hold_edges)
    d_times, d_signs = edges(t, d, level)
    q_times, q_signs = edges(t, q, level)
    setup = []
    hold = []
    for index, (time, sign) in enumerate(zip(d_times, d_signs)):
        if not t0 <= time <= t1:
            continue
        following = d_times[index + 1] if index + 1 < len(d_times) else np.inf
        taken = q_times[(q_times > time) & (q_times < following) & (q_signs == sign)]
        if len(taken) == 0:
            raise MeasureError(f"d edge at {time:.6g} s never reaches q")
        before = clock_edges < taken[0]
        if np.count_nonzero(before) < 2:
            raise MeasureError(f"no two clock edges before q moves at {taken[0]:.6g} s")
        setup.append(clock_edges[before][-1] - time)
        hold.append(time - hold_edges[before][-2])
    return setup, hold


def margin_figures(t, clock, flops, level, edge, t0, t1, late=None):
    """flops is a list of (d, q) per flop, all on one clock"""
    setup = []
    hold = []
    for d, q in flops:
        flop_setup, flop_hold = capture_margins(t, d, clock, q, level, edge, t0, t1, late)
        setup += flop_setup
        hold += flop_hold
    if not setup:
        raise MeasureError(f"no d edge from {t0:.6g} to {t1:.6g} s")
    return {"phase_setup_ps": min(setup) * 1e12, "phase_hold_ps": min(hold) * 1e12, "phase_captures": len(setup)}


def _units(table, pattern, count):
    return [column(table, pattern.format(unit)) for unit in range(count)]


def _switch(args):
    table = read_table(args.data)
    t = time_column(table)
    drives = list(zip(_units(table, args.u, args.units), _units(table, args.ub, args.units)))
    if not args.t0 < args.t1 <= t[-1]:
        raise MeasureError(f"window {args.t0:.6g} to {args.t1:.6g} s is not inside the record, which ends at {t[-1]:.6g} s")
    figures = switch_figures(t, column(table, args.high), column(table, args.low), drives, args.vdd, args.t0, args.t1)
    if args.clock is not None:
        flops = list(zip(_units(table, args.d, args.units), _units(table, args.q, args.units)))
        late = column(table, args.clock_late) if args.clock_late is not None else None
        figures.update(margin_figures(t, column(table, args.clock), flops, args.vdd / 2, args.clock_edge, args.t0, args.t1, late))
    return figures


def _parser():
    parser = argparse.ArgumentParser(description="fine unit switching against its node, and the phase flops' margins")
    parser.add_argument("--data", required=True, help="wrdata file with column names")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--t0", type=float, required=True, help="count switchings and d edges from this time")
    parser.add_argument("--t1", type=float, required=True, help="to this time")
    parser.add_argument("--high", required=True, help="node of the even units, held at vdd")
    parser.add_argument("--low", required=True, help="node of the odd units, held at vss")
    parser.add_argument("--u", required=True, help="column of a unit's u, {} for the unit")
    parser.add_argument("--ub", required=True, help="column of a unit's ub, {} for the unit")
    parser.add_argument("--clock", help="clock of the phase flops at their master")
    parser.add_argument("--clock-edge", choices=("rise", "fall"), default="fall", help="edge that closes the master")
    parser.add_argument("--clock-late", help="complement clock of a transmission-gate master, whose opposite edge shuts its pmos")
    parser.add_argument("--d", help="column of a flop's d, {} for the unit")
    parser.add_argument("--q", help="column of a flop's q, {} for the unit")
    parser.add_argument("--units", type=int, default=UNITS)
    return parser


def _checked(args):
    given = [value is not None for value in (args.clock, args.d, args.q)]
    if any(given) and not all(given):
        raise MeasureError("--clock, --d and --q go together")
    if args.clock_late is not None and args.clock is None:
        raise MeasureError("--clock-late needs --clock")
    return _switch(args)


def main(argv=None):
    args = _parser().parse_args(argv)
    return report("fine_switch", lambda: _checked(args))


if __name__ == "__main__":
    sys.exit(main())
