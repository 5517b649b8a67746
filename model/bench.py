#!/usr/bin/env python3
"""Phase-domain model of the PLL around its RTL, and the figures it gives."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

MODEL = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
sys.path.insert(0, str(MODEL.parent / "tb"))

import ring  # noqa: E402
import run  # noqa: E402
import settle  # noqa: E402
import transfer  # noqa: E402
from measure import MeasureError, dither_jitter, phase_errors  # noqa: E402

FRACTION = 1 << 16
TARGET_HZ = 4e9
RATIO = 16
FINE_MID = 7
UNIT_SPAN = 3
STEP_SPAN = 4

# divider delay from clk_mod to fb and the register's clock-to-output with
# its driver, from the loop bench's characterisation at tt (17 and about 30 ps)
FB_DELAY = 17e-12
APPLY_DELAY = 30e-12
# mean lag of div4 after the clk_mod edges from the divider's sampling sweep at
# tt (make divider_sweep, 20.8 ps; 31.7 ps at ss and 13.7 ps at ff)
DIV4_LAG = 20.8e-12
RING_START = 0.35e-9
# the reference-loss detector's trip and clear times at tt, from the refloss
# bench (tclsh scripts/refloss_bench.tcl -corner tt on commit a33fefb:
# 8.92 and 9.27 ns, 0.42 ns); the settling step's reference never stops, so
# they only have to be the detector's own
REF_LOSS = {"trip_low_s": 8.92e-9, "trip_high_s": 9.27e-9, "clear_s": 0.42e-9}

# tracking gear shifts of the logic, and the updates of its settling step at
# four times those gains after every load of the integral
TRACK_KP_SHIFT = 5
TRACK_KI_SHIFT = 11
SETTLE_UPDATES = 256
# thermometer mode never takes kp below 1/2, since its rounded code moves only
# when the sum crosses half a unit
THERM_KP_SHIFT = 1

# histogram bin at the detector's threshold for its gain
GAIN_BIN = 0.25e-12

# jitter transfer: a 1 ps sine on the reference's phase at each frequency, fitted
# over the run after its first quarter, up to a quarter of the reference rate
TRANSFER_AMPLITUDE = 1e-12
TRANSFER_MHZ = (1, 2, 3, 5, 7, 10, 14, 20, 28, 40, 62.5)
TRANSFER_CYCLES = 6144

# a gear shift's walk: 16-cycle means of the phase error, from 16 cycles after
# the shift, when the loop has pulled in the phase that the last gear left
WALK_WINDOW = 16
WALK_SKIP = 16
WALK_SPAN = 512

# decision to ring, in reference periods: capture one clk_mod period after the
# fb edge, update one later, the held sum and the unit word one later each, and
# retiming on the falling edge, 4.5 clk_mod periods in all
LATENCY = 2.25


class BenchError(RuntimeError):
    pass


# block bench results

def read_tuning(path):
    rows = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] == "band":
            continue
        if len(fields) != 4:
            raise BenchError(f"{path}:{number}: need band coarse fine f_ghz")
        try:
            band, coarse, fine = (int(v) for v in fields[:3])
            f_ghz = float(fields[3])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: not a number ({error})") from error
        if f_ghz <= 0:
            raise BenchError(f"{path}:{number}: frequency must be positive")
        rows[(band, coarse, fine)] = f_ghz * 1e9
    if not rows:
        raise BenchError(f"{path}: no tuning rows")
    return rows


def tuning_table(rows):
    """Periods at fine codes 1 and 13, with the 4 GHz points folded in.

    Near the 4 GHz code the table holds fine code 7 at three coarse codes and
    fine codes 4 and 10 at the middle one; those are extended to fine codes 1
    and 13 with the unit measured there, because the period is linear in the
    loading.
    """
    table = {}
    lock = None
    for band in sorted({key[0] for key in rows}):
        points = {}
        for (b, coarse, fine), freq in rows.items():
            if b == band and fine == ring.FINE_LOW and (band, coarse, ring.FINE_HIGH) in rows:
                points[coarse] = (1.0 / freq, 1.0 / rows[(band, coarse, ring.FINE_HIGH)])
        mids = sorted(c for (b, c, f) in rows if b == band and f == FINE_MID)
        for code in mids:
            if (band, code, FINE_MID - UNIT_SPAN) in rows and (band, code, FINE_MID + UNIT_SPAN) in rows:
                t_low = 1.0 / rows[(band, code, FINE_MID - UNIT_SPAN)]
                t_high = 1.0 / rows[(band, code, FINE_MID + UNIT_SPAN)]
                unit = (t_high - t_low) / (2 * UNIT_SPAN)
                if unit <= 0:
                    raise BenchError(f"band {band}, coarse {code}: more units do not slow the ring")
                for c in (code - STEP_SPAN, code, code + STEP_SPAN):
                    if (band, c, FINE_MID) not in rows:
                        raise BenchError(f"band {band}: no fine code 7 at coarse {c}")
                    t7 = 1.0 / rows[(band, c, FINE_MID)]
                    points[c] = (t7 - (FINE_MID - ring.FINE_LOW) * unit, t7 + (ring.FINE_HIGH - FINE_MID) * unit)
                lock = (band, code)
        if not points:
            raise BenchError(f"band {band}: no coarse code with fine codes 1 and 13")
        codes = sorted(points)
        table[str(band)] = {
            "coarse": codes,
            "t_fine1": [points[c][0] for c in codes],
            "t_fine13": [points[c][1] for c in codes],
        }
    if lock is None:
        raise BenchError("no 4 GHz points (fine codes 4, 7 and 10) in the tuning table")
    return table, lock


def lock_point(table, band, coarse):
    """Fine code for 4 GHz at the band and coarse code the search picks."""
    tuning = ring.Tuning(table)
    t1 = tuning.period(band, coarse, ring.FINE_LOW)
    t13 = tuning.period(band, coarse, ring.FINE_HIGH)
    code = ring.FINE_LOW + (1.0 / TARGET_HZ - t1) / (t13 - t1) * (ring.FINE_HIGH - ring.FINE_LOW)
    if not ring.FINE_LOW <= code <= ring.FINE_HIGH:
        raise BenchError(f"band {band}, coarse {coarse}: 4 GHz needs fine code {code:.2f}, outside 1 to 13")
    return {
        "band": band,
        "coarse": coarse,
        "fine": code,
        "unit_rel": tuning.unit_rel(band, coarse, code),
        "f_hz": TARGET_HZ,
    }


def read_detector(path):
    """Offset and resolving window from the detector sweep's log."""
    figures = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from error
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("switch_offset_ps", "bracket_ps", "worst_resolve_ps"):
            try:
                figures[fields[0]] = [float(v) for v in fields[1:]]
            except ValueError as error:
                raise BenchError(f"{path}: cannot read {line!r}") from error
    for key, count in (("switch_offset_ps", 1), ("bracket_ps", 2), ("worst_resolve_ps", 1)):
        if len(figures.get(key, [])) != count:
            raise BenchError(f"{path}: no {key} line with {count} value(s)")
    one, zero = figures["bracket_ps"]
    # the sweep bisects a 1 ps step six times, so a window narrower than
    # that is taken as 1/64 ps
    window = max(abs(zero - one), 1.0 / 64)
    return {
        "offset_s": figures["switch_offset_ps"][0] * 1e-12,
        "window_s": window * 1e-12,
        "delay_s": figures["worst_resolve_ps"][0] * 1e-12,
    }


