#!/usr/bin/env python3
import argparse
import json
import math
import sys

import numpy as np

RING_KEYS = ("f0_hz", "c_white", "c_flicker", "nodes", "assumptions")
REFERENCE_KEYS = ("sigma_s", "stages", "included", "excluded")


class NoiseError(ValueError):
    pass


# ngspice tables

def read_blocks(path):
    """Tables of a wrdata file with vector names, one per header line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read: {error.strerror}") from error

    blocks = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if not _is_number(fields[0]):
            blocks.append({"names": fields, "rows": [], "line": number})
            continue
        if not blocks:
            raise NoiseError(f"{path}:{number}: numbers before any header (set wr_vecnames)")
        block = blocks[-1]
        if len(fields) != len(block["names"]):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, header has {len(block['names'])}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in row):
            raise NoiseError(f"{path}:{number}: non-finite value")
        block["rows"].append(row)
    if not blocks:
        raise NoiseError(f"{path}: empty file")

    tables = []
    for block in blocks:
        if len(block["rows"]) < 2:
            raise NoiseError(f"{path}:{block['line']}: fewer than two rows under the header")
        data = np.array(block["rows"])
        steps = np.diff(data[:, 0])
        if np.any(steps < 0):
            raise NoiseError(f"{path}:{block['line']}: {block['names'][0]} goes back")
        # ngspice repeats a time after a breakpoint; the last row holds the state
        data = data[np.append(steps > 0, True)]
        tables.append({name: data[:, index] for index, name in enumerate(block["names"])})
    return tables


def read_table(path):
    tables = read_blocks(path)
    if len(tables) != 1:
        raise NoiseError(f"{path}: {len(tables)} tables, expected one")
    return tables[0]


def column(table, node):
    for name in (node, f"v({node})", f"v(ring_{node})"):
        if name in table:
            return table[name]
    raise NoiseError(f"no column for {node} (have {', '.join(table)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# edges

def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) of linear-interpolated crossings."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise NoiseError("time and signal must be 1-d arrays of one length")
    high = v >= level
    index = np.flatnonzero(high[:-1] != high[1:])
    before = v[index]
    after = v[index + 1]
    times = t[index] + (level - before) / (after - before) * (t[index + 1] - t[index])
    return times, np.where(high[index + 1], 1, -1)


def rising(t, v, level):
    times, directions = crossings(t, v, level)
    return times[directions > 0]


def period_at_end(t, v, level, cycles=3):
    rises = rising(t, v, level)
    if len(rises) < cycles + 1:
        raise NoiseError(f"{len(rises)} rising edges, need {cycles + 1} for the period")
    return float((rises[-1] - rises[-1 - cycles]) / cycles), rises


def bias_points(table, nodes, vdd, count, reference="outp"):
    """Node voltages at count equal phases of the last whole cycle, phase 0 at a rising reference edge."""
    t = next(iter(table.values()))
    period, rises = period_at_end(t, column(table, reference), vdd / 2)
    starts = rises[rises + period <= t[-1]]
    if len(starts) == 0:
        raise NoiseError("no whole cycle in the record")
    edge = float(starts[-1])
    phases = np.arange(count) / count
    voltages = np.array([np.interp(edge + phases * period, t, column(table, node)) for node in nodes]).T
    return period, edge, phases, voltages


# impulse sensitivity from charge kicks

def match_edges(free, kicked, period):
    """Pair the edges of the unkicked and kicked runs one by one."""
    free_times, free_directions = free
    kicked_times, kicked_directions = kicked
    count = min(len(free_times), len(kicked_times))
    if count < 4 or abs(len(free_times) - len(kicked_times)) > 1:
        raise NoiseError(f"{len(free_times)} unkicked and {len(kicked_times)} kicked edges do not pair")
    if np.any(free_directions[:count] != kicked_directions[:count]):
        raise NoiseError("an edge changed direction between the unkicked and kicked runs")
    shift = kicked_times[:count] - free_times[:count]
    if np.max(np.abs(shift)) > period / 4:
        raise NoiseError(f"an edge moved {np.max(np.abs(shift)) * 1e12:.3g} ps, over a quarter period")
    return free_times[:count], shift


def kick_response(free, kicked, starts, period):
    """Edge shift that each kick leaves behind, and how far the edges still move before the next kick.

    starts holds the start time of every kick and, last, the time a next kick
    would start; each shift is the mean over the cycle before the next start
    less the mean over the cycle before this one.
    """
    times, shift = match_edges(free, kicked, period)
    starts = np.asarray(starts, dtype=float)
    if np.any(np.diff(starts) < 2 * period):
        raise NoiseError("kicks closer than two cycles")

    def window(stop, cycles=1):
        inside = (times >= stop - cycles * period) & (times < stop - (cycles - 1) * period)
        if np.count_nonzero(inside) < 2:
            raise NoiseError(f"fewer than two edges in the cycle before {stop:.6e} s")
        return float(np.mean(shift[inside]))

    settled = np.array([window(stop) for stop in starts])
    earlier = np.array([window(stop, 2) for stop in starts[1:]])
    return np.diff(settled), settled[1:] - earlier, settled[0]


def kick_phases(free, centres):
    """Phase of every kick centre in cycles after the last rising edge of the unkicked run."""
    times, directions = free
    rises = times[directions > 0]
    phases = []
    for centre in centres:
        index = np.searchsorted(rises, centre, side="right") - 1
        if index < 0 or index + 1 >= len(rises):
            raise NoiseError(f"kick at {centre:.6e} s is outside the unkicked record")
        phases.append((centre - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


# noise fits and the combination

def fit_flicker(f, s):
    """Least-squares fit of s = a + b/f in relative error."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or len(f) < 3:
        raise NoiseError("a noise fit needs three or more points")
    if np.any(f <= 0) or np.any(s <= 0):
        raise NoiseError("a noise spectrum needs positive frequencies and densities")
    design = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (a, b), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    residual = float(np.max(np.abs((a + b / f) / s - 1)))
    return float(a), float(b), residual


