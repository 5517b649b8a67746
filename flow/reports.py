"""Figures of the logic's physical flow, read from the reports in a flow/run.tcl work folder."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
TIME_UNIT = re.compile(r"^\s*time\s+(\d+(?:\.\d+)?)?\s*(fs|ps|ns|us)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
# the tree builder's dummy loads leave their outputs open, so they have no net to annotate
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")
DRC_VIOLATION = re.compile(r"^\s*violation type:\s*\S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox =|congestion information:|comment:|\S+ = )")
DRC_FINAL = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
CPU = re.compile(r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")


class ReportError(Exception):
    """A report is missing, incomplete or not in the expected form."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def time_unit_ns(text, name="timing report"):
    units = [match for match in map(TIME_UNIT.match, text.splitlines()) if match]
    if len(units) != 1:
        raise ReportError(f"{name}: expected one time unit line from report_units, found {len(units)}")
    scale = float(units[0].group(1) or 1.0)
    return scale * TIME_UNITS_NS[units[0].group(2)]


def path_slacks(text, name="timing report"):
    """Slack of every reported path, in ns, by path type (max for setup, min for hold)."""
    unit = time_unit_ns(text, name)
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise ReportError(f"{name}: no paths")
    slacks = {"max": [], "min": []}
    for block in blocks:
        kinds = [match.group(1) for match in map(PATH_TYPE.match, block.splitlines()) if match]
        values = [match for match in map(SLACK.match, block.splitlines()) if match]
        if len(kinds) != 1 or len(values) != 1:
            raise ReportError(f"{name}: a path without exactly one path type and one slack")
        slack = float(values[0].group(1))
        # a garbled sign shows as a verdict that disagrees with the number
        if (slack < 0) != (values[0].group(2) == "VIOLATED"):
            raise ReportError(f"{name}: slack {slack} marked {values[0].group(2)}")
        slacks[kinds[0]].append(slack * unit)
    for kind, label in (("max", "setup"), ("min", "hold")):
        if not slacks[kind]:
            raise ReportError(f"{name}: no {label} path")
    return slacks


def unannotated_drivers(text, name="timing report"):
    """Drivers that report_parasitic_annotation lists without parasitics, total and partial."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = UNANNOTATED.match(line)
        if not match:
            continue
        kind, count = ("partial" if match.group(2) else "total"), int(match.group(1))
        if kind in found:
            raise ReportError(f"{name}: two {kind} counts of unannotated drivers")
        pins = []
        for listed in lines[index + 1:]:
            if not listed.startswith(" ") or not listed.strip():
                break
            pins.append(listed.strip())
        if len(pins) != count:
            raise ReportError(f"{name}: {count} unannotated drivers counted and {len(pins)} listed")
        found[kind] = pins
    if set(found) != {"total", "partial"}:
        raise ReportError(f"{name}: no parasitic annotation counts")
    return found["total"] + found["partial"]


def corner_slacks(text, name="timing report"):
    """Worst setup and hold slack of one corner's report, in ns."""
    missing = [pin for pin in unannotated_drivers(text, name) if not DUMMY_LOAD.match(pin)]
    if missing:
        raise ReportError(f"{name}: {len(missing)} drivers without parasitics, first {missing[0]}")
    slacks = path_slacks(text, name)
    return {"setup": min(slacks["max"]), "hold": min(slacks["min"])}


def worst(corners):
    """Worst setup and hold slack over the corners, each a dict of setup and hold."""
    if not corners:
        raise ReportError("no corner timed")
    return {check: min(corner[check] for corner in corners) for check in ("setup", "hold")}


def drc_violations(report, log, name="5_route_drc.rpt"):
    """Violations in the detailed router's final DRC report, checked against its last count in the log."""
    count = 0
    for line in report.splitlines():
        if DRC_VIOLATION.match(line):
            count += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise ReportError(f"{name}: unexpected line {line.strip()!r}")
    finals = [int(match.group(1)) for match in map(DRC_FINAL.match, log.splitlines()) if match]
    if not finals:
        raise ReportError("the detailed routing log has no violation count")
    if finals[-1] != count:
        raise ReportError(f"{name} lists {count} violations and the routing log {finals[-1]}")
    return count


def antenna_violations(log, name="antenna log"):
    counts = [int(match.group(1)) for match in map(ANTENNA.match, log.splitlines()) if match]
    if len(counts) != 1:
        raise ReportError(f"{name}: expected one net violation count from check_antennas, found {len(counts)}")
    return counts[0]


def cell_report(text, name="cell report"):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("cells", "area_um2"):
            raise ReportError(f"{name}: unexpected line {line.strip()!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ReportError(f"{name}: {fields[1]!r} is not a number") from None
    if set(values) != {"cells", "area_um2"} or values["cells"] <= 0:
        raise ReportError(f"{name}: no cell count and area")
    return int(values["cells"]), values["area_um2"]


def cpu_seconds(logs):
    """CPU time summed over the step logs, each of which must state it."""
    total = 0.0
    for name, text in logs:
        found = CPU.findall(text)
        if not found:
            raise ReportError(f"{name}: no CPU time")
        total += sum(float(user) + float(system) for user, system in found)
    return total


def folder_figures(work):
    work = Path(work)
    base = Path("asap7", "pll_ctrl", "base")
    logs = work / "logs" / base
    check = work / "check"

    corners = {}
    for corner in CORNERS:
        path = check / f"timing_{corner}.rpt"
        corners[corner] = corner_slacks(read(path), path.name)
    by_corner = {}
    for corner, slacks in corners.items():
        by_corner[f"setup_slack_{corner}_ns"] = slacks["setup"]
        by_corner[f"hold_slack_{corner}_ns"] = slacks["hold"]
    total = worst(list(corners.values()))

    drc = drc_violations(read(work / "reports" / base / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antennas = antenna_violations(read(check / "layout.log"), "layout.log")
    cells, area = cell_report(read(check / "cells.txt"), "cells.txt")

    step_logs = sorted(logs.glob("*.log")) + sorted(check.glob("*.log"))
    if not step_logs:
        raise ReportError(f"no logs in {logs}")
    cpu = cpu_seconds([(path.name, path.read_text(errors="replace")) for path in step_logs])

    figures = {
        "setup_slack_ns": total["setup"],
        "hold_slack_ns": total["hold"],
        "drc_violations": drc,
        "antenna_violations": antennas,
        "cell_count": cells,
        "area_um2": area,
        "cpu_s": cpu,
    }
    return figures, by_corner


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="work folder of flow/run.tcl")
    args = parser.parse_args(argv)
    try:
        figures, by_corner = folder_figures(args.work)
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    for name, value in by_corner.items():
        print(f"{name} = {number(value)}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
