#!/usr/bin/env python3
import argparse
import importlib.util
import math
import re
import sys
import zlib
from pathlib import Path

import numpy as np

_spec = importlib.util.spec_from_file_location("measure", Path(__file__).resolve().parent / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
MeasureError = measure.MeasureError


# netlist flattening with a threshold offset on every device

def tokens(line):
    # fields split on blanks, keeping {} and () groups whole
    fields = []
    current = ""
    depth = 0
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"unbalanced brackets in: {line}")
        if char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise MeasureError(f"unbalanced brackets in: {line}")
    if current:
        fields.append(current)
    return fields


def logical_lines(text):
    # continuation lines joined, comment lines dropped
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subckts(text):
    # a cell netlisted with its parent comes again on its own; ngspice keeps
    # the first definition, so a repeat must match it
    subckts = {}
    name = None
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasureError(f"nested .subckt {fields[1]} inside {name}")
            if any("=" in field for field in fields[2:]):
                raise MeasureError(f"subcircuit {fields[1]} has parameters, which are not flattened")
            name = fields[1].lower()
            body = ([port.lower() for port in fields[2:]], [])
        elif keyword == ".ends":
            if name is None:
                raise MeasureError(".ends without .subckt")
            if name in subckts and subckts[name] != body:
                raise MeasureError(f"subcircuit {name} is defined twice, differently")
            subckts.setdefault(name, body)
            name = None
        elif name is not None:
            if keyword.startswith("."):
                raise MeasureError(f"{keyword} inside subcircuit {name} is not flattened")
            if keyword[0] not in "nrcx":
                raise MeasureError(f"element {fields[0]} in {name}: only N, R, C and X are flattened")
            body[1].append(fields)
    if name is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return subckts


def offset_of(seed, device):
    # one standard normal draw per device name and seed, so a device keeps its
    # draw when other devices are added or removed
    rng = np.random.default_rng([seed, zlib.crc32(device.encode())])
    return float(rng.standard_normal())


def _node_count(fields):
    letter = fields[0][0].lower()
    if letter in "rc":
        return 2
    if letter == "n":
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) < 2:
            raise MeasureError(f"device {fields[0]} has no model")
        return len(positional) - 1
    raise MeasureError(f"element {fields[0]} cannot be flattened")


def _nfin(fields):
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == "nfin":
            try:
                count = float(value)
            except ValueError as error:
                raise MeasureError(f"device {fields[0]}: nfin={value} is not a number") from error
            if count < 1:
                raise MeasureError(f"device {fields[0]}: nfin={value}")
            return count
    raise MeasureError(f"device {fields[0]} has no nfin")


def _expand(fields, path, nodes, subckts, out, stack):
    name = fields[0].lower()
    if name[0] == "x":
        positional = [field.lower() for field in fields[1:]]
        if any("=" in field for field in positional):
            raise MeasureError(f"instance {fields[0]} has parameters, which are not flattened")
        cell = positional[-1]
        if cell not in subckts:
            raise MeasureError(f"instance {fields[0]}: no subcircuit {cell}")
        if cell in stack:
            raise MeasureError(f"subcircuit {cell} instantiates itself")
        ports, body = subckts[cell]
        actual = [nodes(node) for node in positional[:-1]]
        if len(actual) != len(ports):
            raise MeasureError(f"instance {fields[0]}: {len(actual)} nodes for the {len(ports)} ports of {cell}")
        inner_path = f"{path}.{name}" if path else name
        mapping = dict(zip(ports, actual))

        def inner(node):
            if node in ("0", "gnd"):
                return "0"
            return mapping.get(node, f"{inner_path}.{node}")

        for element in body:
            _expand(element, inner_path, inner, subckts, out, stack + [cell])
        return

    count = _node_count(fields)
    flat_name = f"{name[0]}.{path}.{name}" if path else name
    mapped = [nodes(node.lower()) for node in fields[1:1 + count]]
    out.append([flat_name] + mapped + fields[1 + count:])


