#!/usr/bin/env python3
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

_spec = importlib.util.spec_from_file_location("measure", Path(__file__).resolve().parent / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
MeasureError = measure.MeasureError

# flag deadline: 8 reference periods at 300 MHz from the last rising edge
DEADLINE = 8 / 300e6
# longest level of a running reference, 0.52 of 5 ns
LONGEST_LEVEL = 0.52 * 5e-9


def reference_edges(t, ref, vdd):
    rises = measure.crossings(t, ref, vdd / 2, "rise")
    falls = measure.crossings(t, ref, vdd / 2, "fall")
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises), dtype=int), np.zeros(len(falls), dtype=int)])
    order = np.argsort(edges)
    return edges[order], kinds[order]


def stops(t, ref, vdd, period, expected):
    """(last edge, its level, the edge that ends the stop) for every gap of
    the reference longer than two periods, checked against the expected levels"""
    edges, kinds = reference_edges(t, ref, vdd)
    if len(edges) < 2 or kinds[0] != 1:
        raise MeasureError("the reference does not start with a rising edge")
    gaps = np.flatnonzero(np.diff(edges) > 2 * period)
    if len(gaps) != len(expected):
        raise MeasureError(f"{len(gaps)} stops of the reference, expected {len(expected)}")
    found = []
    for index, level in zip(gaps, expected):
        held = "high" if kinds[index] == 1 else "low"
        if held != level:
            raise MeasureError(f"the reference stops {held} at {edges[index]:.6g} s, expected {level}")
        rises = edges[:index + 1][kinds[:index + 1] == 1]
        found.append({"level": level, "last": float(edges[index]), "last_rise": float(rises[-1]),
                      "back": float(edges[index + 1])})
    return edges, found


def flag_events(t, lost, vdd, edges, found):
    """the flag's trip and clear at every stop and its rises while the
    reference ran, from the first clear after the reference starts; a trip or
    clear that does not come is None"""
    rises = measure.crossings(t, lost, vdd / 2, "rise")
    falls = measure.crossings(t, lost, vdd / 2, "fall")
    cleared = falls[falls > edges[0]]
    running = [float(cleared[0]) if len(cleared) else float(t[-1])]
    events = []
    for stop in found:
        high = bool(np.interp(stop["last"], t, lost) > vdd / 2)
        trips = rises[(rises > stop["last"]) & (rises < stop["back"])]
        later = edges[edges > stop["back"]]
        until = later[0] if len(later) else t[-1]
        clears = falls[(falls > stop["back"]) & (falls < until)]
        trip = float(trips[0]) if len(trips) and not high else None
        events.append({"level": stop["level"], "high_at_stop": high,
                       "trip_s": None if trip is None else trip - stop["last"],
                       "from_rise_s": None if trip is None else trip - stop["last_rise"],
                       "clear_s": float(clears[0] - stop["back"]) if len(clears) else None})
        running += [stop["last"], float(clears[0]) if len(clears) else float(until)]
    running.append(float(t[-1]))

    false_trips = 0
    for start, end in zip(running[0::2], running[1::2]):
        false_trips += int(np.count_nonzero((rises > start) & (rises <= end)))
    return {"cleared": bool(len(cleared)), "stops": events, "false_trips": false_trips}


def record_figures(t, ref, lost, vdd, period, expected=("low", "high")):
    edges, found = stops(t, ref, vdd, period, expected)
    figures = flag_events(t, lost, vdd, edges, found)
    if not figures["cleared"]:
        raise MeasureError("the flag never falls after the reference starts")
    for stop, event in zip(found, figures["stops"]):
        level = stop["level"]
        if event["high_at_stop"]:
            raise MeasureError(f"the flag is high when the reference stops {level}")
        if event["trip_s"] is None:
            raise MeasureError(f"no flag in the {level} stop from {stop['last']:.6g} s")
        if event["clear_s"] is None:
            raise MeasureError(f"the flag does not fall before the next reference edge after the {level} stop")
    return figures


def edge_time(t, v, vdd):
    """the slower of the mean 10-90% rise and fall"""
    return max(measure.edge_spans(t, v, vdd).values())


def read_run(path, vdd, fref):
    table = measure.read_table(path)
    t = measure.time_column(table)
    ref = measure.column(table, "v(ref_b)")
    figures = record_figures(t, ref, measure.column(table, "v(lost)"), vdd, 1 / fref)
    figures["edge_s"] = edge_time(t, ref, vdd)
    return figures


def bench_figures(runs):
    """runs maps a reference frequency to its record's figures"""
    if not runs:
        raise MeasureError("no run")
    out = {}
    trips = {"low": [], "high": []}
    clears = []
    false_trips = 0
    edges = []
    for fref in sorted(runs):
        figures = runs[fref]
        worst = max(stop["from_rise_s"] for stop in figures["stops"])
        out[f"trip_periods_{round(fref / 1e6)}"] = worst * fref
        for stop in figures["stops"]:
            trips[stop["level"]].append(stop["trip_s"])
            clears.append(stop["clear_s"])
        false_trips += figures["false_trips"]
        edges.append(figures["edge_s"])
    for level in ("low", "high"):
        if not trips[level]:
            raise MeasureError(f"no {level} stop in the runs")
        out[f"trip_{level}_ns"] = 1e9 * min(trips[level])
    out["false_trips"] = false_trips
    out["clear_ns"] = 1e9 * max(clears)
    out["ref_edge_ps"] = 1e12 * max(edges)
    return out


def model_params(figures):
    if figures["false_trips"]:
        raise MeasureError(f"{figures['false_trips']} flags while the reference ran")
    by_level = {stop["level"]: stop for stop in figures["stops"]}
    return {"trip_low_s": by_level["low"]["trip_s"], "trip_high_s": by_level["high"]["trip_s"],
            "clear_s": max(stop["clear_s"] for stop in figures["stops"])}


def _runs(items, vdd):
    runs = {}
    for item in items:
        fref, separator, path = item.partition(":")
        try:
            fref = float(fref)
        except ValueError:
            fref = 0.0
        if not separator or fref <= 0:
            raise MeasureError(f"--run takes FREF:FILE, not {item}")
        runs[fref] = read_run(path, vdd, fref)
    return runs


def _figures(args):
    return bench_figures(_runs(args.run, args.vdd))


def _params(args):
    runs = _runs([args.run], args.vdd)
    params = model_params(next(iter(runs.values())))
    Path(args.out).write_text(json.dumps(params, indent=1) + "\n")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="trip and clear times of the reference-loss detector")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="the refloss bench's figures from its runs")
    figures.add_argument("--vdd", type=float, required=True)
    figures.add_argument("--run", action="append", required=True, help="FREF:FILE, a record of v(ref_b) and v(lost)")
    figures.set_defaults(run_command=_figures)
    params = commands.add_parser("params", help="the model's ref_loss parameters from one run")
    params.add_argument("--vdd", type=float, required=True)
    params.add_argument("--run", required=True, help="FREF:FILE")
    params.add_argument("--out", required=True)
    params.set_defaults(run_command=_params)

    args = parser.parse_args(argv)
    try:
        out = args.run_command(args)
    except MeasureError as error:
        print(f"refloss.py: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