def parameters(corner, tuning_path, detector_path, extra=None):
    table, (band, coarse) = tuning_table(read_tuning(tuning_path))
    params = {
        "corner": corner,
        "tuning": table,
        "lock": lock_point(table, band, coarse),
        "detector": read_detector(detector_path),
        "divider": {"fb_delay_s": FB_DELAY, "div4_lag_s": DIV4_LAG},
        "register": {"apply_s": APPLY_DELAY},
        "ring_start_s": RING_START,
    }
    if extra:
        params.update(extra)
    return params


# model runs

def start_times(tuning, band, coarse, code, fref, phase, cycles, after=4.5e-9):
    """Reference placed against the fb edge that the preset code predicts."""
    period = tuning.period(band, coarse, code)
    first = 4.0 * period + FB_DELAY
    fb = first + RATIO * period * math.ceil(max(0.0, after - first) / (RATIO * period))
    start = fb - phase
    return start, start + (cycles - 0.75) / fref


def rtl_parameters(band, coarse, code, start_state, mode=0):
    parameters = {
        "BAND_RESET": band,
        "COARSE_RESET": coarse,
        "INTEGRAL_RESET": int(round(code * FRACTION)),
        "GEAR_RESET": int(start_state == 3),
        "MODE_RESET": mode,
        "START_STATE": start_state,
    }
    return parameters


def ring_edges(phase_points, start=0.0):
    """Every ring edge, from the phase points of the run."""
    points = np.asarray(phase_points, dtype=float)
    cycles = np.arange(math.ceil(points[0, 0]), math.floor(points[-1, 0]) + 1)
    edges = np.interp(cycles, points[:, 0], points[:, 1])
    return edges[edges >= start]


def phase_step(work, params_path, params, band, coarse, code, fref, phase, cycles, name="phase_step"):
    tuning = ring.Tuning(params["tuning"])
    ref_start, stop = start_times(tuning, band, coarse, code, fref, phase, cycles)
    case = {"test": "phase_step", "params": str(params_path), "fref_hz": fref,
            "ref_start_s": ref_start, "stop_s": stop}
    result = run.run_case(work, name, case, rtl_parameters(band, coarse, code, 1))
    ref_times, errors = phase_errors(result["ref_edges"], result["fb_rises"], 1.0 / fref)
    return ref_start, ref_times, errors