def periodic(phases, values, grid):
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    return np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=1.0)


def combine(isf_phases, isf, bias_phases, white, flicker, grid_points=1024):
    """c_white and c_flicker of one node from its isf (s/C) and noise fits (A^2/Hz, A^2).

    The rising and falling edges are driven by different devices, so the
    positive and negative lobes of the isf are taken as independent flicker
    sources and their squares added.
    """
    grid = np.arange(grid_points) / grid_points
    h = periodic(isf_phases, isf, grid)
    a = periodic(bias_phases, np.clip(white, 0, None), grid)
    b = periodic(bias_phases, np.clip(flicker, 0, None), grid)
    c_white = np.mean(h**2 * a) / (2 * math.pi) ** 2
    root = np.sqrt(b)
    lobes = np.mean(np.clip(h, 0, None) * root) ** 2 + np.mean(np.clip(h, None, 0) * root) ** 2
    return float(c_white), float(lobes / (2 * math.pi) ** 2)


def integrated_jitter(c_white, c_flicker, low, high):
    """rms time error of S_x = c_white/f^2 + c_flicker/f^3 over low..high, in s."""
    power = c_white * (1 / low - 1 / high) + c_flicker / 2 * (1 / low**2 - 1 / high**2)
    return math.sqrt(power)


# reference path

def trip_point(vin, vout):
    """Input voltage at which an inverter's output equals its input."""
    vin = np.asarray(vin, dtype=float)
    difference = np.asarray(vout, dtype=float) - vin
    index = np.flatnonzero((difference[:-1] >= 0) & (difference[1:] < 0))
    if len(index) != 1:
        raise NoiseError(f"{len(index)} falling crossings of output minus input, expected one")
    i = index[0]
    fraction = difference[i] / (difference[i] - difference[i + 1])
    return float(vin[i] + fraction * (vin[i + 1] - vin[i]))


def fit_pole(f, s):
    """Fit s = (a + b/f) / (1 + (f/fp)^2) in relative error; fp from a grid, a and b by least squares."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    best = None
    for pole in np.logspace(math.log10(f[0]), math.log10(f[-1]) + 2, 1 + 100 * int(round(math.log10(f[-1] / f[0]) + 2))):
        shaped = s * (1 + (f / pole) ** 2)
        a, b, _ = fit_flicker(f, shaped)
        error = float(np.sqrt(np.mean(((a + b / f) / shaped - 1) ** 2)))
        if a > 0 and (best is None or error < best[3]):
            best = (a, b, float(pole), error)
    if best is None:
        raise NoiseError("no white noise floor in the fit band")
    return best


def stage_white(f, s, fit_max=1e9):
    """White output noise power (V^2) of a stage, with its fit below fit_max.

    The stage's own roll-off is read from the spectrum itself, s/(a + b/f),
    so that only the flicker part is removed at every frequency.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    low = f <= fit_max
    if np.count_nonzero(low) < 4:
        raise NoiseError("fewer than four noise points below the fit limit")
    a, b, pole, error = fit_pole(f[low], s[low])
    white = s * a / (a + np.clip(b, 0, None) / f)
    # trapezoid in ln f, since the points are spaced by decades
    integrand = white * f
    power = float(np.sum(np.diff(np.log(f)) * (integrand[1:] + integrand[:-1]) / 2))
    return power, a, b, pole, error


def edge_slopes(t, v, level, edge, span, start=0.0):
    """Slope of every edge of one direction from start on, fitted over the samples within span of level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times, directions = crossings(t, v, level)
    wanted = 1 if edge == "rise" else -1 if edge == "fall" else None
    if wanted is None:
        raise NoiseError(f"edge must be rise or fall, not {edge!r}")
    slopes = []
    for time in times[(directions == wanted) & (times >= start)]:
        i = int(np.searchsorted(t, time)) - 1
        first, last = i, i + 1
        while first > 0 and abs(v[first - 1] - level) < span:
            first -= 1
        while last < len(v) - 1 and abs(v[last + 1] - level) < span:
            last += 1
        slope = np.polyfit(t[first:last + 1], v[first:last + 1], 1)[0]
        if slope * wanted <= 0:
            raise NoiseError(f"edge at {time:.6e} s has the wrong slope")
        slopes.append(abs(float(slope)))
    if not slopes:
        raise NoiseError(f"no {edge} edge after {start:.3e} s")
    return np.array(slopes)


def path_sigma(sigmas):
    """Independent stages add in power."""
    return float(math.sqrt(sum(sigma**2 for sigma in sigmas)))


# model interface

def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not json: {error}") from error
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a json object")
    kind = data.get("kind")
    keys = {"ring_noise": RING_KEYS, "reference_noise": REFERENCE_KEYS}.get(kind)
    if keys is None:
        raise ValueError(f"{path}: unknown kind {kind!r}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    numbers = ("f0_hz", "c_white", "c_flicker") if kind == "ring_noise" else ("sigma_s",)
    for key in numbers:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {key} is not a finite non-negative number")
    if kind == "ring_noise" and data["f0_hz"] <= 0:
        raise ValueError(f"{path}: f0_hz must be positive")
    return data


def dco_time_psd(f, data):
    """White and flicker parts of the free-running ring's one-sided excess-time psd, s^2/Hz at f."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError("offset frequencies must be positive")
    return data["c_white"] / f**2, data["c_flicker"] / f**3


def reference_time_psd(f, data, fref):
    """One-sided psd, s^2/Hz, of the reference path's white time error sampled once a reference period."""
    if fref <= 0:
        raise ValueError("reference frequency must be positive")
    return np.full(np.shape(f), 2 * data["sigma_s"] ** 2 / fref)


# command line

