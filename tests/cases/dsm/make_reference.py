"""Writes reference.json beside this file: the error spectrum of the modulator as it stood
before its quantiser loop was closed in one clock, run on the spectrum bench under Icarus.

Run from anywhere in the repository: python3 tests/cases/dsm/make_reference.py
"""

import json
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "model"))
import dsm_reference as reference  # noqa: E402

# last commit of the modulator with its whole quantiser input in the loop
COMMIT = "ae724e97dbdac64789de51b3d2c09bf0145c4069"
CYCLES = 1 << 19
SEGMENT = 8192
BAND_DIVISORS = (64, 32, 16)


def main():
    source = subprocess.run(["git", "-C", str(ROOT), "show", f"{COMMIT}:rtl/dsm3.sv"],
                            capture_output=True, text=True, check=True).stdout
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "dsm3.sv").write_text(source)
        binary = work / "bench"
        subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"),
                        "-s", "tb_dsm3_spectrum", "-P", f"tb_dsm3_spectrum.CYCLES={CYCLES}",
                        "-o", str(binary), str(work / "dsm3.sv"),
                        str(ROOT / "tests" / "rtl" / "tb_dsm3_spectrum.sv")], check=True)
        run = subprocess.run(["vvp", "-n", str(binary), f"+dump={work / 'spectrum.txt'}"],
                             capture_output=True, text=True, cwd=work, check=True)
        if "PASS" not in run.stdout or "FAIL" in run.stdout:
            sys.exit(run.stdout + run.stderr)
        data = np.loadtxt(work / "spectrum.txt", dtype=np.int64, ndmin=2)

    if data.shape != (CYCLES, 3):
        sys.exit(f"dump holds {data.shape}")
    x, y, decision = data.T
    figures = reference.error_bands(x / reference.ONE, y, SEGMENT,
                                    [1.0 / divisor for divisor in BAND_DIVISORS])
    clipped = int(np.count_nonzero((decision < reference.Y_MIN) | (decision > reference.Y_MAX)))
    table = {
        "commit": COMMIT,
        "cycles": CYCLES,
        "segment": SEGMENT,
        "band_divisors": list(BAND_DIVISORS),
        "error_over_ntf_db": [round(float(value), 4) for value in figures],
        "clipped": clipped,
        "x_sum": int(x.sum()),
    }
    body = json.dumps(table, indent=1)[1:]
    header = '{"generated": "by tests/cases/dsm/make_reference.py, do not edit",'
    (HERE / "reference.json").write_text(header + body + "\n")
    for divisor, figure in zip(BAND_DIVISORS, figures):
        print(f"up to fs/{divisor}: {figure:+.3f} dB")
    print(f"clipped {clipped} times")


if __name__ == "__main__":
    main()
