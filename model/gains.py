#!/usr/bin/env python3
"""Lock time from reset against the logic's parameters, over corners and start phases.

Each parameter set is passed to pll_ctrl as it is, so the RTL decides
everything; the model supplies the ring, the divider and the detector at the
corners whose parameter files are given.

usage: python3 model/gains.py --params tt=P.json --params ss=Q.json ...
           --set ACQ_KP_SHIFT=1,ACQ_KI_SHIFT=5 --set ... --work DIR
"""

import argparse
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

MODEL = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))

import bench  # noqa: E402

LIMIT_US = 5.0


def parse_set(text):
    return bench.rtl_overrides(filter(None, text.split(",")))


def one(job):
    work, corner, path, parameters, start, fref = job
    name = "lock_" + "_".join(f"{k}{v}" for k, v in sorted(parameters.items())) + f"_{corner}_{start}"
    result = bench.lock_from_reset(pathlib.Path(work) / corner, path, fref, name=name,
                                   release_s=20e-9 + start * 0.5e-9, seed=start + 1, rtl=parameters)
    return result["lock_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gains.py")
    parser.add_argument("--params", action="append", required=True, help="CORNER=FILE")
    parser.add_argument("--set", action="append", default=[""], help="NAME=VALUE,... of pll_ctrl")
    parser.add_argument("--starts", type=int, default=8)
    parser.add_argument("--fref", type=float, default=250e6)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    corners = []
    for item in args.params:
        corner, _, path = item.partition("=")
        if not path:
            raise SystemExit(f"gains.py: --params takes CORNER=FILE, not {item!r}")
        corners.append((corner, str(pathlib.Path(path).resolve())))
    sets = [parse_set(text) for text in args.set]

    print("parameters median_us worst_us starts_over_5us starts_unlocked")
    for parameters in sets:
        jobs = [(args.work, corner, path, parameters, start, args.fref)
                for corner, path in corners for start in range(args.starts)]
        with ProcessPoolExecutor(args.jobs) as pool:
            times = list(pool.map(one, jobs))
        unlocked = sum(time is None for time in times)
        values = np.array([bench.LOCK_LIMIT if time is None else time for time in times]) * 1e6
        label = ",".join(f"{k}={v}" for k, v in sorted(parameters.items())) or "defaults"
        print(f"{label} {np.median(values):.2f} {values.max():.2f} {int(np.sum(values > LIMIT_US))}"
              f" {unlocked}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
