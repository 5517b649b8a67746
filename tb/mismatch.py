#!/usr/bin/env python3
import argparse
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def _load(name):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = _load("measure")
output = _load("output")
refloss = _load("refloss")
MeasureError = measure.MeasureError

CELLS = ("phase", "retime", "retime_set", "tspc", "gate", "loss")

# the logic's output cells and clock-to-output, as in the loop deck
LOGIC_OHMS = 1e3
LOGIC_EDGE = 15e-12
LOGIC_DELAY = 200e-12
# edges of the ideal clocks that drive the register of the phase bench
IDEAL_EDGE = 10e-12
# edges of the divider stage that drives clk_mod's buffer
DIVIDER_EDGE = 15e-12
JUNCTION = "asej={a:.4g} adej={a:.4g} psej={p:.4g} pdej={p:.4g}"


def fins(count):
    return "nfin={n} l=20n ".format(n=count) + JUNCTION.format(a=4.59e-16 * count, p=8.8e-08 * count)


# product devices picked by name from a hand-written level, nodes renamed

def picked(path, subckt, prefixes, rename):
    subckts = output.read_subckts(Path(path).read_text())
    if subckt not in subckts:
        raise MeasureError(f"{path}: no subcircuit {subckt}")
    _, body = subckts[subckt]
    lines = []
    for fields in body:
        name = fields[0].lower()
        if not any(name.startswith(prefix) for prefix in prefixes):
            continue
        count = output._node_count(fields)
        nodes = [rename.get(node.lower(), node.lower()) for node in fields[1:1 + count]]
        lines.append(" ".join([fields[0]] + nodes + fields[1 + count:]))
    found = {prefix for prefix in prefixes if any(line.lower().startswith(prefix) for line in lines)}
    missing = sorted(set(prefixes) - found)
    if missing:
        raise MeasureError(f"{path}: {subckt} has no element named {', '.join(missing)}*")
    return lines


def trip(node, count=1):
    return [f"Ntrip_{node}p {node} {node} vdd vdd pmos_lvt {fins(count)}",
            f"Ntrip_{node}n {node} {node} vss vss nmos_lvt {fins(count)}"]


def wire(*nets):
    return [f"cw_{net} {net} vss {{cwire*cap_scale}}" for net in nets]


# one sample of each cell with its clock and data drivers; trip devices copy
# the offsets of the inverter that reads the held node, with input and output
# joined, so that they settle at its trip point

def phase_sample():
    lines = picked(ROOT / "spice" / "dco.sp", "dco", ["nmaster_", "nslave_", "cw_clk_master", "cw_master_",
                                                      "cw_clk_slave", "cw_slave_"], {"rst_n": "vdd"})
    lines += [
        "xflop d clk_master clk_master_b clk_slave clk_slave_b q vdd vss phase_ff",
        "xdata dl rclk rclkb vss d vdd vss retime_ff",
        f"rlogic ld dl {LOGIC_OHMS:g}",
        "xdrive q ud udb vdd vss unit_drv",
        # gates of the other fifteen flops, at full channel charge
        f"Nload_master vss clk_master vss vss nmos_lvt {fins(15)}",
        f"Nload_master_b vdd clk_master_b vdd vdd pmos_lvt {fins(15)}",
        f"Nload_slave vss clk_slave vss vss nmos_lvt {fins(15)}",
        f"Nload_slave_b vdd clk_slave_b vdd vdd pmos_lvt {fins(15)}",
    ]
    lines += trip("trip") + wire("dl", "d", "q", "ud", "udb")
    return {
        "ports": "p1 p3 n3 rclk rclkb ld vdd vss",
        "lines": lines,
        "copies": {"ntrip_tripp": "xflop.n2", "ntrip_tripn": "xflop.n3"},
    }


