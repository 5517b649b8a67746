import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "refloss"
SCRIPT = ROOT / "tb" / "refloss.py"

spec = importlib.util.spec_from_file_location("refloss", SCRIPT)
refloss = importlib.util.module_from_spec(spec)
spec.loader.exec_module(refloss)

VDD = 0.7
EDGE = 20e-12
PERIOD = 5e-9


def wave(times, first, changes):
    """a level that starts at first and moves at each change time, with short ramps"""
    corners = [(0.0, first)]
    level = first
    for time in changes:
        corners += [(time - EDGE / 2, level), (time + EDGE / 2, VDD - level)]
        level = VDD - level
    corner_times, corner_values = zip(*corners)
    return np.interp(times, corner_times, corner_values)


def reference_changes(period=PERIOD, holds=(30e-9, 30e-9), order=("low", "high")):
    """edges of a reference that runs, stops at each level of order in turn
    and returns after each; returns the edges, each stop's (last rise, last
    edge, return) and the record's end"""
    levels = [(0, 1e-9)]
    marks = []
    for hold, level in zip(holds, order):
        levels += [(1, 0.48 * period), (0, 0.52 * period), (1, 0.52 * period)]
        if level == "low":
            marks.append((len(levels) - 1, len(levels)))
            levels += [(0, hold)]
        else:
            levels += [(0, 0.48 * period)]
            marks.append((len(levels), len(levels)))
            levels += [(1, hold), (0, 0.52 * period)]
    levels += [(1, 0.48 * period), (0, 0.52 * period), (1, 0.5 * period), (0, 1e-9)]
    starts = np.concatenate([[0.0], np.cumsum([hold for _, hold in levels])])
    changes = [float(starts[index]) for index in range(1, len(levels)) if levels[index][0] != levels[index - 1][0]]
    stops = [(float(starts[rise]), float(starts[last]), float(starts[last + 1])) for rise, last in marks]
    return changes, stops, float(starts[-1])


def record(trips, clears, extra=(), holds=(30e-9, 30e-9), order=("low", "high"), period=PERIOD):
    """reference and flag: the flag clears 0.3 ns after the first rising edge,
    rises trips[i] after each stop and falls clears[i] after each return"""
    changes, stops, stop = reference_changes(period, holds, order)
    times = np.arange(0.0, stop, 5e-12)
    flag = [changes[0] + 0.3e-9]
    for (last_rise, last, back), trip, clear in zip(stops, trips, clears):
        flag += [last + trip, back + clear]
    flag = sorted(flag + list(extra))
    return times, wave(times, 0.0, changes), wave(times, VDD, flag), stops


def test_known_answer():
    t, ref, lost, stops = record([8e-9, 9e-9], [0.4e-9, 0.5e-9])
    figures = refloss.record_figures(t, ref, lost, VDD, PERIOD)
    low, high = figures["stops"]
    assert low["level"] == "low" and high["level"] == "high"
    assert low["trip_s"] == pytest.approx(8e-9, rel=1e-3)
    assert high["trip_s"] == pytest.approx(9e-9, rel=1e-3)
    # the stop low follows a high of 0.52 period
    assert low["from_rise_s"] == pytest.approx(8e-9 + 0.52 * PERIOD, rel=1e-3)
    assert high["from_rise_s"] == pytest.approx(9e-9, rel=1e-3)
    assert low["clear_s"] == pytest.approx(0.4e-9, rel=1e-2)
    assert high["clear_s"] == pytest.approx(0.5e-9, rel=1e-2)
    assert figures["false_trips"] == 0


def test_a_flag_while_the_reference_runs_is_counted():
    changes, _, _ = reference_changes()
    pulse = [changes[2] + 1e-9, changes[2] + 1.5e-9]
    t, ref, lost, _ = record([8e-9, 9e-9], [0.4e-9, 0.5e-9], extra=pulse)
    assert refloss.record_figures(t, ref, lost, VDD, PERIOD)["false_trips"] == 1


def test_a_flag_after_the_return_is_counted():
    _, stops, _ = reference_changes()
    back = stops[0][2]
    t, ref, lost, _ = record([8e-9, 9e-9], [0.4e-9, 0.5e-9], extra=[back + 2e-9, back + 2.2e-9])
    assert refloss.record_figures(t, ref, lost, VDD, PERIOD)["false_trips"] == 1


def test_stops_in_the_swapped_order_fail():
    t, ref, lost, _ = record([8e-9, 9e-9], [0.4e-9, 0.5e-9], order=("high", "low"))
    with pytest.raises(refloss.MeasureError, match="stops high"):
        refloss.record_figures(t, ref, lost, VDD, PERIOD)
    figures = refloss.record_figures(t, ref, lost, VDD, PERIOD, expected=("high", "low"))
    assert [stop["level"] for stop in figures["stops"]] == ["high", "low"]
    assert figures["stops"][0]["trip_s"] == pytest.approx(8e-9, rel=1e-3)


def test_an_inverted_flag_fails():
    t, ref, lost, _ = record([8e-9, 9e-9], [0.4e-9, 0.5e-9])
    with pytest.raises(refloss.MeasureError):
        refloss.record_figures(t, ref, VDD - lost, VDD, PERIOD)


