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

BITS = 25
COARSE = range(0, 7)
UNITS = range(7, 23)
BAND = range(23, 25)


def reset_levels():
    # band 0, coarse 64 and the unit pattern of fine code 7
    levels = [0] * BITS
    levels[6] = 1
    for unit in range(7):
        levels[UNITS[unit]] = 1
    return levels


def decode(bits):
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} register bits, expected {BITS}")
    coarse = sum(bits[index] << position for position, index in enumerate(COARSE))
    band = sum(bits[index] << position for position, index in enumerate(BAND))
    units = [bits[index] for index in UNITS]
    return {"band": band, "coarse": coarse, "fine": sum(units)}


def register_figures(levels, vth):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (BITS,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"need {BITS} finite register levels")
    bits = [int(level > vth) for level in levels]
    figures = decode(bits)
    figures["reset_code_ok"] = int(bits == reset_levels())
    return figures


# the phase flops' outputs must show the reset code's units as well
def timed_figures(levels, vth):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(UNITS),) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"need {len(UNITS)} finite unit levels")
    bits = [int(level > vth) for level in levels]
    wanted = [reset_levels()[index] for index in UNITS]
    return {"timed_fine": sum(bits), "timed_code_ok": int(bits == wanted)}


def levels_at(t, table, names, time, count=BITS):
    if len(names) != count:
        raise MeasureError(f"{len(names)} outputs named, expected {count}")
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:g} s is outside the record")
    return [float(np.interp(time, t, measure.column(table, name))) for name in names]


def divided_clock(t, ring, clock, vth, release, half_ratio):
    # ring rises between consecutive clock edges after the release
    ring_rises = measure.crossings(t, ring, vth, "rise")
    edges = np.sort(np.concatenate([measure.crossings(t, clock, vth, edge) for edge in ("rise", "fall")]))
    edges = edges[edges > release]
    counts = [int(np.count_nonzero((ring_rises > first) & (ring_rises <= second)))
              for first, second in zip(edges[:-1], edges[1:])]
    divided = int(len(counts) >= 1 and all(count == half_ratio for count in counts))
    figures = {"clock_edges": len(edges), "divided": divided}
    if counts:
        figures["ring_per_half_min"] = min(counts)
        figures["ring_per_half_max"] = max(counts)
    return figures


def ring_period(t, ring, vth, release, skip):
    rises = measure.crossings(t, ring, vth, "rise")
    rises = rises[rises > release][skip:]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} ring rises after the first {skip}, need two for a period")
    return float(np.mean(np.diff(rises)))


def _register(args):
    table = measure.read_table(args.data)
    t = measure.time_column(table)
    names = [name for name in args.outputs.split(",") if name]
    figures = register_figures(levels_at(t, table, names, args.at), args.vth)
    if args.timed is not None:
        timed = [name for name in args.timed.split(",") if name]
        figures.update(timed_figures(levels_at(t, table, timed, args.at, len(UNITS)), args.vth))

    ring = measure.column(table, args.ring)
    clock = measure.column(table, args.clock)
    figures.update(divided_clock(t, ring, clock, args.vth, args.release, args.half_ratio))

    # the ring runs at the reset code when it matches the run started from code sources
    if args.reference_ps is not None:
        period = ring_period(t, ring, args.vth, args.release, args.skip)
        figures["period_ps"] = period * 1e12
        figures["period_error"] = abs(period * 1e12 / args.reference_ps - 1)
        figures["period_ok"] = int(figures["period_error"] <= args.tolerance)
    return figures


def _period(args):
    table = measure.read_table(args.data)
    t = measure.time_column(table)
    period = ring_period(t, measure.column(table, args.ring), args.vth, args.release, args.skip)
    return {"period_ps": period * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up figures of the retiming register and the ring")
    commands = parser.add_subparsers(dest="command", required=True)

    register = commands.add_parser("register", help="reset code, divided clock and ring period after release")
    register.add_argument("--data", required=True)
    register.add_argument("--vth", type=float, required=True)
    register.add_argument("--release", type=float, required=True, help="reset release time in s")
    register.add_argument("--at", type=float, required=True, help="time in s at which the register is read")
    register.add_argument("--outputs", default=",".join(f"q{bit}" for bit in range(BITS)),
                          help="the 25 register outputs in bit order, comma separated")
    register.add_argument("--timed", help="the 16 phase flop outputs in unit order, comma separated")
    register.add_argument("--ring", required=True)
    register.add_argument("--clock", required=True)
    register.add_argument("--half-ratio", type=int, default=4, help="ring rises in each half period of the clock")
    register.add_argument("--reference-ps", type=float, help="ring period of the run from code sources")
    register.add_argument("--tolerance", type=float, default=0.02)
    register.add_argument("--skip", type=int, default=1, help="ring rises left out before the period")
    register.set_defaults(run=_register)

    period = commands.add_parser("period", help="mean ring period after release")
    period.add_argument("--data", required=True)
    period.add_argument("--vth", type=float, required=True)
    period.add_argument("--release", type=float, required=True)
    period.add_argument("--ring", required=True)
    period.add_argument("--skip", type=int, default=1)
    period.set_defaults(run=_period)

    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