def retime_sample(cell):
    lines = picked(ROOT / "spice" / "div16.sp", "div16", ["nd8_"], {"div8": "clk_mod"})
    lines += picked(ROOT / "spice" / "retime_reg.sp", "retime_reg", ["nclk_", "cw_clk", "cw_nand"], {"rst_n": "vdd"})
    reset = "vss" if cell == "retime_ff" else "vdd"
    lines += [
        f"xflop d clk clkb {reset} q vdd vss {cell}",
        f"rlogic ld d {LOGIC_OHMS:g}",
        # gates of the other 24 flops
        f"Nload_clk vss clk vss vss nmos_lvt {fins(24)}",
        f"Nload_clkb vss clkb vss vss nmos_lvt {fins(24)}",
        f"Nload_clkb_p vdd clkb vdd vdd pmos_lvt {fins(24)}",
    ]
    lines += trip("trip_m") + trip("trip_s") + wire("clk_mod", "d", "q")
    return {
        "ports": "qb3 ld vdd vss",
        "lines": lines,
        "copies": {"ntrip_trip_mp": "xflop.n2", "ntrip_trip_mn": "xflop.n3",
                   "ntrip_trip_sp": "xflop.n5", "ntrip_trip_sn": "xflop.n6"},
    }


def tspc_sample():
    lines = picked(ROOT / "spice" / "div16.sp", "div16", ["nin_"], {"clk": "ring"})
    lines += [
        "x1 ck q1 qb1 vdd vss tspc_div2",
        "x2 q1 q2 qb2 vdd vss tspc_div2",
        # clock gates of the third stage and the div4 tap's first inverter
        f"Nload_q2p vdd q2 vdd vdd pmos_lvt {fins(3)}",
        f"Nload_q2n vss q2 vss vss nmos_lvt {fins(3)}",
    ]
    lines += trip("trip_1") + trip("trip_2") + wire("ck", "q1", "qb1", "q2", "qb2")
    return {
        "ports": "ring vdd vss",
        "lines": lines,
        "copies": {"ntrip_trip_1p": "x1.n10", "ntrip_trip_1n": "x1.n11", "ntrip_trip_2p": "x2.n10", "ntrip_trip_2n": "x2.n11"},
    }


def gate_sample():
    lines = [
        "xbp outp bp vdd vss ref_buf",
        "xbn outn bn vdd vss ref_buf",
        "xgate bp bn en gp gn vdd vss clk_gate",
        f"rlogic len en {LOGIC_OHMS:g}",
        # the output buffer's input gates
        f"Nload_gpp vdd gp vdd vdd pmos_lvt {fins(4)}",
        f"Nload_gpn vss gp vss vss nmos_lvt {fins(4)}",
        f"Nload_gnp vdd gn vdd vdd pmos_lvt {fins(4)}",
        f"Nload_gnn vss gn vss vss nmos_lvt {fins(4)}",
    ]
    lines += trip("trip", 2) + wire("bp", "bn", "en", "gp", "gn")
    return {
        "ports": "outp outn len vdd vss",
        "lines": lines,
        "copies": {"ntrip_tripp": "xgate.n3", "ntrip_tripn": "xgate.n4"},
    }


# the reference-loss detector on a shared reference with ref_b's edges; the
# ref_buf stage ahead of it moves an edge by picoseconds against ramps of
# nanoseconds, so the detector's own input inverter is the drawn input stage
def loss_sample():
    lines = ["xloss ref lost vdd vss ref_loss", "clogic lost vss {1f*cap_scale}"] + wire("lost")
    return {"ports": "ref vdd vss", "lines": lines, "copies": {}}


def sample_of(cell):
    if cell == "phase":
        return phase_sample()
    if cell == "retime":
        return retime_sample("retime_ff")
    if cell == "retime_set":
        return retime_sample("retime_ff_set")
    if cell == "tspc":
        return tspc_sample()
    if cell == "gate":
        return gate_sample()
    if cell == "loss":
        return loss_sample()
    raise MeasureError(f"unknown cell {cell}")


# stimulus, windows and checks of each cell's bench

def pulse(name, node, low, high, start, ramp, width, period):
    return (f"v{name} {node} 0 pulse({low} {high} {start:.6e} {ramp:.6e} {ramp:.6e} "
            f"{width:.6e} {period:.6e})")


