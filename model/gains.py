#!/usr/bin/env python3
"""Acquisition gains from the model: settling from the code the search leaves.

The coarse search ends within about 0.7 of a coarse step, so acquisition
starts from fine code 7 with the ring needing any code from about 2 to 12.
Each candidate pair of gains runs the RTL around a ring tuned so that 4 GHz
needs the given code, and the cycles until the phase error stays within
10 ps are counted.
"""

import argparse
import json
import pathlib
import sys

import numpy as np

MODEL = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
sys.path.insert(0, str(MODEL.parent / "tb"))

import bench  # noqa: E402
import ring  # noqa: E402
import run  # noqa: E402
from measure import phase_errors  # noqa: E402

PRESET = 7.0


def settle_cycles(errors, limit):
    inside = np.abs(errors) <= limit
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return int(outside[-1] + 1) if len(outside) else 0


def acquire(work, params, needed, kp_shift, ki_shift, cycles, fref=250e6, phase=0.0):
    """Acquisition gear from fine code 7 with the ring needing code `needed` for 4 GHz."""
    lock = params["lock"]
    period = 1.0 / bench.TARGET_HZ
    unit_period = period * lock["unit_rel"]
    band, coarse = lock["band"], lock["coarse"]
    table = ring.single_point(band, coarse, 7, period - (needed - 7) * unit_period, unit_period)
    local = dict(params, tuning=table)
    name = f"acq_kp{kp_shift}_ki{ki_shift}_n{needed:g}"
    params_path = pathlib.Path(work).resolve() / f"{name}.params.json"
    params_path.write_text(json.dumps(local))
    tuning = ring.Tuning(table)
    start, stop = bench.start_times(tuning, band, coarse, PRESET, fref, phase, cycles)
    case = {"test": "phase_step", "params": str(params_path), "fref_hz": fref,
            "ref_start_s": start, "stop_s": stop}
    rtl = bench.rtl_parameters(band, coarse, PRESET, 1)
    rtl.update({"ACQ_KP_SHIFT": kp_shift, "ACQ_KI_SHIFT": ki_shift})
    result = run.run_case(work, name, case, rtl)
    _, errors = phase_errors(result["ref_edges"], result["fb_rises"], 1.0 / fref)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gains.py")
    parser.add_argument("--params", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--kp", default="1,2")
    parser.add_argument("--ki", default="3,4,5")
    parser.add_argument("--needed", default="2,4,10,12")
    parser.add_argument("--cycles", type=int, default=300)
    args = parser.parse_args(argv)
    params = ring.load_parameters(args.params)
    pathlib.Path(args.work).mkdir(parents=True, exist_ok=True)
    print("kp_shift ki_shift " + " ".join(f"settle_n{n}" for n in args.needed.split(",")) + " worst_last32_ps")
    for kp in (int(v) for v in args.kp.split(",")):
        for ki in (int(v) for v in args.ki.split(",")):
            settled = []
            worst = 0.0
            for needed in (float(v) for v in args.needed.split(",")):
                errors = acquire(args.work, params, needed, kp, ki, args.cycles)
                count = settle_cycles(errors, 10e-12)
                settled.append("-" if count is None else str(count))
                worst = max(worst, float(np.max(np.abs(errors[-32:]))) * 1e12)
            print(f"{kp} {ki} " + " ".join(settled) + f" {worst:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