# flat deck text and its devices as (name, nfin, offset in units of vt_sigma)
def flatten(deck, libraries, seed=None):
    subckts = {}
    for text in libraries:
        for name, definition in read_subckts(text).items():
            if name in subckts:
                raise MeasureError(f"subcircuit {name} is defined twice")
            subckts[name] = definition

    lines = deck.splitlines()
    if not lines:
        raise MeasureError("empty deck")
    out = [lines[0]]
    devices = []
    in_control = False
    for line in logical_lines("\n".join(lines[1:])):
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".control":
            in_control = True
        if in_control or keyword.startswith(".") or keyword[0] not in "xn":
            if keyword == ".endc":
                in_control = False
            if keyword == ".subckt":
                raise MeasureError("a .subckt in the deck itself is not flattened, pass it as a library")
            out.append(line)
            continue
        elements = []
        _expand(fields, "", lambda node: "0" if node in ("0", "gnd") else node, subckts, elements, [])
        for element in elements:
            if element[0][0] == "n":
                nfin = _nfin(element)
                if any(field.lower().startswith("delvtrand=") for field in element):
                    raise MeasureError(f"device {element[0]} already has a delvtrand")
                offset = None
                if seed is not None:
                    offset = offset_of(seed, element[0]) / math.sqrt(nfin)
                    element = element + [f"delvtrand={{{offset:.6f}*vt_sigma}}"]
                devices.append((element[0], nfin, offset))
            out.append(" ".join(element))
    if not devices:
        raise MeasureError("the deck has no device to flatten")
    return "\n".join(out) + "\n", devices


# edges, pulses and duty

# excursions that leave a rail band and settle on the same rail without
# crossing half supply, and one still open at the end of the record, as
# (start, depth as a share of vdd)
def rest_level_runts(t, v, vdd, t0, band=0.1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= t0
    t, v = t[keep], v[keep]
    if len(t) < 2:
        raise MeasureError(f"the record holds fewer than two samples after {t0:g} s")
    low, high, middle = band * vdd, (1 - band) * vdd, vdd / 2
    zone = np.where(v < low, -1, np.where(v > high, 1, 0))

    runts = []
    rest = 0
    start = None
    crossed = False
    for index in range(len(v)):
        if zone[index] != 0:
            if start is not None and rest != 0 and zone[index] == rest and not crossed:
                depth = np.max(np.abs(v[start:index] - (0.0 if rest < 0 else vdd))) / vdd
                runts.append((float(t[start]), float(depth)))
            rest = zone[index]
            start = None
            crossed = False
        else:
            if start is None:
                start = index
            if rest != 0 and (v[index] >= middle) == (rest < 0):
                crossed = True
    if start is not None and rest != 0:
        depth = np.max(np.abs(v[start:] - (0.0 if rest < 0 else vdd))) / vdd
        runts.append((float(t[start]), float(depth)))
    return runts


# whole high and low times after t0, as (start, width, high or low)
def pulse_widths(t, v, level, t0):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    edges = sorted([(time, "rise") for time in rises if time >= t0]
                   + [(time, "fall") for time in falls if time >= t0])
    pulses = []
    for (start, kind), (stop, _) in zip(edges[:-1], edges[1:]):
        pulses.append((start, stop - start, "high" if kind == "rise" else "low"))
    return pulses


def clock_period(t, v, level, t0):
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises >= t0]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} clock rises after {t0:g} s, need three for a period")
    return float((rises[-1] - rises[0]) / (len(rises) - 1)), rises


# a runt never reaches half supply, so it counts as a pulse of zero width
def min_pulse(t, v, vdd, period, t0, band=0.1):
    if period <= 0:
        raise MeasureError("clock period must be positive")
    pulses = pulse_widths(t, v, vdd / 2, t0)
    runts = rest_level_runts(t, v, vdd, t0, band)
    if not pulses and not runts:
        raise MeasureError(f"no whole pulse after {t0:g} s")
    widths = [width for _, width, _ in pulses] + [0.0] * len(runts)
    return 100.0 * min(widths) / period, len(pulses), runts


