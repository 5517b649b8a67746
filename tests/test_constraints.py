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