def tracking(work, params_path, params, fref, cycles, mode, name, ring_sigma=0.0, ref_sigma=0.0,
             unit_weights=None, seed=1, sine=None, rtl=None, **build):
    lock = params["lock"]
    tuning = ring.Tuning(params["tuning"])
    ref_start, stop = start_times(tuning, lock["band"], lock["coarse"], lock["fine"], fref, 0.0, cycles)
    case = {"test": "tracking", "params": str(params_path), "fref_hz": fref,
            "ref_start_s": ref_start, "stop_s": stop, "ring_sigma_s": ring_sigma,
            "ref_sigma_s": ref_sigma, "seed": seed}
    if sine is not None:
        case["sine_amplitude_s"], case["sine_hz"] = sine
    if unit_weights is not None:
        case["unit_weights"] = list(unit_weights)
    parameters = rtl_parameters(lock["band"], lock["coarse"], lock["fine"], 3, mode)
    parameters.update(rtl or {})
    result = run.run_case(work, name, case, parameters, **build)
    ref_times, errors = phase_errors(result["ref_edges"], result["fb_rises"], 1.0 / fref)
    return result, ref_times, errors


def lock_from_reset(work, params_path, fref, limit=12e-6, name="lock", rtl=None, **extra):
    case = {"test": "lock_from_reset", "params": str(params_path), "fref_hz": fref, "limit_s": limit}
    case.update(extra)
    return run.run_case(work, name, case, rtl or {})


# commands

def _settle(args):
    """Model against loop run A: the same codes, phase step, fine gain and detector."""
    period = 1.0 / args.freq
    unit_period = 1.0 / args.freq_next - period
    if unit_period <= 0:
        raise BenchError("the fine code above the preset is not slower")
    if args.settle_band <= 0:
        raise BenchError("--settle-band must be positive")
    reference = 1.0 / args.fref

    # every input is read before the model runs
    detector = read_detector(args.detector)
    transistor_times, transistor_errors = settle.from_step(*settle.read_errors(args.transistor_errors),
                                                           args.t0, reference)

    params = {
        "corner": args.corner,
        "tuning": ring.single_point(args.band, args.coarse, args.units, period, unit_period),
        "detector": detector,
        "divider": {"fb_delay_s": FB_DELAY, "div4_lag_s": DIV4_LAG},
        "register": {"apply_s": APPLY_DELAY},
        "ring_start_s": RING_START,
        "ref_loss": REF_LOSS,
    }
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params_path = work / "settle_params.json"
    params_path.write_text(json.dumps(params, indent=1))
    start, ref_times, errors = phase_step(work, params_path, params, args.band, args.coarse, args.code,
                                          args.fref, args.phase, args.cycles)

    # both loops lose a few ps between the placed step and their first
    # decision, each its own, so the model is placed again to start from
    # the transistor loop's measured first error
    phase = args.phase + transistor_errors[0] - errors[0]
    start, ref_times, errors = phase_step(work, params_path, params, args.band, args.coarse, args.code,
                                          args.fref, phase, args.cycles)
    with open(work / "settle_errors.txt", "w") as handle:
        handle.write("cycle t_ref_ns error_ps\n")
        for index, (time, error) in enumerate(zip(ref_times, errors)):
            handle.write(f"{index} {time * 1e9:.6f} {error * 1e12:.4f}\n")

    model_times, model_errors = settle.from_step(ref_times, errors, start, reference)
    comparison = settle.compare((model_times, model_errors, start),
                                (transistor_times, transistor_errors, args.t0),
                                detector["offset_s"], args.settle_band)
    for note in comparison.notes:
        print(f"bench.py: {note}", file=sys.stderr)
    if comparison.failure:
        print(f"bench.py: settle_error_pct omitted: {comparison.failure}", file=sys.stderr)
    figures = dict(comparison.figures)
    figures["model_err_first_ps"] = model_errors[0] * 1e12
    return figures


def settle_error_pct(model, transistor):
    """Difference of the model's settling time from the transistor loop's, in percent of the latter."""
    try:
        return settle.settle_error_pct(model, transistor)
    except MeasureError as error:
        raise BenchError(str(error)) from error