# phase after the clock rise before each edge, as a share of the period
def edge_phases(edges, clock_rises, period):
    clock_rises = np.asarray(clock_rises, dtype=float)
    phases = []
    for edge in edges:
        before = clock_rises[clock_rises <= edge]
        if len(before) == 0:
            raise MeasureError(f"edge at {edge:g} s comes before the first clock rise")
        phases.append(((edge - before[-1]) / period) % 1.0)
    return phases


def largest_gap(phases):
    if len(phases) == 0:
        raise MeasureError("no phase")
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))
    return float(gaps.max())


# duty of every whole cycle, rise to rise, after t0
def duty_cycles(t, v, level, t0):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises >= t0]
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {start:g} s, expected one")
        duties.append(100.0 * (inside[0] - start) / (stop - start))
    if len(duties) < 2:
        raise MeasureError(f"{len(duties)} whole cycles after {t0:g} s, need two for a duty cycle")

    # a glitch splits a cycle in two
    lengths = np.diff(rises)
    median = float(np.median(lengths))
    odd = np.flatnonzero(np.abs(lengths - median) > 0.1 * median)
    if len(odd):
        raise MeasureError(f"the cycle from {rises[odd[0]]:g} s lasts {lengths[odd[0]]:g} s against {median:g} s")
    return duties


# lowest or highest of (run, value) pairs
def worst(values, pick):
    if not values:
        raise MeasureError("no run to pick from")
    chooser = {"min": min, "max": max}.get(pick)
    if chooser is None:
        raise MeasureError(f"pick must be min or max, not {pick!r}")
    return chooser(values, key=lambda pair: pair[1])


# command line

def _read(path, names):
    table = measure.read_table(path)
    t = measure.time_column(table)
    return t, [measure.column(table, name) for name in names]


def _flatten(args):
    libraries = []
    for path in args.library:
        try:
            libraries.append(Path(path).read_text())
        except OSError as error:
            raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    try:
        deck = Path(args.deck).read_text()
    except OSError as error:
        raise MeasureError(f"{args.deck}: cannot read: {error.strerror}") from error

    # the libraries come in flat, so their include lines go
    names = {Path(path).name for path in args.library}
    kept = []
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and Path(fields[1]).name in names:
            continue
        kept.append(line)
    text, devices = flatten("\n".join(kept), libraries, args.seed)
    try:
        Path(args.out).write_text(text)
    except OSError as error:
        raise MeasureError(f"{args.out}: cannot write: {error.strerror}") from error
    figures = {"devices": len(devices), "fins": sum(nfin for _, nfin, _ in devices)}
    if args.seed is not None:
        offsets = np.array([offset * math.sqrt(nfin) for _, nfin, offset in devices])
        figures["offset_rms"] = float(np.sqrt(np.mean(offsets ** 2)))
    return figures


def _frequency(args):
    t, (clock,) = _read(args.data, [args.clock])
    period, _ = clock_period(t, clock, args.vth, args.t0)
    return {"freq_ghz": 1e-9 / period, "period_ps": period * 1e12}