def test_a_flag_that_never_comes_fails():
    t, ref, lost, stops = record([8e-9, 9e-9], [0.4e-9, 0.5e-9])
    last, back = stops[1][1], stops[1][2]
    held = lost.copy()
    held[(t > last) & (t < back + 1e-9)] = 0.0
    with pytest.raises(refloss.MeasureError, match="no flag in the high stop"):
        refloss.record_figures(t, ref, held, VDD, PERIOD)


def test_a_flag_that_does_not_clear_fails():
    t, ref, lost, _ = record([8e-9, 9e-9], [0.4e-9, 6e-9])
    with pytest.raises(refloss.MeasureError, match="does not fall"):
        refloss.record_figures(t, ref, lost, VDD, PERIOD)


def test_flag_events_keep_a_missing_trip_as_none():
    t, ref, lost, stops = record([8e-9, 9e-9], [0.4e-9, 0.5e-9])
    last, back = stops[0][1], stops[0][2]
    held = lost.copy()
    held[(t > last) & (t < back + 1e-9)] = 0.0
    edges, found = refloss.stops(t, ref, VDD, PERIOD, ("low", "high"))
    events = refloss.flag_events(t, held, VDD, edges, found)
    assert events["stops"][0]["trip_s"] is None
    assert events["stops"][1]["trip_s"] == pytest.approx(9e-9, rel=1e-3)


def test_edge_time_known_answer():
    t = np.arange(0.0, 10e-9, 1e-12)
    ref = wave(t, 0.0, [2e-9, 5e-9])
    assert refloss.edge_time(t, ref, VDD) == pytest.approx(0.8 * EDGE, rel=1e-2)


def run_figures(low, high, clear_low, clear_high, fref, false_trips=0):
    return {"stops": [{"level": "low", "trip_s": low, "from_rise_s": low + 0.52 / fref, "clear_s": clear_low},
                      {"level": "high", "trip_s": high, "from_rise_s": high, "clear_s": clear_high}],
            "false_trips": false_trips, "edge_s": 10e-12}


@pytest.mark.parametrize("order", [0, 1])
def test_bench_takes_the_worst_run_in_either_order(order):
    runs = [(200e6, run_figures(8e-9, 9e-9, 0.4e-9, 0.3e-9, 200e6)),
            (300e6, run_figures(8.5e-9, 8.8e-9, 0.2e-9, 0.6e-9, 300e6, false_trips=1))]
    if order:
        runs.reverse()
    figures = refloss.bench_figures(dict(runs))
    assert figures["trip_low_ns"] == pytest.approx(8.0)
    assert figures["trip_high_ns"] == pytest.approx(8.8)
    assert figures["clear_ns"] == pytest.approx(0.6)
    assert figures["false_trips"] == 1
    # 200 MHz: the later of 9 ns and 8 + 2.6 ns; 300 MHz: of 8.8 and 8.5 + 1.733 ns
    assert figures["trip_periods_200"] == pytest.approx(10.6e-9 * 200e6)
    assert figures["trip_periods_300"] == pytest.approx((8.5e-9 + 0.52 / 300e6) * 300e6)


def test_model_parameters_refuse_a_false_trip():
    params = refloss.model_params(run_figures(8e-9, 9e-9, 0.4e-9, 0.3e-9, 300e6))
    assert params == {"trip_low_s": 8e-9, "trip_high_s": 9e-9, "clear_s": 0.4e-9}
    with pytest.raises(refloss.MeasureError):
        refloss.model_params(run_figures(8e-9, 9e-9, 0.4e-9, 0.3e-9, 300e6, false_trips=1))


# the command line on recorded cases

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cli_known_case():
    result = run_cli("figures", "--vdd", "0.7", "--run", f"200e6:{CASES / 'known.txt'}")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["trip_low_ns"] == pytest.approx(8.0, rel=1e-3)
    assert figures["trip_high_ns"] == pytest.approx(9.0, rel=1e-3)
    assert figures["clear_ns"] == pytest.approx(0.5, rel=1e-2)
    assert figures["false_trips"] == 0
    assert figures["trip_periods_200"] == pytest.approx((8e-9 + 2.6e-9) * 200e6, rel=1e-3)


def test_cli_params_case(tmp_path):
    out = tmp_path / "ref_loss.json"
    result = run_cli("params", "--vdd", "0.7", "--run", f"200e6:{CASES / 'known.txt'}", "--out", str(out))
    assert result.returncode == 0, result.stderr
    params = json.loads(out.read_text())
    assert params["trip_low_s"] == pytest.approx(8e-9, rel=1e-3)
    assert params["trip_high_s"] == pytest.approx(9e-9, rel=1e-3)
    assert params["clear_s"] == pytest.approx(0.5e-9, rel=1e-2)


@pytest.mark.parametrize("name", ["swapped.txt", "garbled.txt", "no_flag.txt", "no_lost.txt", "absent.txt"])
def test_cli_bad_input_fails(name):
    result = run_cli("figures", "--vdd", "0.7", "--run", f"200e6:{CASES / name}")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("run", ["200e6", "x:known.txt", "0:known.txt"])
def test_cli_bad_run_argument_fails(run):
    result = run_cli("figures", "--vdd", "0.7", "--run", run)
    assert result.returncode != 0
    assert result.stdout == ""
