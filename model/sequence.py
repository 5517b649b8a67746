"""Fine-code sequences of the dsm3 and dwa logic, run under cocotb on Icarus."""

import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer, with_timeout
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "model" / "hdl" / "dither_tap.sv"
SOURCES = [ROOT / "rtl" / "dsm3.sv", ROOT / "rtl" / "dwa.sv", HARNESS]
BUILD_DIR = ROOT / "build" / "noise" / "dither_tap"
TOPLEVEL = "dither_tap"
PERIOD_PS = 2000

# the loop filter holds the sum at 1.0 to 13.99998, so these are the only integer parts
INTEGER_RANGE = (1, 13)


def build(build_dir=BUILD_DIR):
    """Compile the harness with the RTL. Icarus is rerun only when a source is newer."""
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 timescale=("1ps", "1ps"))
    return Path(build_dir)


def fraction_code(fraction):
    """16-bit modulator input: integers are taken as the code, floats as a fraction of one."""
    if isinstance(fraction, (int, np.integer)):
        code = int(fraction)
    else:
        code = int(round(float(fraction) * 65536))
    if not 0 <= code <= 0xFFFF:
        raise ValueError(f"fraction {fraction} is outside 0 to 65535/65536")
    return code


def dither_sequence(integer, fraction, cycles, thermometer=False, build_dir=BUILD_DIR):
    """Run dsm3 and dwa at a constant code for a number of clk_mod cycles.

    Returns arrays y (modulator output), code (fine code) and unit (16-bit mask
    built from the code of the same row, as the ring sees it one cycle later).
    """
    if not INTEGER_RANGE[0] <= int(integer) <= INTEGER_RANGE[1]:
        raise ValueError(f"integer part {integer} is outside {INTEGER_RANGE}")
    if int(cycles) < 1:
        raise ValueError("at least one cycle is needed")
    fraction_value = fraction_code(fraction)
    mode = 1 if thermometer else 0

    build_dir = build(build_dir)
    run_dir = build_dir / f"run_{int(integer)}_{fraction_value:04x}_{mode}_{int(cycles)}"
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "sequence.txt"
    path.unlink(missing_ok=True)

    # one extra row, because the mask of the last code appears a cycle later
    environment = {
        "DITHER_INTEGER": str(int(integer)),
        "DITHER_FRACTION": str(fraction_value),
        "DITHER_MODE": str(mode),
        "DITHER_ROWS": str(int(cycles) + 1),
    }
    results = run_dir / "results.xml"
    runner = get_runner("icarus")
    model_dir = str(Path(__file__).resolve().parent)
    added = model_dir not in sys.path
    if added:
        sys.path.insert(0, model_dir)
    try:
        runner.test(test_module="sequence", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=build_dir, test_dir=run_dir, results_xml=str(results),
                    extra_env=environment, plusargs=[f"+sequence={path}"],
                    log_file=run_dir / "simulation.log")
    except SystemExit as error:
        raise RuntimeError(f"the dither_tap simulation failed ({error.code})") from None
    finally:
        if added:
            sys.path.remove(model_dir)

    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise RuntimeError(f"the dither_tap run reported {failed} of {tests} tests failed")
    return read_sequence(path, cycles)


def read_sequence(path, cycles):
    """Parse a harness file of cycles + 1 rows. A missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sequence file {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 fields, found {line!r}")
        try:
            rows.append((int(fields[0], 10), int(fields[1], 10), int(fields[2], 16)))
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable row {line!r}") from None
    if len(rows) != int(cycles) + 1:
        raise ValueError(f"{path}: {len(rows)} rows, expected {int(cycles) + 1}")

    data = np.array(rows, dtype=np.int64)
    y, code, unit = data[:-1, 0], data[:-1, 1], data[1:, 2]
    if y.min() < -1 or y.max() > 2:
        raise ValueError(f"{path}: modulator output outside -1 to 2")
    if code.min() < 0 or code.max() > 15 or unit.min() < 0 or unit.max() > 0xFFFF:
        raise ValueError(f"{path}: code or mask out of range")
    counts = np.array([bin(int(mask)).count("1") for mask in unit])
    if not np.array_equal(counts, code):
        row = int(np.argmax(counts != code))
        raise ValueError(f"{path}: mask of row {row} holds {counts[row]} units for code {code[row]}")
    return {"y": y, "code": code, "unit": unit}


@cocotb.test()
async def record(dut):
    integer = int(os.environ["DITHER_INTEGER"])
    fraction = int(os.environ["DITHER_FRACTION"])
    rows = int(os.environ["DITHER_ROWS"])

    dut.rst_n.value = 0
    dut.mode.value = int(os.environ["DITHER_MODE"])
    dut.code_integer.value = integer
    dut.code_fraction.value = fraction
    dut.rows.value = rows
    Clock(dut.clk_mod, PERIOD_PS, unit="ps", impl="gpi").start()

    # release between a rising and a falling edge, so the first row is the first code
    await RisingEdge(dut.clk_mod)
    await RisingEdge(dut.clk_mod)
    await Timer(PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 1

    await with_timeout(RisingEdge(dut.done), (rows + 4) * PERIOD_PS, timeout_unit="ps")