def _gate(args):
    worst_pulses = []
    enables = []
    disables = []
    runt_count = 0
    periods = []
    for path in args.data:
        t, (clock, enable, signal) = _read(path, [args.clock, args.enable, args.signal])
        period, _ = clock_period(t, clock, args.vdd / 2, args.t0)
        periods.append(period)
        rises = measure.crossings(t, clock, args.vdd / 2, "rise")
        pulse, count, runts = min_pulse(t, signal, args.vdd, period, args.t0, args.band)
        for start, depth in runts:
            print(f"output.py: {path}: runt at {start * 1e12:.1f} ps, {100 * depth:.0f}% of the supply", file=sys.stderr)
        runt_count += len(runts)
        worst_pulses.append((path, pulse))
        up = measure.crossings(t, enable, args.vdd / 2, "rise")
        down = measure.crossings(t, enable, args.vdd / 2, "fall")
        if len(up) == 0 or len(down) == 0:
            raise MeasureError(f"{path}: the enable is never switched on and off")
        enables += edge_phases(up, rises, period)
        disables += edge_phases(down, rises, period)

    # the phases must cover the period, or a bad one can be missed
    for kind, phases in (("enable", enables), ("disable", disables)):
        if len(phases) < args.phases:
            raise MeasureError(f"{len(phases)} {kind} edges, need {args.phases}")
        if largest_gap(phases) > args.max_gap:
            raise MeasureError(f"{kind} phases leave a gap of {100 * largest_gap(phases):.0f}% of the period")
    run, pulse = worst(worst_pulses, "min")
    print(f"output.py: shortest pulse in {run}", file=sys.stderr)
    return {
        "min_pulse_pct": pulse,
        "runts": runt_count,
        "enables": len(enables),
        "disables": len(disables),
        "enable_gap_pct": 100 * largest_gap(enables),
        "disable_gap_pct": 100 * largest_gap(disables),
        "freq_ghz": 1e-9 / float(np.mean(periods)),
    }


def _duty(args):
    means = []
    spread = 0.0
    for path in args.data:
        t, (signal,) = _read(path, [args.signal])
        duties = duty_cycles(t, signal, args.vth, args.t0)
        spread = max(spread, max(duties) - min(duties))
        if max(duties) - min(duties) > args.settle:
            raise MeasureError(f"{path}: duty moves by {max(duties) - min(duties):.2f}% from cycle to cycle, not settled")
        means.append((path, float(np.mean(duties))))
    low_run, low = worst(means, "min")
    high_run, high = worst(means, "max")
    print(f"output.py: lowest duty in {low_run}, highest in {high_run}", file=sys.stderr)
    return {"duty_min_pct": low, "duty_max_pct": high, "duty_spread_pct": spread, "runs": len(means)}


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def _parser():
    parser = argparse.ArgumentParser(prog="output.py")
    commands = parser.add_subparsers(dest="command", required=True)

    flat = commands.add_parser("flatten", help="flat deck, with a threshold offset on every device for a seed")
    flat.add_argument("--deck", required=True)
    flat.add_argument("--library", action="append", required=True, help="file of subcircuits the deck includes")
    flat.add_argument("--seed", type=int, help="offsets drawn for this seed; none without it")
    flat.add_argument("--out", required=True)
    flat.set_defaults(run=_flatten)

    frequency = commands.add_parser("frequency", help="clock frequency after t0")
    frequency.add_argument("--data", required=True)
    frequency.add_argument("--clock", required=True)
    frequency.add_argument("--vth", type=float, required=True)
    frequency.add_argument("--t0", type=float, default=0.0)
    frequency.set_defaults(run=_frequency)

    gate = commands.add_parser("gate", help="shortest pulse across enable and disable, worst of the runs")
    gate.add_argument("--data", action="append", required=True)
    gate.add_argument("--clock", required=True, help="oscillator tap that gives the period and the phases")
    gate.add_argument("--enable", required=True)
    gate.add_argument("--signal", required=True)
    gate.add_argument("--vdd", type=float, required=True)
    gate.add_argument("--t0", type=float, required=True, help="pulses and runts count from this time")
    gate.add_argument("--band", type=float, default=0.1, help="rail band as a share of the supply")
    gate.add_argument("--phases", type=int, default=8, help="enable and disable edges needed of each")
    gate.add_argument("--max-gap", type=float, default=0.15, help="largest phase gap as a share of the period")
    gate.set_defaults(run=_gate)

    duty = commands.add_parser("duty", help="mean duty cycle of each run, lowest and highest of the runs")
    duty.add_argument("--data", action="append", required=True)
    duty.add_argument("--signal", required=True)
    duty.add_argument("--vth", type=float, required=True)
    duty.add_argument("--t0", type=float, required=True)
    duty.add_argument("--settle", type=float, default=1.0, help="largest cycle-to-cycle duty spread in percent")
    duty.set_defaults(run=_duty)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"output.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
