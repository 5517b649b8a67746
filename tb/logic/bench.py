#!/usr/bin/env python3
"""Logic bench: pll_ctrl closed around the phase-domain model, and the reset test."""

import argparse
import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases" / "logic"
CORNERS = ("tt", "ss", "ff")
FRACTION = 1 << 16
RATIO = 16

# the runner hands the simulator this process's own path, so both folders go on it
sys.path.insert(0, str(MODEL))
sys.path.insert(0, str(HERE))

import ring  # noqa: E402
import run  # noqa: E402

# the model's own bench.py shares this file's name
_spec = importlib.util.spec_from_file_location("model_bench", MODEL / "bench.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

# reference-cycle counts
LOCK_CYCLES = 2000
LIMIT_CYCLES = 4000
FAIL_LIMIT_CYCLES = 7000
RELOCK_CYCLES = 2000
LOSS_GAP = 200
WATCHDOG_LIMIT_CYCLES = 10000
# a loss restart needs the gap, the return and the first band window
RESTART_CYCLES = 600
# a reference that stops for 20 periods in every 300, through two watchdog spans
COMES_STOP, COMES_EVERY = 20, 300
COMES_LIMIT_CYCLES = 12000

RESET_RUNS = ((0, 0), (1, 0), (0, 1), (0, 2), (1, 3))


class BenchError(RuntimeError):
    pass


# figures

def ref_loss_periods(ref_edges, lost_time, period):
    """Reference periods from the last edge before ref_lost rose to its rise."""
    if lost_time is None:
        raise BenchError("ref_lost never rose")
    if not period > 0:
        raise BenchError("reference period must be positive")
    before = [t for t in ref_edges if t < lost_time]
    if not before:
        raise BenchError("no reference edge before ref_lost")
    return (lost_time - max(before)) / period


def freeze_drift_lsb(ref_edges, lost_time, integral, period):
    """Largest integral change while the reference is away, in LSB.

    The held value is taken three periods after the last edge. The integral takes
    each decision one update after its capture, once the reference toggle has
    confirmed it, so the last edge's own step lands 1.5 to 2.5 periods after the
    edge, and a decision integrated without an edge would land a period later.
    """
    if lost_time is None:
        raise BenchError("ref_lost never rose")
    before = [t for t in ref_edges if t < lost_time]
    after = [t for t in ref_edges if t > lost_time]
    if not before:
        raise BenchError("no reference edge before the loss")
    if not after:
        raise BenchError("the reference did not return")
    last, back = max(before), min(after)
    if back - last < 4 * period:
        raise BenchError("no gap between the last edge and the return")
    hold_time = last + 3.0 * period
    records = sorted((float(t), int(v)) for t, v in integral)
    held = [v for t, v in records if t <= hold_time]
    if not held:
        raise BenchError("no integral record before the hold point")
    hold = held[-1]
    during = [v for t, v in records if hold_time < t < back]
    return max([abs(v - hold) for v in during], default=0)


def worst(values, name):
    values = list(values)
    if not values:
        raise BenchError(f"no {name} to judge")
    return max(values)


# parameter sets and cases

def load_sets(folder=CASES):
    sets = {}
    for corner in CORNERS:
        path = pathlib.Path(folder).resolve() / f"{corner}.json"
        params = ring.load_parameters(path)
        ring.Tuning(params["tuning"])
        if params["corner"] != corner:
            raise ring.ParameterError(f"{path}: corner {params['corner']}, not {corner}")
        sets[corner] = (path, params)
    return sets


def period(params, band, coarse, code, scale=1.0):
    return scale * ring.Tuning(params["tuning"]).period(band, coarse, code)


def ratio_scale(params, ratio, fref):
    """Period scale that runs clk_mod at ratio times the reference at the reset codes."""
    clk_mod = 1.0 / (8 * period(params, 0, 64, 7))
    return clk_mod / (ratio * fref)


def step_scale(params, fref, steps):
    """Period scale that puts the target steps coarse steps from fine code 7 at the lock code."""
    tuning = ring.Tuning(params["tuning"])
    band, coarse = params["lock"]["band"], params["lock"]["coarse"]
    unit = tuning.period(band, coarse, 8) - tuning.period(band, coarse, 7)
    step = tuning.period(band, coarse + 1, 7) - tuning.period(band, coarse, 7)
    needed = 7 + steps * step / unit
    return (1.0 / (RATIO * fref)) / tuning.period(band, coarse, needed)


def band_scale(params, band, fref):
    """Period scale that puts the target at the band's code 64 with fine code 7."""
    return (1.0 / (RATIO * fref)) / period(params, band, 64, 7)


def code_scale(params, band, coarse, fref):
    """Period scale that puts the target at a band and coarse code with fine code 7."""
    return (1.0 / (RATIO * fref)) / period(params, band, coarse, 7)


def out_of_range_scale(params, fref):
    """Period scale that leaves the fastest code 20% below the target."""
    fastest = min(min(entry["t_fine1"]) for entry in params["tuning"].values())
    return (1.0 / (RATIO * fref)) / (0.8 * fastest)


def cases(sets):
    found = []

    def add(name, corner, test, rtl=None, **case):
        path, _ = sets[corner]
        base = {"test": test, "params": str(path), "fref_hz": 250e6, "seed": len(found) + 1,
                "limit_cycles": LIMIT_CYCLES, "lock_cycles": LOCK_CYCLES}
        base.update(case)
        found.append((name, base, rtl or {}))

    for corner in CORNERS:
        _, params = sets[corner]
        for index, fref in enumerate((200e6, 250e6, 300e6)):
            mhz = round(fref / 1e6)
            add(f"cold_{corner}_{mhz}", corner, "cold_start", fref_hz=fref, fb_phase=index % 2,
                release_s=20e-9 + index * 0.7e-9, decisions=True, update_decisions=True)
            for sign, label in ((1, "plus"), (-1, "minus")):
                add(f"count_{label}_{corner}_{mhz}", corner, "cold_start", fref_hz=fref, count_error=sign,
                    fb_phase=(index + 1) % 2, release_s=20.3e-9 + index * 0.7e-9)

        band, coarse = params["lock"]["band"], params["lock"]["coarse"]
        for steps, label in ((-0.95, "slow"), (0.95, "fast")):
            add(f"step_{label}_{corner}", corner, "acquisition", scale=step_scale(params, 250e6, steps),
                rtl={"BAND_RESET": band, "COARSE_RESET": coarse, "START_STATE": 1})

        for ratio in (0.45, 1.08, 2.0, 5.0):
            for duty in (0.48, 0.52):
                for fb_phase in (0, 1):
                    locks = ratio == 2.0
                    add(f"ratio_{corner}_{ratio:g}_{round(duty * 100)}_{fb_phase}", corner, "cold_start",
                        scale=ratio_scale(params, ratio, 250e6), duty=duty, fb_phase=fb_phase,
                        decisions=True, update_decisions=locks, expect="lock" if locks else "none",
                        stop="lock" if locks else "evaluate")

        add(f"range_{corner}", corner, "cold_start", scale=out_of_range_scale(params, 250e6),
            expect="cal_fail", limit_cycles=FAIL_LIMIT_CYCLES)
        add(f"reset_{corner}", corner, "cold_start", reset_at_step=3, fb_phase=1)
        # the writes start from lock at the table's own code, away from the cold start's pull-in
        lock = params["lock"]
        ref_start, _ = model_bench.start_times(ring.Tuning(params["tuning"]), lock["band"], lock["coarse"],
                                               lock["fine"], 250e6, 0.0, 1)
        add(f"switch_{corner}", corner, "switches", settle_cycles=128, after_cycles=128,
            release_s=115e-12, ring_at_s=0.0, ref_start_s=ref_start,
            writes=[["gear acquisition", 0], ["gear tracking", 1], ["mode thermometer", 3],
                    ["mode dithered", 1]],
            rtl=model_bench.rtl_parameters(lock["band"], lock["coarse"], lock["fine"], 3))

    for where in ("band", "coarse"):
        for count in (4, 40):
            add(f"drop_{where}_{count}_ss", "ss", "cold_start", drop_in=[where, count], clean=False)

    for where in ("lock", "acquisition"):
        add(f"loss_{where}_tt", "tt", "ref_loss", lose_in=where, gap_periods=LOSS_GAP,
            relock_cycles=RELOCK_CYCLES, clean=False)

    # every band step, each band made the target's at code 64 by scaling the corner's table
    for corner in CORNERS:
        _, params = sets[corner]
        for index, fref in enumerate((200e6, 250e6, 300e6)):
            for band in (1, 2, 3):
                add(f"band_{band}_{corner}_{round(fref / 1e6)}", corner, "cold_start", fref_hz=fref,
                    scale=band_scale(params, band, fref), expect_band=band, fb_phase=(index + band) % 2,
                    decisions=True)

    # reference stops in the first band window and losses in each search state
    _, params = sets["tt"]
    for ratio in (0.8, 2.0, 5.0):
        for periods in (2, 4):
            locks = ratio == 2.0
            add(f"pause_{periods}_{ratio:g}_tt", "tt", "cold_start", scale=ratio_scale(params, ratio, 250e6),
                drop_in=["band", periods], pause_check=True, clean=False,
                expect="lock" if locks else "none", stop="lock" if locks else "evaluate")
    for where in ("band", "coarse_early", "coarse_late", "between"):
        add(f"loss_search_{where}_tt", "tt", "search_loss", lose_in=where, gap_periods=LOSS_GAP,
            relock_cycles=RELOCK_CYCLES)
    add("watchdog_tt", "tt", "watchdog", pause_periods=4, limit_cycles=WATCHDOG_LIMIT_CYCLES)

    # Losses in the search at every corner and reference: in the first band window at ratios
    # from 0.45 to 5, in each search state, in the first gap after a band step and after a
    # coarse step of 32 codes, and in a band window whose gap was learned from one gap. None of
    # these runs waits for lock.
    for corner in CORNERS:
        _, params = sets[corner]
        for fref in (200e6, 250e6, 300e6):
            mhz = round(fref / 1e6)
            restart = {"gap_periods": LOSS_GAP, "relock": False, "relock_cycles": RESTART_CYCLES, "fref_hz": fref}
            for ratio in (0.45, 1.08, 2.0, 5.0):
                add(f"loss_ratio_{corner}_{mhz}_{ratio:g}", corner, "search_loss", lose_in="band",
                    scale=ratio_scale(params, ratio, fref), **restart)
            for where in ("coarse_early", "coarse_late", "between"):
                if corner == "tt" and mhz == 250:
                    continue
                add(f"loss_{where}_{corner}_{mhz}", corner, "search_loss", lose_in=where, **restart)
            # the first coarse step is one of 32 codes with the target at band 1, code 32
            add(f"loss_after_coarse_{corner}_{mhz}", corner, "search_loss", lose_in="after_coarse",
                scale=code_scale(params, 1, 32, fref), **restart)
            for where in ("after_band", "one_gap"):
                add(f"loss_{where}_{corner}_{mhz}", corner, "search_loss", lose_in=where,
                    scale=band_scale(params, 2, fref), **restart)
        add(f"comes_and_goes_{corner}", corner, "comes_and_goes", stop_periods=COMES_STOP,
            dropouts=[[k * COMES_EVERY + COMES_EVERY - COMES_STOP, COMES_STOP]
                      for k in range(COMES_LIMIT_CYCLES // COMES_EVERY + 1)],
            limit_cycles=COMES_LIMIT_CYCLES, clean=False)
    return found


# runs

def run_one(work, name, case, rtl):
    try:
        return name, case, run.run_case(work, name, case, rtl, test_module="logic_test", module_path=HERE), None
    except (run.RunError, OSError, ValueError) as error:
        return name, case, None, str(error)


def reset_test(work):
    """Icarus reset test at every start state; the number of outputs left unknown."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so the reset test cannot run")
    folder = pathlib.Path(work) / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    total = 0
    for mode, start in RESET_RUNS:
        binary = folder / f"reset_{mode}_{start}.vvp"
        command = ["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", "tb_reset_outputs",
                   "-o", str(binary), "-P", f"tb_reset_outputs.MODE_RESET={mode}",
                   "-P", f"tb_reset_outputs.START_STATE={start}",
                   *[str(s) for s in sources], str(HERE / "tb_reset_outputs.sv")]
        built = subprocess.run(command, capture_output=True, text=True)
        if built.returncode:
            raise BenchError(f"reset test does not compile: {built.stdout}{built.stderr}")
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
        (folder / f"reset_{mode}_{start}.log").write_text(ran.stdout + ran.stderr)
        found = re.findall(r"^unknown_outputs = (\d+)$", ran.stdout, re.M)
        samples = re.findall(r"^samples = (\d+)$", ran.stdout, re.M)
        if ran.returncode or len(found) != 1 or not samples or int(samples[0]) == 0:
            raise BenchError(f"reset test with mode {mode}, start state {start} gave no result")
        for line in ran.stdout.splitlines():
            if line.startswith("unknown "):
                print(f"reset_mode{mode}_start{start}: {line}", file=sys.stderr)
        total += int(found[0])
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench.py")
    parser.add_argument("--work", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--only", help="regular expression on case names")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        sets = load_sets(args.cases)
    except ring.ParameterError as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1
    selected = [c for c in cases(sets) if not args.only or re.search(args.only, c[0])]
    if not selected:
        print("bench.py: error: no case selected", file=sys.stderr)
        return 1

    # the runner and the simulators print progress, and stdout carries only the figures
    stdout = os.dup(1)
    os.dup2(2, 1)
    try:
        figures, failures, complete = run_all(work, selected, args)
    finally:
        sys.stdout.flush()
        os.dup2(stdout, 1)
        os.close(stdout)

    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    for key in ("ref_loss_periods", "freeze_drift_lsb", "reset_unknown_outputs"):
        if key in figures:
            value = figures[key]
            print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0 if complete else 1


def run_all(work, selected, args):
    # each parameter set is built once here, so the two runners never build the same folder
    for rtl in {json.dumps(r, sort_keys=True) for _, _, r in selected}:
        run.build(work, json.loads(rtl))

    failures = []
    loss, drift = [], []
    summary = {}
    with ThreadPoolExecutor(max(1, min(2, args.jobs))) as pool:
        for name, case, result, error in pool.map(lambda c: run_one(work, *c), selected):
            if error is not None:
                failures.append(f"{name}: did not run: {error}")
                summary[name] = {"error": error}
                continue
            failures += [f"{name}: {f}" for f in result["failures"]]
            summary[name] = {k: result.get(k) for k in ("checks", "failures", "lock_s", "cal_fail", "band", "coarse",
                                                        "loss_delay_periods", "loss_ratio", "search_spans")}
            # every case that met a loss in the search is judged on its delay with the rest
            if case["test"] != "ref_loss" and result.get("loss_delay_periods") is not None:
                loss.append(float(result["loss_delay_periods"]))
            if case["test"] == "ref_loss":
                try:
                    loss.append(ref_loss_periods(result["ref_edges"], result["lost_s"], result["period_s"]))
                    drift.append(freeze_drift_lsb(result["ref_edges"], result["lost_s"], result["integral"],
                                                  result["period_s"]))
                except (BenchError, KeyError, TypeError) as problem:
                    failures.append(f"{name}: loss figures: {problem}")

    figures = {}
    complete = True
    try:
        figures["reset_unknown_outputs"] = reset_test(work)
    except (BenchError, OSError) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        failures.append(f"reset: {error}")
        complete = False
    for key, values in (("ref_loss_periods", loss), ("freeze_drift_lsb", drift)):
        try:
            figures[key] = worst(values, key)
        except BenchError as error:
            if args.only is None:
                failures.append(f"{key}: {error}")
                complete = False

    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    return figures, failures, complete


if __name__ == "__main__":
    sys.exit(main())