def _params(args):
    extra = {}
    for path in args.json or []:
        key, _, file_name = path.partition("=")
        if not file_name:
            raise BenchError(f"--json takes KEY=FILE, not {path}")
        if key in ("ring_noise", "reference_noise"):
            import ring_noise
            extra[key] = ring_noise.load(file_name)
            continue
        try:
            extra[key] = json.loads(pathlib.Path(file_name).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise BenchError(f"{file_name}: cannot read ({error})") from error
    params = parameters(args.corner, args.tuning, args.detector, extra)
    pathlib.Path(args.out).write_text(json.dumps(params, indent=1))
    lock = params["lock"]
    return {"band_4g": lock["band"], "code_4g": lock["coarse"], "fine_4g": lock["fine"],
            "unit_4g_pct": 100.0 * lock["unit_rel"]}


def _lock(args):
    params_path = pathlib.Path(args.params).resolve()
    return lock_figures(pathlib.Path(args.work).resolve(), params_path, args.fref, args.starts)


LOCK_LIMIT = 12e-6


def _activity(args):
    """The RTL in lock in the tracking gear, dithered, dumped for the logic's power."""
    params_path = pathlib.Path(args.params).resolve()
    params = ring.load_parameters(params_path)
    vcd = pathlib.Path(args.vcd).resolve()
    if vcd.exists():
        vcd.unlink()
    result, ref_times, errors = tracking(
        args.work, params_path, params, args.fref, args.cycles, 0, "activity",
        extra_sources=[MODEL / "hdl" / "vcd_dump.sv"], extra_roots=["vcd_dump"],
        plusargs=[f"+vcd={vcd}"])
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"{vcd}: no dump written")
    if len(errors) < args.cycles // 2:
        raise BenchError(f"{len(errors)} reference cycles in the activity run, {args.cycles} asked")
    return {
        "activity_cycles": len(errors),
        "activity_ns": (ref_times[-1] - ref_times[0]) * 1e9,
        "activity_worst_ps": float(np.max(np.abs(errors))) * 1e12,
    }


# sequencer states, and the phase of the start that each one is
WAIT_REF, SEARCH, ACQUIRE, CHECK, EVALUATE, STEADY, LOCKED, LOST, FAIL = range(9)
STATE_PHASES = {WAIT_REF: "start", ACQUIRE: "acquire", CHECK: "check", EVALUATE: "check",
                STEADY: "count", LOST: "lost"}
PHASES = ("start", "band", "coarse", "acquire", "check", "count", "lost")


def start_phases(changes, end, fref):
    """Reference cycles of each phase of a start, and its coarse moves and restarts.

    changes holds [time, state, band window] at every change from the reset
    release on, end is the time of lock or of the run's end.
    """
    if not changes:
        raise BenchError("no sequencer states recorded")
    cycles = dict.fromkeys(PHASES, 0.0)
    cycles["start"] = changes[0][0] * fref
    moves = restarts = 0
    previous = None
    for index, change in enumerate(changes):
        if len(change) != 3:
            raise BenchError(f"state record {change!r} is not [time, state, band window]")
        time, state, band_window = change
        following = changes[index + 1][0] if index + 1 < len(changes) else end
        if time < 0 or following < time:
            raise BenchError(f"state records out of time order at {time * 1e6:.4f} us")
        if state in (LOCKED, FAIL):
            break
        if state == SEARCH:
            name = "band" if band_window else "coarse"
        elif state in STATE_PHASES:
            name = STATE_PHASES[state]
        else:
            raise BenchError(f"state {state} at {time * 1e6:.4f} us is no phase of a start")
        cycles[name] += (following - time) * fref
        if state != previous:
            if previous == EVALUATE and state == ACQUIRE:
                moves += 1
            if state == SEARCH and previous not in (None, WAIT_REF, SEARCH):
                restarts += 1
        previous = state
    figures = {f"lock_cycles_{name}": value for name, value in cycles.items()}
    figures["lock_coarse_moves"] = moves
    figures["lock_restarts"] = restarts
    return figures


