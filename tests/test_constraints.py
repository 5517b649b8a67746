"""The logic's constraints against the analog blocks that take its outputs."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "pll_ctrl.sdc"

# outputs that the retiming register samples on the falling clk_mod edge
REGISTER_OUTPUTS = ("band[*]", "coarse[*]", "unit[*]", "out_en", "lock", "ref_lost", "cal_fail")


def commands():
    text = re.sub(r"\\\n", " ", SDC.read_text())
    lines = [line.split("#", 1)[0].strip() for line in text.splitlines()]
    return [line for line in lines if line]


def ports_of(line):
    found = re.search(r"get_ports\s+(?:\{([^}]*)\}|([^\s\]]+))", line)
    if not found:
        return []
    return (found.group(1) or found.group(2)).split()


def options(line):
    return re.sub(r"\[.*\]", "", line).split()


def test_clk_mod_is_timed_at_the_fastest_search_clock():
    clocks = [options(line) for line in commands() if line.startswith("create_clock") and "clk_mod" in line]
    assert len(clocks) == 1
    period = float(clocks[0][clocks[0].index("-period") + 1])
    assert period == 800


def test_register_outputs_arrive_by_the_falling_edge():
    delays = {}
    for line in commands():
        if not line.startswith("set_output_delay"):
            continue
        words = options(line)
        for port in ports_of(line):
            for bound in ("-max", "-min"):
                if bound in words:
                    delays[(port, bound)] = words
    for port in REGISTER_OUTPUTS:
        words = delays.get((port, "-max"))
        assert words is not None, f"{port}: no set_output_delay -max"
        assert "-clock_fall" in words and words[words.index("-clock") + 1] == "clk_mod", \
            f"{port}: outputs not constrained to the falling clk_mod edge"
        assert float(words[words.index("-max") + 1]) == 0, \
            f"{port}: outputs not constrained to the falling clk_mod edge"


def test_divider_phase_captures_are_false_paths_both_ways():
    """Both ends of the window's phase capture are cut, and the pattern names real registers."""
    captures = re.findall(r"(phase_\w+)\s*<=\s*\{fb, clk_mod, div4\}",
                          (ROOT / "rtl" / "ref_window.sv").read_text())
    assert sorted(set(captures)) == ["phase_close", "phase_open"]
    cuts = {}
    for line in commands():
        if line.startswith("set_false_path") and "get_cells" in line:
            words = options(line)
            patterns = re.search(r"get_cells\s+\{([^}]*)\}", line).group(1).split()
            cuts.setdefault(words[1], set()).update(patterns)
    for direction in ("-from", "-to"):
        for register in captures:
            assert any(re.fullmatch(pattern.replace(".", r"\.").replace("*", ".*"), f"u_ref_window.{register}[0]")
                       for pattern in cuts.get(direction, ())), f"{register}: no set_false_path {direction}"


LOOP_PATTERNS = {"u_filter.*", "u_dsm.*", "u_dwa.pointer*", "u_dwa.code_applied*", "u_mean.*"}


def loop_register_patterns():
    for line in commands():
        if line.startswith("set loop_registers"):
            return set(re.search(r"get_cells[^{]*\{([^}]*)\}", line).group(1).split())
    raise AssertionError("no loop_registers set in the constraints")


def test_loop_registers_are_the_closed_loop_registers_only():
    patterns = loop_register_patterns()
    assert patterns == LOOP_PATTERNS
    for name in ("u_dwa.unit[3]", "u_sequencer.state[0]", "u_count.count[2]", "u_regs.integral_preset[4]"):
        assert not any(re.fullmatch(p.replace(".", r"\.").replace("*", ".*"), name) for p in patterns), name
    dwa = (ROOT / "rtl" / "dwa.sv").read_text()
    assert re.search(r"end else if \(enable\) begin\s+code_applied <= code;", dwa), \
        "the DWA pointer and applied code must capture only with the loop running"


def test_loop_registers_take_two_periods_both_ways():
    cycles = {}
    for line in commands():
        if line.startswith("set_multicycle_path") and "$loop_registers" in line:
            words = line.split()
            kind = "-setup" if "-setup" in words else "-hold"
            count = int(words[words.index(kind) + 1])
            direction = "-from" if words[words.index("$loop_registers") - 1] == "-from" else "-to"
            cycles[(kind, direction)] = count
    assert cycles == {("-setup", "-to"): 2, ("-hold", "-to"): 1,
                      ("-setup", "-from"): 2, ("-hold", "-from"): 1}