def pwl_levels(name, node, first, changes, ramp):
    points = [f"0 {first}"]
    level = first
    for time, value in changes:
        points.append(f"{time:.6e} {level} {time + ramp:.6e} {value}")
        level = value
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def level(bit):
    return "{vdd}" if bit else "0"


# ring phases as trapezoids crossing half supply at the ring's phase, with
# 10-90% edges of fraction of the period
def ring_phase(name, node, period, fraction, rise_at, inverted=False):
    ramp = fraction * period / 0.8
    start = (rise_at - ramp / 2) % period
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return pulse(name, node, low, high, start, ramp, period / 2 - ramp, period)


def stimulus(cell, period, fraction):
    """sources, stop time and the windows to judge; period is the ring's for
    phase, gate and tspc, and clk_mod's for the retiming flops"""
    values = [0, 1, 0]
    if cell == "phase":
        # p2 rises at start + k period and the master opens 5/8 of a period
        # after it. The register's slave opens a quarter period before that,
        # about the latest phase the dco bench reads (0.39 of a period after
        # p2 rises at ss), and its master was open for two and a half ring
        # periods before, as it is for over half a clk_mod period in the loop
        values = [0, 1, 1, 1, 0]
        start = period / 2
        lines = [
            ring_phase("p1", "p1", period, fraction, start - period / 8),
            ring_phase("p3", "p3", period, fraction, start + period / 8),
            ring_phase("n3", "n3", period, fraction, start + period / 8, inverted=True),
        ]
        opens = [start + (k + 5 / 8) * period for k in range(len(values))]
        lead = period / 4
        first = opens[1] - lead
        second = opens[4] - lead
        reopen = first + period / 2
        master = [(first, "0"), (reopen, "{vdd}"), (second, "0")]
        lines.append(pwl_levels("rclk", "rclk", "{vdd}", [(time - IDEAL_EDGE / 2, value) for time, value in master],
                                IDEAL_EDGE))
        slave = [(time - IDEAL_EDGE / 2, "0" if value != "0" else "{vdd}") for time, value in master]
        lines.append(pwl_levels("rclkb", "rclkb", "0", slave, IDEAL_EDGE))
        lines.append(pwl_levels("ld", "ld", level(0), [(start, level(1)), (reopen + 20e-12, level(0))], LOGIC_EDGE))
        closes = [time + period / 4 for time in opens]
        windows = [{"node": "xs{k}.xflop.m", "trip": "xs{k}.trip", "clock": "xs{k}.clk_master",
                    "close": "fall", "period": period, "times": closes[1:], "values": values[1:]}]
        outputs = [{"node": "xs{k}.q", "times": [time + period * 15 / 16 for time in opens[1:]], "values": values[1:]}]
        stop = opens[-1] + 1.1 * period
        ports = "p1 p3 n3 rclk rclkb ld vdd 0"
    elif cell in ("retime", "retime_set"):
        # clk_mod rises at start + k period, the logic's output moves 200 ps
        # later and the register takes it on the fall; the slave holds d
        # inverted. The run starts from every node at 0, so the first capture
        # is a change to 1
        values = [0, 1, 0]
        start = -0.7 * period
        rises = [start + k * period for k in range(len(values))]
        lines = [pulse("qb3", "qb3", "{vdd}", "0", rises[1] - DIVIDER_EDGE / 2, DIVIDER_EDGE,
                       period / 2 - DIVIDER_EDGE, period)]
        changes = [(time + LOGIC_DELAY, level(value)) for time, value in zip(rises[1:], values[1:])]
        lines.append(pwl_levels("ld", "ld", level(values[0]), changes, LOGIC_EDGE))
        falls = [time + period / 2 for time in rises]
        windows = [
            {"node": "xs{k}.xflop.m", "trip": "xs{k}.trip_m", "clock": "xs{k}.clk",
             "close": "fall", "period": period, "times": falls[1:], "values": values[1:]},
            {"node": "xs{k}.xflop.s", "trip": "xs{k}.trip_s", "clock": "xs{k}.clkb",
             "close": "fall", "period": period, "times": [time + period for time in rises[1:]],
             "values": [1 - value for value in values[1:]]},
        ]
        outputs = [{"node": "xs{k}.q", "times": [time + 0.9 * period for time in falls[1:]], "values": values[1:]}]
        stop = falls[-1] + period
        ports = "qb3 ld vdd 0"
    elif cell == "tspc":
        # every fall of the stage's clock ends an evaluation, and each stage
        # must hold the other value at each next hold
        start = period / 2
        count = 6
        lines = [ring_phase("ring", "ring", period, fraction, start)]
        windows = [
            {"node": "xs{k}.qb1", "trip": "xs{k}.trip_1", "clock": "xs{k}.ck", "close": "fall",
             "period": period, "after": start + 1.75 * period, "count": count - 2, "values": "toggle"},
            {"node": "xs{k}.qb2", "trip": "xs{k}.trip_2", "clock": "xs{k}.q1", "close": "fall",
             "period": 2 * period, "after": start + 1.75 * period, "count": (count - 2) // 2, "values": "toggle"},
        ]
        outputs = []
        stop = start + (count + 0.6) * period
        ports = "ring vdd 0"
    elif cell == "gate":
        # outp rises at start + k period and the latch shuts on bp's rise; the
        # enable moves as the latch opens before the capture
        start = period
        lines = [
            ring_phase("outp", "outp", period, fraction, start),
            ring_phase("outn", "outn", period, fraction, start, inverted=True),
        ]
        closes = [start + k * period for k in range(len(values))]
        changes = [(time - period / 2 - LOGIC_EDGE / 2, level(value)) for time, value in zip(closes[1:], values[1:])]
        lines.append(pwl_levels("len", "len", level(values[0]), changes, LOGIC_EDGE))
        windows = [{"node": "xs{k}.xgate.m", "trip": "xs{k}.trip", "clock": "xs{k}.bp",
                    "close": "rise", "period": period, "times": closes[1:], "values": values[1:]}]
        outputs = [{"node": "xs{k}.xgate.q", "times": [time + period / 4 for time in closes[1:]],
                    "values": values[1:]}]
        stop = closes[-1] + 0.9 * period
        ports = "outp outn len vdd 0"
    elif cell == "loss":
        lines, stop = loss_source(period, fraction)
        windows = []
        outputs = []
        ports = "ref vdd 0"
    else:
        raise MeasureError(f"unknown cell {cell}")
    return lines, ports, stop, windows, outputs


# the reference runs with each level held for the longest time it can hold
# (0.52 of period), stops low, returns, stops high and returns; each stop
# lasts past the flag's deadline, so a late flag is still read
LOSS_HOLDS = {"low": 26e-9, "high": 27.7e-9}


def loss_levels(period):
    longest = 0.52 * period
    shortest = period - longest
    return [(0, 1e-9), (1, shortest), (0, longest), (1, longest), (0, LOSS_HOLDS["low"]),
            (1, shortest), (0, longest), (1, LOSS_HOLDS["high"]), (0, longest), (1, 1e-9)]


def loss_source(period, fraction):
    ramp = fraction * period / 0.8
    time = 0.0
    changes = []
    for value, hold in loss_levels(period):
        if changes or value:
            changes.append((time - ramp / 2, level(value)))
        time += hold
    return [pwl_levels("ref", "ref", level(0), changes, ramp)], time


def deck(cell, samples, seed, period, fraction, cells_text, step):
    if samples < 2:
        raise MeasureError("need at least two samples for a spread")
    if not 0 < fraction < 0.5:
        raise MeasureError(f"edge fraction {fraction} is not between 0 and 0.5")
    sample = sample_of(cell)
    library = f".subckt {cell}_sample {sample['ports']}\n" + "\n".join(sample["lines"]) + "\n.ends\n"
    lines, ports, stop, windows, outputs = stimulus(cell, period, fraction)

    top = [f"mismatch bench, {cell}, {samples} samples, seed {seed}", ".include header.spice", "vdd vdd 0 {vdd}"]
    top += lines
    # sample 0 is the reference, drawn with no offset
    for k in range(samples + 1):
        top.append(f"xs{k} {ports} {cell}_sample")
    text, devices = output.flatten("\n".join(top), [cells_text, library], seed)

    names = {name: offset for name, _, offset in devices}
    edited = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] != "n":
            edited.append(line)
            continue
        name = fields[0]
        sample_name, _, inner = name[2:].partition(".")
        if sample_name == "xs0":
            fields = [field for field in fields if not field.startswith("delvtrand=")]
        elif inner in sample["copies"]:
            target = f"n.{sample_name}.{sample['copies'][inner]}"
            if target not in names:
                raise MeasureError(f"trip device {name} copies {target}, which is not in the deck")
            fields = [field for field in fields if not field.startswith("delvtrand=")]
            fields.append(f"delvtrand={{{names[target]:.6f}*vt_sigma}}")
        edited.append(" ".join(fields))

    saves = {"ref"} if cell == "loss" else set()
    saves.update(f"xs{k}.lost" for k in range(samples + 1) if cell == "loss")
    for window in windows:
        for key in ("node", "trip", "clock"):
            saves.update(window[key].format(k=k) for k in range(samples + 1))
    for check in outputs:
        saves.update(check["node"].format(k=k) for k in range(samples + 1))
    vectors = " ".join(f"v({node})" for node in sorted(saves))

    edited += [
        ".options method=trap klu",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
        f".save {vectors}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {{name}}.txt {vectors}",
        "rusage time",
        ".endc",
        ".end",
    ]
    plan = {"cell": cell, "samples": samples, "seed": seed, "period": period, "fraction": fraction,
            "stop": stop, "windows": windows, "outputs": outputs,
            "devices": len(devices), "sample_devices": len(devices) // (samples + 1)}
    return "\n".join(edited) + "\n", plan


# margins

def window_margins(t, node, trip, clock, window, vdd):
    """least margin of a held node against its reader's trip point over each
    hold, from the sample's own closing clock edge to its next opening edge.
    A hold is placed by a nominal close time, taken within a quarter of the
    clock's period, or as one of the first count closes after a time; a hold
    whose clock never closes there is failed at -vdd. A value of None is
    taken as the side the node holds on"""
    close = window["close"]
    opening = "rise" if close == "fall" else "fall"
    closes = measure.crossings(t, clock, vdd / 2, close)
    opens = measure.crossings(t, clock, vdd / 2, opening)
    if "times" in window:
        found = []
        for nominal in window["times"]:
            near = closes[np.abs(closes - nominal) < window["period"] / 4]
            found.append(near[0] if len(near) == 1 else None)
        values = window["values"]
    else:
        later = list(closes[closes > window["after"]][:window["count"]])
        found = later + [None] * (window["count"] - len(later))
        values = [None] * window["count"]
    margins = []
    sides = []
    for start, value in zip(found, values):
        if start is None:
            margins.append(-vdd)
            sides.append(None)
            continue
        after = opens[opens > start]
        end = after[0] if len(after) else t[-1]
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the hold from {start:.6g} s holds fewer than two samples of the record")
        distance = node[inside] - trip[inside]
        if value is None:
            value = 1 if np.mean(distance) > 0 else 0
        sides.append(value)
        margins.append(float(np.min(distance if value else -distance)))
    return margins, sides


# the detector's failures and margins: a flag while the reference runs, no
# clear after its return, a trip no longer than the longest running level, or
# a flag later than 8 periods at 300 MHz after the last rising edge, which
# for a stop low follows a high of 0.52 of that period
def loss_bounds():
    last_high = 0.52 / 300e6
    return {"low": (refloss.LONGEST_LEVEL, refloss.DEADLINE - last_high),
            "high": (refloss.LONGEST_LEVEL, refloss.DEADLINE)}


def judge_loss(table, plan, vdd):
    t = measure.time_column(table)
    samples = plan["samples"]
    edges, found = refloss.stops(t, measure.column(table, "v(ref)"), vdd, plan["period"], ("low", "high"))
    bounds = loss_bounds()
    trips = {"low": np.zeros(samples + 1), "high": np.zeros(samples + 1)}
    failed = np.zeros(samples + 1, dtype=bool)
    for k in range(samples + 1):
        events = refloss.flag_events(t, measure.column(table, f"v(xs{k}.lost)"), vdd, edges, found)
        if not events["cleared"] or events["false_trips"]:
            failed[k] = True
        for stop, event in zip(found, events["stops"]):
            level = stop["level"]
            low, high = bounds[level]
            if event["high_at_stop"] or event["trip_s"] is None or event["clear_s"] is None:
                failed[k] = True
            # a flag that does not come is counted at the stop's end, past its deadline
            trip = stop["back"] - stop["last"] if event["trip_s"] is None else event["trip_s"]
            trips[level][k] = trip
            if not low < trip <= high:
                failed[k] = True
    if failed[0]:
        raise MeasureError("the reference sample, with no offset, fails")

    worst = None
    for level in ("low", "high"):
        low, high = bounds[level]
        drawn = trips[level][1:]
        for side, margins, nominal in (("above_level", drawn - low, trips[level][0] - low),
                                       ("before_deadline", high - drawn, high - trips[level][0])):
            spread = float(np.std(margins, ddof=1))
            mean = float(np.mean(margins))
            sigma = mean / spread if spread > 0 else math.inf
            if worst is None or sigma < worst[1]:
                worst = (f"{level}_{side}", sigma, mean, spread, float(nominal), float(np.min(margins)))
    name, sigma, mean, spread, nominal, least = worst
    figures = {
        "failures": int(np.count_nonzero(failed[1:])),
        "samples": samples,
        "margin_sigma": sigma,
        "margin_mean_ns": 1e9 * mean,
        "margin_spread_ns": 1e9 * spread,
        "margin_least_ns": 1e9 * least,
        "margin_nominal_ns": 1e9 * nominal,
        "worst_event": name,
        "events": 4,
    }
    for level in ("low", "high"):
        drawn = trips[level][1:]
        figures[f"trip_{level}_mean_ns"] = 1e9 * float(np.mean(drawn))
        figures[f"trip_{level}_spread_ns"] = 1e9 * float(np.std(drawn, ddof=1))
        figures[f"trip_{level}_nominal_ns"] = 1e9 * float(trips[level][0])
    return figures


def judge(table, plan, vdd):
    if plan["cell"] == "loss":
        return judge_loss(table, plan, vdd)
    t = measure.time_column(table)
    samples = plan["samples"]
    events = {}
    failed = np.zeros(samples + 1, dtype=bool)
    for window in plan["windows"]:
        toggle = window["values"] == "toggle"
        per_sample = []
        for k in range(samples + 1):
            node = measure.column(table, f"v({window['node'].format(k=k)})")
            trip = measure.column(table, f"v({window['trip'].format(k=k)})")
            clock = measure.column(table, f"v({window['clock'].format(k=k)})")
            margins, sides = window_margins(t, node, trip, clock, window, vdd)
            # a divider stage may start on either phase, so it must only
            # alternate from each hold to the next
            if toggle and any(a == b for a, b in zip(sides, sides[1:])):
                failed[k] = True
            per_sample.append(margins)
        per_sample = np.array(per_sample)
        for event in range(per_sample.shape[1]):
            events[f"{window['node'].format(k='')}#{event}"] = per_sample[:, event]
        failed |= np.any(per_sample <= 0, axis=1)

    for check in plan["outputs"]:
        for k in range(samples + 1):
            v = measure.column(table, f"v({check['node'].format(k=k)})")
            for time, value in zip(check["times"], check["values"]):
                if time > t[-1]:
                    raise MeasureError(f"output check at {time:.6g} s is past the record's end")
                if (np.interp(time, t, v) > vdd / 2) != bool(value):
                    failed[k] = True

    if failed[0]:
        raise MeasureError("the reference sample, with no offset, fails")
    worst = None
    for name, margins in events.items():
        drawn = margins[1:]
        spread = float(np.std(drawn, ddof=1))
        mean = float(np.mean(drawn))
        sigma = mean / spread if spread > 0 else math.inf
        if worst is None or sigma < worst[1]:
            worst = (name, sigma, mean, spread, float(margins[0]), float(np.min(drawn)))
    name, sigma, mean, spread, nominal, least = worst
    return {
        "failures": int(np.count_nonzero(failed[1:])),
        "samples": samples,
        "margin_sigma": sigma,
        "margin_mean_mv": 1e3 * mean,
        "margin_spread_mv": 1e3 * spread,
        "margin_least_mv": 1e3 * least,
        "margin_nominal_mv": 1e3 * nominal,
        "worst_event": name.replace("xs.", ""),
        "events": len(events),
    }


# the ring at the search's top code: period and the slower of its mean 10-90%
# rise and fall, as a fraction of the period
def ring_edges(t, v, vdd, t0):
    keep = t >= t0
    t, v = t[keep], v[keep]
    rises = measure.crossings(t, v, vdd / 2, "rise")
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edges after {t0:.6g} s, need three")
    period = float(np.mean(np.diff(rises)))
    try:
        times = measure.edge_spans(t, v, vdd, within=period / 2, minimum=2)
    except MeasureError as error:
        raise MeasureError(f"{error} after {t0:.6g} s") from None
    return {
        "period_ps": period * 1e12,
        "freq_ghz": 1e-9 / period,
        "rise_ps": times["rise"] * 1e12,
        "fall_ps": times["fall"] * 1e12,
        "fraction": max(times.values()) / period,
    }


# command line

def _ring(args):
    table = measure.read_table(args.data)
    return ring_edges(measure.time_column(table), measure.column(table, args.clock), args.vdd, args.t0)


def _deck(args):
    try:
        cells_text = Path(args.cells).read_text()
    except OSError as error:
        raise MeasureError(f"{args.cells}: cannot read: {error.strerror}") from error
    text, plan = deck(args.cell, args.samples, args.seed, args.period, args.fraction, cells_text, args.step)
    Path(args.out).write_text(text.replace("{name}", Path(args.out).stem))
    Path(args.plan).write_text(json.dumps(plan, indent=1))
    return {"devices": plan["devices"], "sample_devices": plan["sample_devices"], "stop_ns": plan["stop"] * 1e9}


def _judge(args):
    try:
        plan = json.loads(Path(args.plan).read_text())
    except OSError as error:
        raise MeasureError(f"{args.plan}: cannot read: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{args.plan}: not a plan: {error}") from error
    for key in ("cell", "samples", "period", "windows", "outputs"):
        if key not in plan:
            raise MeasureError(f"{args.plan}: no {key}")
    return judge(measure.read_table(args.data), plan, args.vdd)


def _parser():
    parser = argparse.ArgumentParser(description="clocked cells under threshold mismatch")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write one deck of many samples of a cell")
    write.add_argument("--cell", choices=CELLS, required=True)
    write.add_argument("--samples", type=int, required=True)
    write.add_argument("--seed", type=int, required=True)
    write.add_argument("--period", type=float, required=True, help="ring period, clk_mod's for the retiming flops or the reference's for the loss detector")
    write.add_argument("--fraction", type=float, required=True, help="10-90%% edge of the ring phases over the period")
    write.add_argument("--step", type=float, default=2e-12)
    write.add_argument("--cells", required=True, help="netlist of the leaf cells")
    write.add_argument("--out", required=True)
    write.add_argument("--plan", required=True)
    write.set_defaults(run=_deck)
    ring = commands.add_parser("ring", help="period and edges of a ring record")
    ring.add_argument("--data", required=True)
    ring.add_argument("--clock", required=True)
    ring.add_argument("--vdd", type=float, required=True)
    ring.add_argument("--t0", type=float, required=True)
    ring.set_defaults(run=_ring)
    read = commands.add_parser("judge", help="failures and margin of one deck's record")
    read.add_argument("--data", required=True)
    read.add_argument("--plan", required=True)
    read.add_argument("--vdd", type=float, required=True)
    read.set_defaults(run=_judge)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    return measure.report("mismatch", lambda: args.run(args))


if __name__ == "__main__":
    sys.exit(main())
