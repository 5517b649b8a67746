"""Builds pll_ctrl with a parameter set and runs one cocotb case on Icarus."""

import fcntl
import hashlib
import json
import os
import pathlib
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import Icarus, get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"


class RunError(RuntimeError):
    pass


class VcdIcarus(Icarus):
    """Icarus with its dumper set to VCD, which OpenSTA reads; the runner
    otherwise passes -none or -fst to vvp."""

    def _test_command(self):
        commands = super()._test_command()
        return [["-vcd" if arg in ("-none", "-fst") else arg for arg in command] for command in commands]


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RunError("no RTL in rtl/")
    return files


def build(work, parameters, toplevel="pll_ctrl", extra_sources=(), extra_roots=()):
    """Compiles once per parameter set and returns the build folder."""
    key = json.dumps({"top": toplevel, "p": parameters, "x": [str(s) for s in extra_sources],
                      "r": list(extra_roots)}, sort_keys=True)
    folder = pathlib.Path(work) / ("build_" + hashlib.sha1(key.encode()).hexdigest()[:12])
    folder.mkdir(parents=True, exist_ok=True)
    # cases run side by side can share a parameter set, so one builds at a time
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner = get_runner("icarus")
        runner.build(
            sources=[*sources(), *extra_sources],
            hdl_toplevel=toplevel,
            parameters=parameters,
            build_dir=folder,
            build_args=[arg for root in extra_roots for arg in ("-s", root)],
            timescale=("1ps", "1fs"),
            log_file=folder / "build.log",
        )
    return folder


def failures(results_xml):
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise RunError(f"{results_xml}: no readable results: {error}") from error
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise RunError(f"{results_xml}: no test case ran")
    return [c.get("name") for c in cases if c.find("failure") is not None or c.find("error") is not None]


def run_case(work, name, case, parameters, test_module="loop_test", toplevel="pll_ctrl",
             module_path=MODEL, extra_sources=(), extra_roots=(), plusargs=()):
    """Runs case['test'] with the case written to a file; returns its result."""
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    folder = build(work, parameters, toplevel, extra_sources, extra_roots)
    case = dict(case)
    case["result"] = str(work / f"{name}.result.json")
    case_path = work / f"{name}.case.json"
    case_path.write_text(json.dumps(case, indent=1))
    if os.path.exists(case["result"]):
        os.remove(case["result"])

    runner = VcdIcarus() if any(arg.startswith("+vcd=") for arg in plusargs) else get_runner("icarus")
    paths = [str(module_path), str(MODEL)]
    if os.environ.get("PYTHONPATH"):
        paths.append(os.environ["PYTHONPATH"])
    results = runner.test(
        test_module=test_module,
        hdl_toplevel=toplevel,
        hdl_toplevel_lang="verilog",
        testcase=case["test"],
        build_dir=folder,
        test_dir=work,
        results_xml=str(work / f"{name}.results.xml"),
        extra_env={"MODEL_CASE": str(case_path), "PYTHONPATH": os.pathsep.join(paths)},
        log_file=work / f"{name}.log",
        plusargs=list(plusargs),
        seed=case.get("seed", 1),
    )
    failed = failures(results)
    if failed:
        raise RunError(f"{name}: cocotb case {', '.join(failed)} failed, see {work / (name + '.log')}")
    try:
        with open(case["result"]) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"{name}: no result written ({error})") from error
