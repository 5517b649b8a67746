"""cocotb runs of the RTL around the analog model, one case file each."""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer

import analog
import ring


def load_case():
    path = os.environ.get("MODEL_CASE")
    if not path:
        raise RuntimeError("MODEL_CASE names no case file")
    with open(path) as handle:
        case = json.load(handle)
    params = ring.load_parameters(case["params"])
    return case, params


def save(case, result):
    with open(case["result"], "w") as handle:
        json.dump(result, handle)


def record(env):
    return {
        "ref_edges": env.ref_edges,
        "fb_rises": env.fb_rises,
        "decisions": env.decisions,
        "phase_points": env.phase_points,
    }


async def run_placed(dut, case, env, period):
    """Ring from time zero at the preset codes, the reference placed by the case."""
    dut.rst_n.value = 0
    cocotb.start_soon(env.run_ring(0.0, first_half=case.get("first_half", 4.0)))
    await Timer(round(case.get("release_s", 115e-12) / analog.FEMTO), unit="fs")
    dut.rst_n.value = 1
    await analog.wait_until(case["ref_start_s"] - 0.5 * period)
    cocotb.start_soon(env.run_reference())
    await analog.wait_until(case["stop_s"])
    env.stop()


@cocotb.test()
async def lock_from_reset(dut):
    """Reset, band search, coarse search, acquisition, check and lock."""
    case, params = load_case()
    tuning = analog.tuning_of(params)
    period = 1.0 / case["fref_hz"]
    reference = analog.Reference(period, case.get("ref_start_s", 1e-9), duty=case.get("duty", 0.5))
    env = analog.Environment(dut, params, tuning, reference, seed=case.get("seed", 1))

    dut.rst_n.value = 0
    release = case.get("release_s", 20e-9)
    cocotb.start_soon(env.run_reference())
    cocotb.start_soon(env.run_ring(release + params["ring_start_s"], fb_phase=case.get("fb_phase", 0)))
    await Timer(round(release / analog.FEMTO), unit="fs")
    dut.rst_n.value = 1

    limit = release + case["limit_s"]
    lock_time = None
    trace = []
    phases = []
    while analog.now() < limit:
        await RisingEdge(dut.clk_mod)
        phase = [int(dut.sequence_state.value), int(dut.u_search.searching_band.value)]
        if not phases or phases[-1][1:] != phase:
            phases.append([analog.now() - release, *phase])
        if case.get("trace"):
            entry = (int(dut.sequence_state.value), int(dut.band.value), int(dut.coarse.value),
                     int(dut.check_result.value), int(dut.integral.value) >> 16)
            if not trace or trace[-1][1:] != list(entry):
                trace.append([analog.now() - release, *entry])
        if int(dut.lock.value):
            lock_time = analog.now() - release
            break
        if int(dut.cal_fail.value):
            break
    # optionally on in lock, to see the phase that the loop holds
    if lock_time is not None and case.get("after_lock_cycles"):
        await Timer(round(case["after_lock_cycles"] / case["fref_hz"] / analog.FEMTO), unit="fs")
    result = {
        "lock_s": lock_time,
        "cal_fail": int(dut.cal_fail.value),
        "band": int(dut.band.value),
        "coarse": int(dut.coarse.value),
        "time_s": analog.now() - release,
        "trace": trace,
        "phases": phases,
        "release_s": release,
    }
    if case.get("after_lock_cycles"):
        result.update(record(env))
    env.stop()
    save(case, result)


@cocotb.test()
async def phase_step(dut):
    """Loop run A's start: preset codes, acquisition gear, a placed phase error."""
    case, params = load_case()
    tuning = analog.tuning_of(params)
    period = 1.0 / case["fref_hz"]

    # the reference is placed against the fb edge that the preset code
    # predicts, as the transistor bench places it
    reference = analog.Reference(period, case["ref_start_s"])
    env = analog.Environment(dut, params, tuning, reference, seed=case.get("seed", 1))
    await run_placed(dut, case, env, period)
    save(case, record(env))


@cocotb.test()
async def tracking(dut):
    """Steady lock in the tracking gear, with or without device noise."""
    case, params = load_case()
    weights = case.get("unit_weights")
    tuning = analog.tuning_of(params, weights)
    period = 1.0 / case["fref_hz"]
    reference = analog.Reference(period, case["ref_start_s"], sigma=case.get("ref_sigma_s", 0.0),
                                 seed=case.get("seed", 1) + 1,
                                 sine=(case.get("sine_amplitude_s", 0.0), case.get("sine_hz", 0.0)))
    env = analog.Environment(dut, params, tuning, reference, seed=case.get("seed", 1),
                             ring_sigma=case.get("ring_sigma_s", 0.0))
    await run_placed(dut, case, env, period)
    save(case, record(env))