# a kicked node stands for the ring nodes of its kind: its isf and its noise,
# both functions of the phase of its own edges, repeat at every node of the
# kind one lag later, and a cycle average does not see the lag
REPRESENTS = {"p1": ("p1", "n1"), "p2": ("p2", "n2", "p3", "n3", "outp", "outn")}
UNSETTLED_LIMIT = 0.05
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "outp", "outn")

RING_ASSUMPTIONS = [
    "only p1 (fine-bank pair) and p2 were kicked and taken in .noise; p1 stands for p1 and n1, p2 for p2, n2, "
    "p3, n3, outp and outn, by the ring's symmetry, so the start devices on p2/n2 and the output loads on "
    "outp/outn are taken as alike",
    "the positive and negative lobes of the isf are independent flicker sources, since different devices "
    "drive the rising and falling edges, so their squared cycle averages add",
    "the short-circuit noise currents of different ring nodes are uncorrelated",
    "noise is interpolated linearly between the 16 bias points and the isf between the kick phases, "
    "both periodic over the cycle",
    "excess time x is the delay of the edges, so S_x(f) = c_white/f^2 + c_flicker/f^3, one-sided",
]


def read_kicks(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: cannot read: {error.strerror}") from error
    if not lines or lines[0] != ["node", "start_s", "centre_s", "charge_c"]:
        raise NoiseError(f"{path}: header must be node start_s centre_s charge_c")
    kicks = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 4:
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: not a number ({error})") from error
        kicks.setdefault(fields[0], []).append(values)
    if not kicks:
        raise NoiseError(f"{path}: no kicks")
    return {node: np.array(rows) for node, rows in kicks.items()}


def read_bias(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: cannot read: {error.strerror}") from error
    if len(lines) < 2 or lines[0][:2] != ["index", "phase"]:
        raise NoiseError(f"{path}: header must start with index phase")
    nodes = lines[0][2:]
    try:
        rows = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: not a number ({error})") from error
    if rows.shape[1] != len(nodes) + 2:
        raise NoiseError(f"{path}: rows do not match the header")
    return nodes, rows[:, 1], rows[:, 2:]


def command_plan(args):
    table = read_table(args.start)
    nodes = args.nodes.split(",")
    period, edge, phases, voltages = bias_points(table, nodes, args.vdd, args.points)
    with open(args.out, "w") as handle:
        handle.write("index phase " + " ".join(nodes) + "\n")
        for index, (phase, row) in enumerate(zip(phases, voltages)):
            handle.write(f"{index} {phase:.6f} " + " ".join(f"{value:.6f}" for value in row) + "\n")
    print(f"period = {period:.9e}")
    print(f"edge = {edge:.9e}")


def ring_noise(free_path, kicks_path, kicked_paths, bias_path, noise_paths, vdd):
    level = vdd / 2
    kicks = read_kicks(kicks_path)
    if list(kicks) != list(kicked_paths):
        raise NoiseError(f"kicked runs {list(kicked_paths)} do not match the kick list {list(kicks)}")
    represents = REPRESENTS if set(kicks) == set(REPRESENTS) else {next(iter(kicks)): RING_NODES}
    if len(kicks) != len(represents):
        raise NoiseError(f"kicked nodes {', '.join(kicks)} do not cover the ring")
    _, bias_phases, _ = read_bias(bias_path)

    free_table = read_table(free_path)
    t = next(iter(free_table.values()))
    free = crossings(t, column(free_table, "outp"), level)
    rises = free[0][free[1] > 0]

    # noise blocks, bias point by bias point, kicked node by kicked node
    blocks = [block for path in noise_paths for block in read_blocks(path)]
    if len(blocks) != len(bias_phases) * len(kicks):
        raise NoiseError(f"{len(blocks)} noise spectra, expected {len(bias_phases)} bias points x {len(kicks)} nodes")
    fits = np.zeros((len(bias_phases), len(kicks), 3))
    for index, block in enumerate(blocks):
        if "onoise_spectrum" not in block:
            raise NoiseError(f"noise spectrum {index} has no onoise_spectrum")
        f = next(iter(block.values()))
        fits[index // len(kicks), index % len(kicks)] = fit_flicker(f, block["onoise_spectrum"] ** 2)

    nodes = {}
    c_white = c_flicker = 0.0
    for column_index, (node, rows) in enumerate(kicks.items()):
        starts, centres, charges = rows[:, 0], rows[:, 1], rows[:, 2]
        if np.any(charges <= 0):
            raise NoiseError(f"{node}: kick charge must be positive")
        pitch = np.diff(starts)
        if len(starts) < 2 or np.ptp(pitch) > 1e-15:
            raise NoiseError(f"{node}: kicks must be two or more, evenly spaced")
        period = float(np.median(np.diff(rises[rises >= starts[0]])))
        table = read_table(kicked_paths[node])
        kicked = crossings(next(iter(table.values())), column(table, "outp"), level)
        shifts, unsettled, offset = kick_response(free, kicked, np.append(starts, starts[-1] + pitch[0]), period)
        # edges still moving before the next kick mean the ring had not recovered
        unsettled_rms = float(np.sqrt(np.mean(unsettled**2)))
        if unsettled_rms > UNSETTLED_LIMIT * float(np.sqrt(np.mean(shifts**2))):
            raise NoiseError(f"{node}: edges still move {unsettled_rms * 1e15:.3g} fs rms before the next kick")
        phases = kick_phases(free, centres)
        isf = shifts / charges
        white, flicker, residual = fits[:, column_index].T
        node_white, node_flicker = combine(phases, isf, bias_phases, white, flicker)
        count = len(represents[node])
        c_white += count * node_white
        c_flicker += count * node_flicker
        nodes[node] = {
            "represents": list(represents[node]),
            "kick_charge_c": float(charges[0]),
            "isf_phase": phases.tolist(),
            "isf_s_per_c": isf.tolist(),
            "unsettled_rms_s": unsettled_rms,
            "offset_before_kicks_s": offset,
            "bias_phase": bias_phases.tolist(),
            "white_a2_per_hz": white.tolist(),
            "flicker_a2": flicker.tolist(),
            "fit_residual_max": float(residual.max()),
            "c_white": node_white,
            "c_flicker": node_flicker,
        }

    first = min(float(rows[0, 0]) for rows in kicks.values())
    window = rises[rises >= first]
    if len(window) < 3:
        raise NoiseError("too few unkicked edges over the kicks")
    f0 = (len(window) - 1) / (window[-1] - window[0])
    return {
        "kind": "ring_noise",
        "f0_hz": f0,
        "c_white": c_white,
        "c_flicker": c_flicker,
        "jitter_1m_100m_s": integrated_jitter(c_white, c_flicker, 1e6, 100e6),
        "phase_noise_1mhz_dbc": phase_noise_dbc(f0, c_white, c_flicker, 1e6),
        "nodes": nodes,
        "assumptions": RING_ASSUMPTIONS,
    }


def command_ring(args):
    kicked = {}
    for item in args.kicked:
        node, _, path = item.partition("=")
        if not path:
            raise NoiseError(f"--kicked wants node=path, not {item}")
        kicked[node] = path
    data = ring_noise(args.free, args.kicks, kicked, args.bias, args.noise, args.vdd)
    data.update({"band": args.band, "coarse": args.coarse, "fine": args.fine, "vdd": args.vdd})
    kicks = sum(len(node["isf_phase"]) for node in data["nodes"].values())
    data["runs"] = (
        f"ngspice transients at a 1 ps maximum step: a free-running start for the period and "
        f"{len(next(iter(data['nodes'].values()))['bias_phase'])} bias points, "
        f"one unkicked run and one run per kicked node ({kicks} kicks in all); .noise from 1 kHz to 1 GHz at "
        f"every bias point for {', '.join(data['nodes'])}; {args.cpu:.0f} s of ngspice CPU"
    )
    data["cpu_s"] = args.cpu
    data["not_run"] = [
        "periodic noise analysis, which ngspice lacks, so S_x is an estimate from the isf and .noise",
        "kicks and .noise at the nodes that p1 and p2 stand for",
        "a linearity check at half the kick charge",
    ]
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)
    for key in ("f0_hz", "c_white", "c_flicker", "jitter_1m_100m_s", "phase_noise_1mhz_dbc"):
        print(f"{key} = {data[key]:.6e}")


REFERENCE_INCLUDED = [
    "ref_buf first inverter (in to mid, falling mid on the rising reference edge)",
    "ref_buf second inverter (mid to the detector clock, rising)",
    "bbpd first fb inverter (fb to fbb, falling on the rising fb edge)",
    "bbpd second fb inverter (fbb to fbd, rising)",
]
REFERENCE_EXCLUDED = [
    "the StrongARM latch and the SR latch behind it (input-referred decision noise, not edge noise)",
    "the divider's output inverter that drives fb and the rest of div16",
    "the 50 ohm source resistance and the reference source itself",
    "flicker noise of every stage, which is slow and not a per-edge white term",
]
REFERENCE_ASSUMPTIONS = [
    "each stage's noise is taken at its own trip point with its input held by an ideal source and its "
    "real load attached, and the detector clock held low while the fb inverters are taken",
    "the white part of the output noise, integrated over the stage's own roll-off, divided by the slope "
    "of the output edge at vdd/2 in a 250 MHz transient gives the stage's rms time error per edge",
    "stages are independent and add in power; the reference edge and the fb edge are both counted",
]


def read_stage(text):
    fields = text.split(":")
    if len(fields) != 4 or fields[2] not in ("rise", "fall"):
        raise NoiseError(f"--stages wants name:net:rise|fall:trip, not {text}")
    try:
        trip = float(fields[3])
    except ValueError as error:
        raise NoiseError(f"stage {fields[0]}: trip {fields[3]} is not a number") from error
    return fields[0], fields[1], fields[2], trip


def reference_noise(noise_path, edges_path, stages, vdd, start, span_fraction=0.1):
    blocks = read_blocks(noise_path)
    if len(blocks) != len(stages):
        raise NoiseError(f"{len(blocks)} noise spectra, expected {len(stages)} stages")
    edges = read_table(edges_path)
    t = next(iter(edges.values()))
    results = []
    for block, (name, net, edge, trip) in zip(blocks, stages):
        if "onoise_spectrum" not in block:
            raise NoiseError(f"{name}: no onoise_spectrum")
        f = next(iter(block.values()))
        power, white, flicker, pole, residual = stage_white(f, block["onoise_spectrum"] ** 2)
        slopes = edge_slopes(t, column(edges, net), vdd / 2, edge, span_fraction * vdd, start)
        slope = float(np.mean(slopes))
        results.append({
            "name": name,
            "net": net,
            "edge": edge,
            "trip_v": trip,
            "white_v2_per_hz": white,
            "flicker_v2": flicker,
            "pole_hz": pole,
            "fit_residual_rms": residual,
            "noise_bandwidth_hz": power / white,
            "v_rms": math.sqrt(power),
            "slope_v_per_s": slope,
            "edges": len(slopes),
            "sigma_s": math.sqrt(power) / slope,
        })
    return {
        "kind": "reference_noise",
        "sigma_s": path_sigma(stage["sigma_s"] for stage in results),
        "stages": results,
        "included": REFERENCE_INCLUDED,
        "excluded": REFERENCE_EXCLUDED,
        "assumptions": REFERENCE_ASSUMPTIONS,
        "vdd": vdd,
    }


def command_trip(args):
    trips = []
    for block in read_blocks(args.sweep):
        names = list(block)
        if len(names) != 3:
            raise NoiseError(f"trip sweep block has columns {', '.join(names)}, expected sweep, input and output")
        trips.append(trip_point(block[names[1]], block[names[2]]))
    print(" ".join(f"{trip:.6f}" for trip in trips))


def command_reference(args):
    stages = [read_stage(text) for text in args.stages]
    data = reference_noise(args.noise, args.edges, stages, args.vdd, args.start)
    data["runs"] = (
        "ngspice dc sweeps for the trip points, .noise from 1 kHz to 1 THz at each trip point, and a "
        f"250 MHz transient for the edge slopes; {args.cpu:.0f} s of ngspice CPU"
    )
    data["cpu_s"] = args.cpu
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)
    for stage in data["stages"]:
        print(f"sigma_{stage['name']}_s = {stage['sigma_s']:.6e}")
    print(f"sigma_s = {data['sigma_s']:.6e}")


# transient check: seeded sources sized from .noise, and the edges they move

DIFFERENTIAL_PAIRS = (("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("outp", "outn"))
# adjacent Hann bins correlate by 2/3 and the next by 1/6, so a band's mean
# varies 1 + 2 (2/3)^2 + 2 (1/6)^2 times as much as one of independent bins
HANN_BAND_VARIANCE = 1.94
PULL_HALF = 0.25


def pseudo_angle(a, b):
    """Angle of (a, b) in quarter turns, 0 to 4, rising with the true angle and free of atan2,
    which ngspice's B sources lack; the source deck computes the same expression."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        upper = np.where(a >= 0, b / (a + b), 1 - a / (b - a))
        lower = np.where(a < 0, 2 - b / (-a - b), 3 + a / (a - b))
    angle = np.where(b >= 0, upper, lower)
    if not np.all(np.isfinite(angle)):
        raise NoiseError("a quadrature pair passes through its origin")
    return angle


def angle_expression(a, b):
    return (f"{b} >= 0 ? ({a} >= 0 ? {b}/({a}+{b}) : 1 - {a}/({b}-{a})) : "
            f"({a} < 0 ? 2 - {b}/(-{a}-{b}) : 3 + {a}/({a}-{b}))")


def rise_phases(table, nodes, edge, period, level):
    """Phase of each node's first rising crossing after the reference edge, 0 to 1."""
    t = next(iter(table.values()))
    phases = {}
    for node in nodes:
        rises = rising(t, column(table, node), level)
        after = rises[rises >= edge]
        if len(after) == 0:
            raise NoiseError(f"{node} does not rise after the reference edge")
        phases[node] = float((after[0] - edge) / period % 1.0)
    return phases


def quadrature_pair(lags):
    """The differential pair a quarter cycle from p1-n1 that the phase estimate takes with it."""
    first = DIFFERENTIAL_PAIRS[0]
    distance = {pair: abs((lags[pair[0]] - lags[first[0]]) % 0.5 - 0.25) for pair in DIFFERENTIAL_PAIRS[1:]}
    second = min(distance, key=distance.get)
    if distance[second] > 0.0625:
        raise NoiseError(f"no differential pair within 1/16 cycle of quadrature to {first[0]}-{first[1]}")
    return first, second


def source_tables(table, estimate, vdd, white_step, boost, grid=128):
    """Every ring node's source amplitudes against the phase estimate, from the estimate's noise fits.

    The white source has unit gaussian samples white_step apart, linear
    between them, of one-sided density 2 white_step well below 1/white_step,
    so its table is sqrt(S/(2 white_step)). Each node's flicker is split into
    a pull-up source for the half cycle around its rising crossing and a
    pull-down one for the other half, independent like the estimate's two isf
    lobes, and scaled by boost in amplitude.
    """
    level = vdd / 2
    t = next(iter(table.values()))
    period, rises = period_at_end(t, column(table, "outp"), level)
    starts = rises[rises + period <= t[-1]]
    if len(starts) == 0:
        raise NoiseError("no whole cycle in the start record")
    edge = float(starts[-1])
    lags = rise_phases(table, RING_NODES, edge, period, level)

    (a_pos, a_neg), (b_pos, b_neg) = quadrature_pair(lags)
    phases = np.arange(grid) / grid
    at = edge + phases * period

    def differential(pos, neg):
        return np.interp(at, t, column(table, pos)) - np.interp(at, t, column(table, neg))

    # the second pair may lag or lead; its sign is taken so that the estimate rises
    angle = pseudo_angle(differential(a_pos, a_neg), differential(b_pos, b_neg))
    if np.median(np.diff(angle) % 4.0) > 2:
        b_pos, b_neg = b_neg, b_pos
        angle = pseudo_angle(differential(a_pos, a_neg), differential(b_pos, b_neg))
    turn = np.diff(np.append(angle, angle[0])) % 4.0
    if np.any(turn <= 0) or np.any(turn >= 1) or abs(np.sum(turn) - 4.0) > 1e-6:
        raise NoiseError("the phase estimate does not turn once, steadily, in a cycle")
    order = np.argsort(angle)

    nodes = {}
    for rep, data in estimate["nodes"].items():
        for node in data["represents"]:
            shifted = phases - (lags[node] - lags[rep])
            white = periodic(data["bias_phase"], np.clip(data["white_a2_per_hz"], 0, None), shifted)
            flicker = periodic(data["bias_phase"], np.clip(data["flicker_a2"], 0, None), shifted)
            up = np.abs((phases - lags[node] + 0.5) % 1.0 - 0.5) < PULL_HALF
            root = boost * np.sqrt(flicker)
            nodes[node] = {
                "white": np.sqrt(white / (2 * white_step))[order],
                "up": np.where(up, root, 0.0)[order],
                "down": np.where(up, 0.0, root)[order],
            }
    missing = set(RING_NODES) - set(nodes)
    if missing:
        raise NoiseError(f"the estimate stands for no source at {', '.join(sorted(missing))}")
    return {
        "angle": angle[order],
        "phase": phases[order],
        "pair": ((a_pos, a_neg), (b_pos, b_neg)),
        "nodes": nodes,
        "lags": lags,
        "period": period,
    }


def flicker_sequence(rng, count, step, cut):
    """count samples step apart of a random-phase multisine with a one-sided density of exactly 1/f
    at every bin from 1/(count step) up to cut, and nothing above it."""
    length = count * step
    bins = np.arange(count // 2 + 1)
    f = bins / length
    inside = (bins > 0) & (f <= cut)
    if np.count_nonzero(inside) < 2:
        raise NoiseError("the flicker band holds fewer than two bins")
    spectrum = np.zeros(len(bins), dtype=complex)
    amplitude = np.sqrt(2 / (f[inside] * length))
    spectrum[inside] = amplitude * count / 2 * np.exp(2j * math.pi * rng.random(np.count_nonzero(inside)))
    return np.fft.irfft(spectrum, count)


def pwl_table(angle, values):
    """pwl points of a periodic table in the phase estimate, wrapped once at either end."""
    x = np.concatenate([[angle[-1] - 4.0], angle, [angle[0] + 4.0]])
    y = np.concatenate([[values[-1]], values, [values[0]]])
    return ", ".join(f"{xi:.6f}, {yi:.6e}" for xi, yi in zip(x, y))


def wrap_lines(text, width=100):
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    lines.append(line)
    return "\n".join(lines)


def time_series(step, values, segment=10000):
    """B-source expression of samples step apart from time 0, linear between them and zero outside.

    ngspice parses a pwl in a time that grows with the square of its length
    and extrapolates past its ends, so the waveform is a sum of short pwls,
    each ramping from and to zero over its neighbours' samples and held at
    zero by a second point at either end.
    """
    values = np.asarray(values, dtype=float)
    parts = []
    for first in range(0, len(values), segment):
        chunk = values[first:first + segment]
        index = np.arange(first - 2, first + len(chunk) + 2)
        padded = np.concatenate([[0.0, 0.0], chunk, [0.0, 0.0]])
        points = ", ".join(f"{i * step:.6e}, {value:.6e}" for i, value in zip(index, padded))
        parts.append(f"pwl(time, {points})")
    return " + ".join(parts)


def source_deck(tables, nets, stop, white_step, flicker_step, flicker_cut, seed):
    """Phase estimate, seeded sources and the current into every ring node, as ngspice lines.

    Every source is a B source of time: trrandom's steps and a pwl source's
    corners are breakpoints, and ngspice stops with timestep too small where
    two of them nearly meet.
    """
    (a_pos, a_neg), (b_pos, b_neg) = tables["pair"]
    lines = [
        f"bquad_a quad_a 0 v = v({nets[a_pos]})-v({nets[a_neg]})",
        f"bquad_b quad_b 0 v = v({nets[b_pos]})-v({nets[b_neg]})",
        "btheta theta 0 v = " + angle_expression("v(quad_a)", "v(quad_b)"),
    ]
    white_count = int(math.ceil(stop / white_step)) + 2
    flicker_count = int(math.ceil(stop / flicker_step)) + 2
    rng = np.random.default_rng(seed)
    for node in RING_NODES:
        white = rng.standard_normal(white_count)
        lines.append(wrap_lines(f"bwhite_{node} white_{node} 0 v = {time_series(white_step, white)}"))
        parts = [f"v(white_{node})*pwl(v(theta), {pwl_table(tables['angle'], tables['nodes'][node]['white'])})"]
        for half in ("up", "down"):
            flicker = flicker_sequence(rng, flicker_count, flicker_step, flicker_cut)
            lines.append(wrap_lines(f"bflicker_{half}_{node} flicker_{half}_{node} 0 v = "
                                    f"{time_series(flicker_step, flicker)}"))
            parts.append(f"v(flicker_{half}_{node})*pwl(v(theta), "
                         f"{pwl_table(tables['angle'], tables['nodes'][node][half])})")
        # current from ground into the node, as the kicks
        lines.append(wrap_lines(f"bnoise_{node} 0 {nets[node]} i = " + " + ".join(parts)))
    return "\n".join(lines) + "\n"


def command_sources(args):
    estimate = load(args.estimate)
    table = read_table(args.start)
    nets = dict(item.split("=", 1) for item in args.nets.split(","))
    missing = [node for node in RING_NODES if node not in nets]
    if missing:
        raise NoiseError(f"--nets names no net for {', '.join(missing)}")
    tables = source_tables(table, estimate, args.vdd, args.white_step, args.boost)
    cut = args.flicker_cut_fraction * estimate["f0_hz"]
    with open(args.out, "w") as handle:
        handle.write(source_deck(tables, nets, args.stop, args.white_step, args.flicker_step, cut, args.seed))
    print(f"flicker_cut_hz = {cut:.6e}")
    print(f"quadrature = {'-'.join(tables['pair'][0])},{'-'.join(tables['pair'][1])}")


# the edges that the sources moved

def excess_periods(edges):
    """Period deviations of an edge sequence from its mean, and the mean period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 64:
        raise NoiseError(f"{len(edges)} edges, need 64 or more")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise NoiseError("edge times do not increase")
    mean = float(np.mean(periods))
    if np.any(np.abs(periods - mean) > 0.25 * mean):
        raise NoiseError("a period departs from the mean by over a quarter: a lost or extra edge")
    index = np.arange(len(periods))
    trend = np.polyval(np.polyfit(index, periods, 1), index)
    return periods - trend, mean


def period_spectrum(deviations, period):
    """One-sided Hann periodogram of the period deviations, s^2/Hz, without the lowest bins."""
    count = len(deviations)
    window = np.hanning(count)
    spectrum = np.fft.rfft(window * deviations)
    power = 2 * period / (count * np.mean(window**2)) * np.abs(spectrum) ** 2
    f = np.arange(len(power)) / (count * period)
    # the lowest bins hold the window's leakage of the trend taken out
    keep = slice(3, len(power) - 1)
    return f[keep], power[keep]


def flicker_shape(f, f0, cut):
    """Period-deviation density of S_x = 1/f^3, band-limited at cut."""
    f = np.asarray(f, dtype=float)
    return np.where(f <= cut, 4 * np.sin(math.pi * f / f0) ** 2 / f**3, 0.0)


def fit_time_noise(f, power, f0, cut, per_decade=10):
    """c_white and c_flicker of S_x = c_white/f^2 + c_flicker/f^3 from a period-deviation periodogram,
    with their covariance.

    White time noise gives period deviations of flat density 4 pi^2 c_white/f0^2
    (the aliases of 1/f^2 sum to that exactly), and flicker 4 sin^2(pi f/f0) c_flicker/f^3.
    The periodogram is averaged in bands spaced per_decade to the decade and
    fitted in relative error, each band weighted by its count of bins.
    """
    f = np.asarray(f, dtype=float)
    power = np.asarray(power, dtype=float)
    edges = np.logspace(math.log10(f[0]), math.log10(f[-1] * (1 + 1e-9)),
                        int(math.ceil(per_decade * math.log10(f[-1] / f[0]))) + 1)
    band = np.searchsorted(edges, f, side="right") - 1
    rows, observed, counts = [], [], []
    shape = flicker_shape(f, f0, cut)
    for index in np.unique(band):
        inside = band == index
        rows.append([1.0, float(np.mean(shape[inside]))])
        observed.append(float(np.mean(power[inside])))
        counts.append(int(np.count_nonzero(inside)))
    rows, observed, counts = np.array(rows), np.array(observed), np.array(counts)
    if np.count_nonzero(rows[:, 1] > 0) < 3 or np.count_nonzero(rows[:, 1] == 0) < 3:
        raise NoiseError("too few bands below and above the flicker cut for a fit")

    # iteratively reweighted least squares in relative error, each step
    # shortened until the model stays positive in every band
    coefficients = np.array([np.mean(observed[rows[:, 1] == 0]), 0.0])
    below = rows[:, 1] > 0
    coefficients[1] = max(float(np.mean((observed[below] - coefficients[0]) / rows[below, 1])),
                          1e-3 * coefficients[0] / float(np.max(rows[:, 1])))
    for _ in range(50):
        model = rows @ coefficients
        weight = counts / (HANN_BAND_VARIANCE * model**2)
        normal = rows.T @ (rows * weight[:, None])
        full = np.linalg.solve(normal, rows.T @ (observed * weight))
        target, step = full, 1.0
        while np.any(target <= 0) and step > 1e-6:
            step /= 2
            target = coefficients + step * (full - coefficients)
        if np.any(target <= 0):
            raise NoiseError("the fit finds no positive white and flicker parts")
        done = np.allclose(target, coefficients, rtol=1e-9)
        coefficients = target
        if done:
            break
    else:
        raise NoiseError("the noise fit does not converge")
    covariance = np.linalg.inv(normal)
    scale = f0**2 / (4 * math.pi**2)
    c_white, c_flicker = coefficients[0] * scale, coefficients[1]
    jacobian = np.diag([scale, 1.0])
    return c_white, c_flicker, jacobian @ covariance @ jacobian


def phase_noise_dbc(f0, c_white, c_flicker, offset):
    """L(offset) of S_x = c_white/f^2 + c_flicker/f^3, one-sided, in dBc/Hz."""
    return 10 * math.log10((2 * math.pi * f0) ** 2 / 2 * (c_white / offset**2 + c_flicker / offset**3))


def phase_noise_sigma_db(c_white, c_flicker, covariance, offset):
    gradient = np.array([1 / offset**2, 1 / offset**3])
    value = c_white / offset**2 + c_flicker / offset**3
    return float(10 / math.log(10) * math.sqrt(gradient @ covariance @ gradient) / value)


def figure_of_merit(phase_noise, f0, offset, power_w):
    if power_w <= 0:
        raise NoiseError("supply power must be positive")
    return phase_noise - 20 * math.log10(f0 / offset) + 10 * math.log10(power_w / 1e-3)


def mean_supply_power(t, current, vdd, start, stop):
    """Mean of vdd times the supply current over start..stop, by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise NoiseError("no supply current samples in the window")
    ti, ii = t[inside], current[inside]
    power = vdd * float(np.sum(np.diff(ti) * (ii[1:] + ii[:-1]) / 2) / (ti[-1] - ti[0]))
    if power <= 0:
        raise NoiseError(f"supply power {power:.3g} W is not positive; is the source's current sign right?")
    return power


def transient_noise(record_path, estimate_path, vdd, settle, stop, boost, cut_fraction, supply,
                    offsets=(1e6, 10e6)):
    estimate = load(estimate_path)
    table = read_table(record_path)
    t = next(iter(table.values()))
    if supply not in table:
        raise NoiseError(f"{record_path}: no column {supply}")
    if t[-1] < stop * (1 - 1e-9):
        raise NoiseError(f"{record_path}: the record ends at {t[-1]:.6e} s, before the run's stop at {stop:.6e} s")
    if stop <= settle:
        raise NoiseError("the run stops before the settling time")
    edges = rising(t, column(table, "outp"), vdd / 2)
    edges = edges[edges >= settle]
    deviations, period = excess_periods(edges)
    f0 = 1 / period
    cut = cut_fraction * estimate["f0_hz"]
    f, power = period_spectrum(deviations, period)
    c_white, boosted, covariance = fit_time_noise(f, power, f0, cut)
    c_flicker = boosted / boost**2
    covariance = covariance * np.array([[1, 1 / boost**2], [1 / boost**2, 1 / boost**4]])
    power_w = mean_supply_power(t, table[supply], vdd, edges[0], edges[-1])

    result = {
        "kind": "ring_noise_transient",
        "f0_hz": f0,
        "power_w": power_w,
        "edges": len(edges),
        "window_s": float(edges[-1] - edges[0]),
        "lowest_offset_hz": float(f[0]),
        "flicker_boost": boost,
        "flicker_cut_hz": cut,
        "transient": {"c_white": c_white, "c_flicker": c_flicker,
                      "c_white_sigma": math.sqrt(covariance[0, 0]),
                      "c_flicker_sigma": math.sqrt(covariance[1, 1])},
        "estimate": {"f0_hz": estimate["f0_hz"], "c_white": estimate["c_white"],
                     "c_flicker": estimate["c_flicker"]},
    }
    for offset in offsets:
        key = f"{offset / 1e6:g}mhz"
        measured = phase_noise_dbc(f0, c_white, c_flicker, offset)
        predicted = phase_noise_dbc(estimate["f0_hz"], estimate["c_white"], estimate["c_flicker"], offset)
        result["transient"][f"l_{key}_dbc"] = measured
        result["transient"][f"l_{key}_sigma_db"] = phase_noise_sigma_db(c_white, c_flicker, covariance, offset)
        result["estimate"][f"l_{key}_dbc"] = predicted
        result[f"difference_{key}_db"] = predicted - measured
    key = f"{offsets[0] / 1e6:g}mhz"
    result["transient"][f"fom_{key}_db"] = figure_of_merit(
        result["transient"][f"l_{key}_dbc"], f0, offsets[0], power_w)
    result["estimate"][f"fom_{key}_db"] = figure_of_merit(
        result["estimate"][f"l_{key}_dbc"], estimate["f0_hz"], offsets[0], power_w)
    return result


def command_transient(args):
    result = transient_noise(args.record, args.estimate, args.vdd, args.settle, args.stop, args.boost,
                             args.flicker_cut_fraction, args.supply)
    result["cpu_s"] = args.cpu
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=1)
    transient, estimate = result["transient"], result["estimate"]
    print(f"f0_ghz = {result['f0_hz'] / 1e9:.5f}")
    print(f"estimate_f0_ghz = {estimate['f0_hz'] / 1e9:.5f}")
    print(f"power_mw = {result['power_w'] * 1e3:.4f}")
    print(f"edges = {result['edges']}")
    print(f"lowest_offset_mhz = {result['lowest_offset_hz'] / 1e6:.3f}")
    for side, data in (("estimate", estimate), ("transient", transient)):
        print(f"{side}_c_white = {data['c_white']:.4e}")
        print(f"{side}_c_flicker = {data['c_flicker']:.4e}")
    print(f"transient_c_white_sigma = {transient['c_white_sigma']:.3e}")
    print(f"transient_c_flicker_sigma = {transient['c_flicker_sigma']:.3e}")
    for key in ("1mhz", "10mhz"):
        print(f"estimate_l_{key}_dbc = {estimate[f'l_{key}_dbc']:.2f}")
        print(f"transient_l_{key}_dbc = {transient[f'l_{key}_dbc']:.2f}")
        print(f"transient_l_{key}_sigma_db = {transient[f'l_{key}_sigma_db']:.2f}")
        print(f"difference_{key}_db = {result[f'difference_{key}_db']:.2f}")
    print(f"estimate_fom_1mhz_db = {estimate['fom_1mhz_db']:.2f}")
    print(f"transient_fom_1mhz_db = {transient['fom_1mhz_db']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring_noise.py")
    commands = parser.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("plan", help="period and bias points of a free-running start")
    plan.add_argument("start")
    plan.add_argument("--vdd", type=float, required=True)
    plan.add_argument("--points", type=int, default=16)
    plan.add_argument("--nodes", required=True)
    plan.add_argument("--out", required=True)
    plan.set_defaults(run=command_plan)

    ring = commands.add_parser("ring", help="isf, noise fits and the ring's time-error coefficients")
    ring.add_argument("--free", required=True)
    ring.add_argument("--kicks", required=True)
    ring.add_argument("--kicked", nargs="+", required=True)
    ring.add_argument("--bias", required=True)
    ring.add_argument("--noise", nargs="+", required=True)
    ring.add_argument("--vdd", type=float, required=True)
    ring.add_argument("--band", type=int, required=True)
    ring.add_argument("--coarse", type=int, required=True)
    ring.add_argument("--fine", type=int, required=True)
    ring.add_argument("--cpu", type=float, default=0.0)
    ring.add_argument("--out", required=True)
    ring.set_defaults(run=command_ring)

    sources = commands.add_parser("sources", help="seeded noise sources of the ring, sized from the estimate")
    transient = commands.add_parser("transient", help="phase noise of the noisy transient against the estimate")
    for command in (sources, transient):
        command.add_argument("--estimate", required=True)
        command.add_argument("--vdd", type=float, required=True)
        command.add_argument("--stop", type=float, required=True, help="end of the transient")
        command.add_argument("--flicker-cut-fraction", type=float, required=True, help="of the estimate's f0")
        command.add_argument("--boost", type=float, required=True, help="flicker amplitude scale")
        command.add_argument("--out", required=True)
    sources.add_argument("--start", required=True)
    sources.add_argument("--nets", required=True, help="node=net pairs, comma-separated")
    sources.add_argument("--seed", type=int, required=True)
    sources.add_argument("--white-step", type=float, required=True)
    sources.add_argument("--flicker-step", type=float, required=True)
    sources.set_defaults(run=command_sources)
    transient.add_argument("--record", required=True)
    transient.add_argument("--settle", type=float, required=True)
    transient.add_argument("--supply", required=True, help="column of the ring's supply current")
    transient.add_argument("--cpu", type=float, default=0.0)
    transient.set_defaults(run=command_transient)

    trip = commands.add_parser("trip", help="trip points of the reference path's inverters")
    trip.add_argument("sweep")
    trip.set_defaults(run=command_trip)

    reference = commands.add_parser("reference", help="white time error per edge of the reference path")
    reference.add_argument("--noise", required=True)
    reference.add_argument("--edges", required=True)
    reference.add_argument("--stages", nargs="+", required=True)
    reference.add_argument("--vdd", type=float, required=True)
    reference.add_argument("--start", type=float, required=True, help="first time read, after the start from rest")
    reference.add_argument("--cpu", type=float, default=0.0)
    reference.add_argument("--out", required=True)
    reference.set_defaults(run=command_reference)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except NoiseError as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