def gear_walk(ref_times, errors, shift, offset, span, window=WALK_WINDOW, skip=WALK_SKIP):
    """Largest distance of a window's mean phase error from the detector's zero,
    over the windows that start skip or more, and fewer than span, reference
    cycles after the first reference edge at or after the shift."""
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_times.shape != errors.shape or ref_times.ndim != 1:
        raise BenchError("reference times and phase errors differ in length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(ref_times))):
        raise BenchError("phase errors must be finite")
    if not 0 <= skip < span:
        raise BenchError(f"the walk's windows start {skip} to {span} cycles after the shift")
    first = int(np.searchsorted(ref_times, shift))
    last = first + span + window - 1
    if first == 0 or last > len(errors):
        raise BenchError(f"the run holds {len(errors) - first} cycles after the shift at "
                         f"{shift * 1e6:.4f} us and {first} before it, the walk needs {span + window - 1} after")
    means = np.convolve(errors[first + skip:last] - offset, np.ones(window) / window, mode="valid")
    return float(np.max(np.abs(means)))


def lock_figures(work, params_path, fref, starts, runner=None, after_lock_cycles=0, results=None):
    """Median and worst lock time over start phases, and the phases of the worst start.

    A start that never locks counts as the run limit. With after_lock_cycles the
    runs go on after lock and each result is kept in results.
    """
    runner = runner or lock_from_reset
    limit = LOCK_LIMIT
    if starts < 1:
        raise BenchError("at least one start is needed")
    times = []
    phases = []
    unlocked = 0
    for index in range(starts):
        result = runner(work, params_path, fref, limit=limit, name=f"lock_{index}",
                        release_s=20e-9 + index * 0.5e-9, seed=index + 1, after_lock_cycles=after_lock_cycles)
        if results is not None:
            results.append(result)
        if "phases" not in result:
            raise BenchError(f"start {index}: no sequencer states in the result")
        if result["lock_s"] is None:
            unlocked += 1
            times.append(limit)
            print(f"bench.py: start {index} did not lock within {limit * 1e6:g} us "
                  f"(cal_fail {result['cal_fail']})", file=sys.stderr)
            phases.append(start_phases(result["phases"], result["time_s"], fref))
        else:
            times.append(result["lock_s"])
            phases.append(start_phases(result["phases"], result["lock_s"], fref))
        cycles = " ".join(f"{key.replace('lock_cycles_', '').replace('lock_', '')} {value:.0f}"
                          for key, value in phases[-1].items())
        print(f"bench.py: start {index}: {times[-1] * 1e6:.3f} us, {cycles}", file=sys.stderr)
    worst = int(np.argmax(times))
    figures = {
        "lock_us": times[worst] * 1e6,
        "lock_median_us": float(np.median(times)) * 1e6,
        "lock_starts": starts,
        "lock_starts_unlocked": unlocked,
        "lock_worst_start": worst,
    }
    figures.update(phases[worst])
    return figures


def therm_shifts(steps):
    """Shifts of the needed fine code, in units, that sweep one whole unit."""
    if steps < 2:
        raise BenchError("at least two shifts are needed to sweep a unit")
    return [index / steps for index in range(steps)]


def therm_sweep(params, fref, steps, runner):
    """Thermometer mode's noiseless deterministic jitter with the needed fine code
    moved across one unit: a reference higher by shift units of frequency asks
    for a ring that much faster, which is a fine code that much lower."""
    unit_rel = params["lock"]["unit_rel"]
    figures = {}
    worst = -math.inf
    best = math.inf
    for index, shift in enumerate(therm_shifts(steps)):
        dj = runner(fref * (1.0 + shift * unit_rel), f"therm_shift_{index}")
        figures[f"dj_therm_shift_{index}_ps"] = dj * 1e12
        worst = max(worst, dj)
        best = min(best, dj)
    figures["needed_fine_code"] = params["lock"]["fine"]
    figures["dj_therm_best_ps"] = best * 1e12
    figures["dj_therm_worst_ps"] = worst * 1e12
    return figures


def therm_jitter(work, params_path, params, fref, cycles, name, rtl=None):
    """Thermometer mode's deterministic jitter over the last 32 reference cycles, noiseless."""
    result, _, _ = tracking(work, params_path, params, fref, cycles, 1, name, rtl=rtl)
    return dither_jitter(ring_edges(result["phase_points"]), result["ref_edges"], RATIO, 1.0 / fref, 32)[0]


def _therm_sweep(args):
    params_path = pathlib.Path(args.params).resolve()
    params = ring.load_parameters(params_path)
    if "lock" not in params:
        raise BenchError(f"{params_path}: no lock")
    return therm_sweep(params, args.fref, args.steps,
                       lambda fref, name: therm_jitter(args.work, params_path, params, fref, args.cycles, name))


def transfer_response(work, params_path, params, fref, cycles, mode, frequency, ring_sigma, ref_sigma, seed,
                      rtl=None):
    """The loop's jitter transfer at one frequency: fb's edges against the unmoved
    reference grid, with the reference's phase moved by the sine."""
    lock = params["lock"]
    start, _ = start_times(ring.Tuning(params["tuning"]), lock["band"], lock["coarse"], lock["fine"],
                           fref, 0.0, cycles)
    result, _, _ = tracking(work, params_path, params, fref, cycles, mode,
                            f"transfer_{mode}_{frequency / 1e6:g}", ring_sigma=ring_sigma, ref_sigma=ref_sigma,
                            seed=seed, sine=(TRANSFER_AMPLITUDE, frequency), rtl=rtl)
    grid = start + np.arange(len(result["ref_edges"])) / fref
    times, errors = phase_errors(grid, result["fb_rises"], 1.0 / fref)
    skip = cycles // 4
    return transfer.response(times[skip:], errors[skip:], start, frequency, TRANSFER_AMPLITUDE)


def transfer_figures(respond, frequencies, name):
    """-3 dB frequency, peak and the response at 10 MHz of one mode's jitter transfer,
    respond(frequency) giving the complex transfer at each frequency of the sweep."""
    if 10e6 not in frequencies:
        raise BenchError("the transfer sweep must hold 10 MHz")
    gains = [transfer.gain_db(respond(frequency)) for frequency in frequencies]
    for frequency, gain in zip(frequencies, gains):
        print(f"bench.py: {name} jitter transfer at {frequency / 1e6:g} MHz: {gain:.2f} dB", file=sys.stderr)
    try:
        corner = transfer.corner_frequency(frequencies, gains)
    except transfer.TransferError as error:
        raise BenchError(f"{name} jitter transfer: {error}") from error
    return {
        f"transfer_{name}_mhz": corner["corner_hz"] / 1e6,
        f"transfer_{name}_peak_db": corner["peak_db"],
        f"transfer_{name}_peak_mhz": corner["peak_hz"] / 1e6,
        f"transfer_{name}_10mhz_db": gains[list(frequencies).index(10e6)],
    }


def bandwidth(linear_hz, transfer_hz):
    """A loop's bandwidth figure: the higher of its linearised bandwidth and its
    jitter transfer's -3 dB frequency, since a limit cycle can pass jitter far above
    the first."""
    if not (linear_hz > 0 and transfer_hz > 0):
        raise BenchError("both bandwidths must be positive")
    return max(linear_hz, transfer_hz)


def rtl_overrides(pairs):
    """pll_ctrl parameters given as NAME=VALUE, for runs of the logic at other settings."""
    overrides = {}
    for pair in pairs or []:
        name, _, value = pair.partition("=")
        if not name.isidentifier() or not value:
            raise BenchError(f"--rtl takes NAME=VALUE, not {pair}")
        try:
            overrides[name] = int(value, 0)
        except ValueError as error:
            raise BenchError(f"--rtl {pair}: not a whole number") from error
    return overrides


def _transfer(args):
    """One mode's jitter transfer and, in thermometer mode, its noiseless deterministic
    jitter, as the model bench measures them, with pll_ctrl's parameters as given."""
    from concurrent.futures import ProcessPoolExecutor

    params_path = pathlib.Path(args.params).resolve()
    params = ring.load_parameters(params_path)
    work = pathlib.Path(args.work).resolve()
    rtl = rtl_overrides(args.rtl)
    _, _, _, _, ring_sigma, ref_sigma = device_noise(params, args.fref)
    frequencies = [value * 1e6 for value in TRANSFER_MHZ]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {frequency: pool.submit(transfer_response, work, params_path, params, args.fref, args.cycles,
                                          args.mode, frequency, ring_sigma, ref_sigma, args.seed, rtl)
                   for frequency in frequencies}
        name = "therm" if args.mode else "dither"
        figures = transfer_figures(lambda frequency: futures[frequency].result(), frequencies, name)
    if args.mode:
        figures["dj_therm_ps"] = therm_jitter(work, params_path, params, args.fref, 4096, "therm_dj", rtl) * 1e12
    return figures


def walk_figures(results, fref, offset):
    """Worst walk over the starts after the gear shift at lock, whose loaded mean the
    settling step takes, and after the settling step hands over to the tracking gains."""
    if not results:
        raise BenchError("no lock runs for the gear shift's walk")
    shift, settled = [], []
    for index, result in enumerate(results):
        if result.get("lock_s") is None:
            raise BenchError(f"start {index} did not lock, so it has no gear shift")
        if "ref_edges" not in result or "fb_rises" not in result:
            raise BenchError(f"start {index}: no edges recorded after lock")
        ref_times, errors = phase_errors(result["ref_edges"], result["fb_rises"], 1.0 / fref)
        locked = result["lock_s"] + result["release_s"]
        shift.append(gear_walk(ref_times, errors, locked, offset, SETTLE_UPDATES))
        settled.append(gear_walk(ref_times, errors, locked + SETTLE_UPDATES / fref, offset, WALK_SPAN))
    return {
        "gear_walk_ps": max(max(shift), max(settled)) * 1e12,
        "gear_walk_shift_ps": max(shift) * 1e12,
        "gear_walk_settled_ps": max(settled) * 1e12,
    }


def jitter_rms(errors, skip):
    errors = np.asarray(errors[skip:], dtype=float)
    if len(errors) < 32:
        raise BenchError(f"{len(errors)} phase errors after the first {skip}, need 32")
    return float(np.sqrt(np.mean(errors ** 2)))


def device_noise(params, fref):
    """The ring's white and flicker and the reference path's noise over the jitter
    band, and the white timing noise that the time-domain runs give the ring every
    four of its cycles and the reference every edge."""
    import noise
    import ring_noise

    for key in ("lock", "ring_noise", "reference_noise"):
        if key not in params:
            raise BenchError(f"the parameters hold no {key}")
    f = np.geomspace(noise.JITTER_BAND[0], noise.JITTER_BAND[1], 241)
    white, flicker = ring_noise.dco_time_psd(f, params["ring_noise"])
    reference = ring_noise.reference_time_psd(f, params["reference_noise"], fref)
    c_white = float(white[0] * f[0] ** 2)
    ring_sigma = ring.white_fm_sigma(c_white, 4.0 / params["lock"]["f_hz"])
    ref_sigma = float(np.sqrt(reference[0] * fref / 2))
    return f, white, flicker, reference, ring_sigma, ref_sigma


def _run(args):
    import noise
    import sequence

    params_path = pathlib.Path(args.params).resolve()
    params = ring.load_parameters(params_path)
    work = pathlib.Path(args.work).resolve()
    for key in ("lock", "ring_noise", "reference_noise", "unit"):
        if key not in params:
            raise BenchError(f"{params_path}: no {key}")
    fref = args.fref
    lock = params["lock"]
    f0 = lock["f_hz"]
    unit_rel = lock["unit_rel"]
    clock = f0 / 8
    starts = []
    figures = lock_figures(work, params_path, fref, args.starts,
                           after_lock_cycles=SETTLE_UPDATES + WALK_SPAN + WALK_WINDOW, results=starts)
    figures.update(walk_figures(starts, fref, params["detector"]["offset_s"]))

    f, white, flicker, reference, ring_sigma, ref_sigma = device_noise(params, fref)

    # detector gain from the histogram of the phase error at its input in the
    # tracking gear, both modes, with device noise
    kp, ki = 2.0 ** -TRACK_KP_SHIFT, 2.0 ** -TRACK_KI_SHIFT
    threshold = params["detector"]["offset_s"]
    gain = {}
    for mode, name in ((0, "dither"), (1, "therm")):
        _, _, errors = tracking(work, params_path, params, fref, args.cycles, mode, f"track_{name}",
                                ring_sigma=ring_sigma, ref_sigma=ref_sigma, seed=7)
        settled = errors[args.cycles // 4:]
        rms = jitter_rms(errors, args.cycles // 4)
        gain[name] = noise.histogram_gain(settled, threshold, GAIN_BIN)
        suffix = "" if name == "dither" else "_therm"
        figures[f"detector_sigma{suffix}_ps"] = rms * 1e12
        figures[f"detector_gain{suffix}_per_ps"] = gain[name] * 1e-12
        figures[f"detector_gain{suffix}_to_gaussian"] = gain[name] / noise.detector_gain(rms)
    kp_mode = {"dither": kp, "therm": 2.0 ** -min(TRACK_KP_SHIFT, THERM_KP_SHIFT)}
    loops = {name: {"fref": fref, "kbb": value, "kp": kp_mode[name], "ki": ki, "unit_rel": unit_rel,
                    "latency": LATENCY} for name, value in gain.items()}
    figures["track_bw_mhz"] = noise.bandwidth_hz(**loops["dither"]) / 1e6

    # thermometer mode's jitter transfer, with the same device noise
    frequencies = [value * 1e6 for value in TRANSFER_MHZ]
    figures.update(transfer_figures(
        lambda frequency: transfer_response(work, params_path, params, fref, TRANSFER_CYCLES, 1, frequency,
                                            ring_sigma, ref_sigma, seed=7),
        frequencies, "therm"))
    figures["track_bw_therm_linear_mhz"] = noise.bandwidth_hz(**loops["therm"]) / 1e6
    figures["track_bw_therm_mhz"] = bandwidth(figures["track_bw_therm_linear_mhz"],
                                              figures["transfer_therm_mhz"])

    # quantisation noise of the modulator and dwa, from the RTL itself
    integer = int(math.floor(lock["fine"]))
    dither = sequence.dither_sequence(integer, lock["fine"] - integer, args.sequence,
                                      build_dir=work / "dither_tap")
    modulator = noise.modulator_time_psd(f, dither["code"], clock, unit_rel)
    sources = {
        "ring thermal": (white, "dco"),
        "ring flicker": (flicker, "dco"),
        "reference and detector": (reference, "reference"),
    }
    therm = noise.random_jitter(f, sources, loops["therm"])
    sources["modulator"] = (modulator, "dco")
    dithered = noise.random_jitter(f, sources, loops["dither"])
    figures["rj_dither_ps"] = dithered["total"] * 1e12
    figures["rj_therm_ps"] = therm["total"] * 1e12
    for name, value in dithered["sources"].items():
        figures["rj_" + name.replace(" and ", "_").replace(" ", "_") + "_ps"] = value * 1e12

    # thermometer mode's deterministic jitter, noiseless
    figures["dj_therm_ps"] = therm_jitter(work, params_path, params, fref, args.cycles, "therm_dj") * 1e12

    # largest dither or dwa spur with the units' mismatch drawn with fixed seeds
    worst = -math.inf
    for seed in range(1, 6):
        errors = noise.unit_errors(params["unit"]["unit_sigma"], seed)
        worst = max(worst, noise.spur_dbc(dither, errors, clock, unit_rel, f0, loops["dither"]))
    figures["spur_dbc"] = worst

    # phase noise by source for the plot
    reference_gain, dco_gain = noise.closed_loop(f, **loops["dither"])
    shaped = {name: np.abs(dco_gain if kind == "dco" else reference_gain) ** 2 * psd
              for name, (psd, kind) in sources.items()}
    total = sum(shaped.values())
    plot = {
        "title": f"phase noise by source, model estimate, {params['corner']}, dithered",
        "f_hz": f.tolist(),
        "sources": {name: noise.phase_noise_dbc(f, psd, f0).tolist() for name, psd in shaped.items()},
        "total": noise.phase_noise_dbc(f, total, f0).tolist(),
    }
    (work / "phase_noise.json").write_text(json.dumps(plot))
    return figures


def _parser():
    parser = argparse.ArgumentParser(prog="bench.py")
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle")
    settle.add_argument("--corner", required=True)
    settle.add_argument("--band", type=int, required=True)
    settle.add_argument("--coarse", type=int, required=True)
    settle.add_argument("--units", type=int, required=True)
    settle.add_argument("--freq", type=float, required=True, help="ring frequency at the preset units")
    settle.add_argument("--freq-next", type=float, required=True, help="ring frequency one unit above")
    settle.add_argument("--code", type=float, required=True, help="preset fine code")
    settle.add_argument("--fref", type=float, default=250e6)
    settle.add_argument("--phase", type=float, default=40e-12, help="placed phase step")
    settle.add_argument("--cycles", type=int, default=28)
    settle.add_argument("--detector", required=True, help="detector sweep log at the corner")
    settle.add_argument("--settle-band", type=float, required=True, help="settling band in s, one for every corner")
    settle.add_argument("--transistor-errors", required=True, help="run A's phase errors, cycle t_ref_ns error_ps")
    settle.add_argument("--t0", type=float, required=True, help="run A's step, its first reference edge in s")
    settle.add_argument("--work", required=True)

    params = commands.add_parser("params")
    params.add_argument("--corner", required=True)
    params.add_argument("--tuning", required=True)
    params.add_argument("--detector", required=True)
    params.add_argument("--json", action="append", help="KEY=FILE, added to the parameters")
    params.add_argument("--out", required=True)

    model = commands.add_parser("run")
    model.add_argument("--params", required=True)
    model.add_argument("--work", required=True)
    model.add_argument("--fref", type=float, default=250e6)
    model.add_argument("--starts", type=int, default=8, help="start phases of the lock run")
    model.add_argument("--cycles", type=int, default=4096, help="reference cycles of the tracking runs")
    model.add_argument("--sequence", type=int, default=1 << 19, help="clk_mod cycles of the modulator run")

    activity = commands.add_parser("activity")
    activity.add_argument("--params", required=True)
    activity.add_argument("--fref", type=float, default=250e6)
    activity.add_argument("--cycles", type=int, default=200)
    activity.add_argument("--vcd", required=True)
    activity.add_argument("--work", required=True)

    sweep = commands.add_parser("therm-sweep", help="dj_therm with the needed fine code moved across a unit")
    sweep.add_argument("--params", required=True)
    sweep.add_argument("--fref", type=float, default=250e6)
    sweep.add_argument("--cycles", type=int, default=4096, help="reference cycles of each tracking run")
    sweep.add_argument("--steps", type=int, default=10)
    sweep.add_argument("--work", required=True)

    jitter = commands.add_parser("transfer", help="one mode's jitter transfer, as the model bench measures it")
    jitter.add_argument("--params", required=True)
    jitter.add_argument("--fref", type=float, default=250e6)
    jitter.add_argument("--mode", type=int, choices=(0, 1), default=1, help="0 dithered, 1 thermometer")
    jitter.add_argument("--cycles", type=int, default=TRANSFER_CYCLES, help="reference cycles of each run")
    jitter.add_argument("--seed", type=int, default=7)
    jitter.add_argument("--rtl", action="append", help="NAME=VALUE, a parameter of pll_ctrl")
    jitter.add_argument("--jobs", type=int, default=1)
    jitter.add_argument("--work", required=True)

    lock = commands.add_parser("lock")
    lock.add_argument("--params", required=True)
    lock.add_argument("--fref", type=float, default=250e6)
    lock.add_argument("--starts", type=int, default=8, help="start phases")
    lock.add_argument("--work", required=True)
    return parser


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    args = _parser().parse_args(argv)
    command = {"settle": _settle, "params": _params, "lock": _lock, "run": _run,
               "activity": _activity, "therm-sweep": _therm_sweep, "transfer": _transfer}[args.command]
    try:
        figures = command(args)
    except (BenchError, MeasureError, run.RunError, ValueError) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
