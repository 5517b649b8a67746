import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "mismatch.py"

spec = importlib.util.spec_from_file_location("mismatch", SCRIPT)
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

VDD = 0.7
PERIOD = 100e-12
T = np.arange(0.0, 400e-12, 0.5e-12)


def square(t, rises, high_for, edge=2e-12):
    """a clock high for high_for after each rise, with short ramps"""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - rise - high_for) / edge + 0.5, 0, 1)
        v = np.maximum(v, np.minimum(up, 1 - down))
    return VDD * v


# clock high from 100 to 150 ps and 200 to 250 ps, so it closes at 150 ps and
# the hold runs to 200 ps
CLOCK = square(T, [100e-12, 200e-12, 300e-12], 50e-12)
TRIP = np.full_like(T, 0.35)


def node_with(levels):
    """a node at each level over (start, stop, level) spans, 0 elsewhere"""
    v = np.zeros_like(T)
    for start, stop, value in levels:
        v[(T >= start) & (T < stop)] = value
    return v


def window(times, values, close="fall"):
    return {"close": close, "period": PERIOD, "times": times, "values": values}


def test_margin_known_answer():
    node = node_with([(140e-12, 210e-12, 0.55)])
    margins, sides = mismatch.window_margins(T, node, TRIP, CLOCK, window([150e-12], [1]), VDD)
    assert margins == [pytest.approx(0.20)]
    assert sides == [1]


def test_margin_of_a_zero_counts_the_other_way():
    node = node_with([(140e-12, 210e-12, 0.55)])
    margins, _ = mismatch.window_margins(T, node, TRIP, CLOCK, window([150e-12], [0]), VDD)
    assert margins == [pytest.approx(-0.20)]


def test_margin_takes_the_lowest_point_of_the_hold():
    node = node_with([(140e-12, 170e-12, 0.55), (170e-12, 210e-12, 0.45)])
    margins, _ = mismatch.window_margins(T, node, TRIP, CLOCK, window([150e-12], [1]), VDD)
    assert margins == [pytest.approx(0.10)]


def test_margin_on_the_swapped_edge_reads_another_hold():
    # a node high only while the clock is high reads well over the hold that
    # starts on the rise and below the trip over the one that starts on the fall
    node = node_with([(95e-12, 155e-12, 0.60)])
    on_rise, _ = mismatch.window_margins(T, node, TRIP, CLOCK, window([100e-12], [1], "rise"), VDD)
    on_fall, _ = mismatch.window_margins(T, node, TRIP, CLOCK, window([150e-12], [1]), VDD)
    assert on_rise == [pytest.approx(0.25)]
    assert on_fall == [pytest.approx(-0.35)]


def test_a_clock_that_never_closes_fails_the_hold():
    node = node_with([(140e-12, 210e-12, 0.55)])
    margins, sides = mismatch.window_margins(T, node, TRIP, np.zeros_like(T), window([150e-12], [1]), VDD)
    assert margins == [-VDD]
    assert sides == [None]


def test_counted_holds_take_the_side_they_hold():
    node = node_with([(140e-12, 210e-12, 0.55), (240e-12, 310e-12, 0.05)])
    spec = {"close": "fall", "period": PERIOD, "after": 120e-12, "count": 2}
    margins, sides = mismatch.window_margins(T, node, TRIP, CLOCK, spec, VDD)
    assert sides == [1, 0]
    assert margins == [pytest.approx(0.20), pytest.approx(0.30)]


# judge: a table of samples, each with one held node


def table_of(levels):
    table = {"time": T}
    for k, value in enumerate(levels):
        table[f"v(xs{k}.m)"] = node_with([(140e-12, 210e-12, value)])
        table[f"v(xs{k}.trip)"] = TRIP
        table[f"v(xs{k}.clk)"] = CLOCK
    return table


def plan_of(samples, windows=None):
    if windows is None:
        windows = [dict(window([150e-12], [1]), node="xs{k}.m", trip="xs{k}.trip", clock="xs{k}.clk")]
    return {"cell": "phase", "samples": samples, "period": PERIOD, "windows": windows, "outputs": []}


def test_judge_sigma_known_answer():
    # reference 0.55, drawn samples at margins 0.10, 0.20, 0.30: mean 0.2, spread 0.1
    figures = mismatch.judge(table_of([0.55, 0.45, 0.55, 0.65]), plan_of(3), VDD)
    assert figures["failures"] == 0
    assert figures["margin_mean_mv"] == pytest.approx(200)
    assert figures["margin_spread_mv"] == pytest.approx(100)
    assert figures["margin_sigma"] == pytest.approx(2.0)
    assert figures["margin_nominal_mv"] == pytest.approx(200)


def test_judge_counts_a_sample_on_the_wrong_side():
    figures = mismatch.judge(table_of([0.55, 0.45, 0.30, 0.65]), plan_of(3), VDD)
    assert figures["failures"] == 1
    assert figures["margin_least_mv"] == pytest.approx(-50)


@pytest.mark.parametrize("order", [0, 1])
def test_judge_takes_the_worst_event_in_either_order(order):
    table = table_of([0.55, 0.45, 0.55, 0.65])
    for k, value in enumerate([0.05, 0.15, 0.05, 0.10]):
        table[f"v(xs{k}.n)"] = node_with([(140e-12, 210e-12, value)])
    wide = dict(window([150e-12], [1]), node="xs{k}.m", trip="xs{k}.trip", clock="xs{k}.clk")
    # margins 0.20, 0.30, 0.25 for a zero: mean 0.25, spread 0.05, 5 sigma
    tight = dict(window([150e-12], [0]), node="xs{k}.n", trip="xs{k}.trip", clock="xs{k}.clk")
    windows = [wide, tight] if order == 0 else [tight, wide]
    figures = mismatch.judge(table, plan_of(3, windows), VDD)
    assert figures["margin_sigma"] == pytest.approx(2.0)
    assert figures["worst_event"] == "m#0"


def test_judge_fails_a_wrong_output():
    table = table_of([0.55, 0.45, 0.55, 0.65])
    for k in range(4):
        table[f"v(xs{k}.q)"] = np.full_like(T, VDD if k != 2 else 0.0)
    plan = plan_of(3)
    plan["outputs"] = [{"node": "xs{k}.q", "times": [300e-12], "values": [1]}]
    assert mismatch.judge(table, plan, VDD)["failures"] == 1


def test_judge_fails_when_the_reference_fails():
    with pytest.raises(mismatch.MeasureError, match="reference sample"):
        mismatch.judge(table_of([0.30, 0.45, 0.55, 0.65]), plan_of(3), VDD)


def test_judge_without_a_column_fails():
    table = table_of([0.55, 0.45, 0.55, 0.65])
    del table["v(xs2.trip)"]
    with pytest.raises(mismatch.MeasureError, match="no column"):
        mismatch.judge(table, plan_of(3), VDD)


def test_toggling_stage_that_misses_a_toggle_fails():
    table = {"time": T}
    spec = {"node": "xs{k}.m", "trip": "xs{k}.trip", "clock": "xs{k}.clk", "close": "fall",
            "period": PERIOD, "after": 120e-12, "count": 2, "values": "toggle"}
    for k, second in enumerate([0.05, 0.05, 0.60]):
        table[f"v(xs{k}.m)"] = node_with([(140e-12, 210e-12, 0.60), (240e-12, 310e-12, second)])
        table[f"v(xs{k}.trip)"] = TRIP
        table[f"v(xs{k}.clk)"] = CLOCK
    assert mismatch.judge(table, plan_of(2, [spec]), VDD)["failures"] == 1


# the ring's period and edges


def trapezoid(period, ramp, cycles=6, step=0.25e-12):
    t = np.arange(0.0, cycles * period, step)
    phase = (t % period)
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - period / 2) / ramp, 0, 1)
    return t, VDD * (rising - falling)


def test_ring_edges_known_answer():
    t, v = trapezoid(110e-12, 40e-12)
    figures = mismatch.ring_edges(t, v, VDD, 20e-12)
    assert figures["period_ps"] == pytest.approx(110, rel=1e-3)
    assert figures["rise_ps"] == pytest.approx(32, rel=1e-2)
    assert figures["fraction"] == pytest.approx(32 / 110, rel=1e-2)


def test_ring_edges_take_the_slower_edge():
    t, _ = trapezoid(110e-12, 40e-12)
    # a falling edge twice as slow
    period = 110e-12
    phase = t % period
    v2 = VDD * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - period / 2) / 40e-12, 0, 1))
    figures = mismatch.ring_edges(t, v2, VDD, 20e-12)
    assert figures["rise_ps"] == pytest.approx(16, rel=1e-2)
    assert figures["fall_ps"] == pytest.approx(32, rel=1e-2)
    assert figures["fraction"] == pytest.approx(32 / 110, rel=1e-2)


def test_ring_edges_of_a_flat_record_fail():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(mismatch.MeasureError, match="rising edges"):
        mismatch.ring_edges(t, np.zeros_like(t), VDD, 0.0)


# decks


@pytest.fixture(scope="module")
def cells_text():
    path = ROOT / "build" / "cells"
    texts = [p.read_text() for p in sorted(path.glob("*.spice"))]
    if not texts:
        pytest.fail("no netlisted cells in build/cells: run make cells")
    return "\n".join(texts)


@pytest.mark.parametrize("cell", mismatch.CELLS)
def test_deck_copies_the_reader_offsets_into_the_trip_devices(cell, cells_text):
    text, plan = mismatch.deck(cell, 3, 7, 200e-12, 0.25, cells_text, 5e-12)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("n.")}
    copies = mismatch.sample_of(cell)["copies"]
    for k in (1, 2, 3):
        for trip, target in copies.items():
            offset = [f for f in lines[f"n.xs{k}.{trip}"].split() if f.startswith("delvtrand=")]
            wanted = [f for f in lines[f"n.xs{k}.{target}"].split() if f.startswith("delvtrand=")]
            assert offset == wanted and len(offset) == 1
    assert not any("delvtrand" in line for name, line in lines.items() if name.startswith("n.xs0."))
    assert plan["samples"] == 3 and plan["devices"] == 4 * plan["sample_devices"]


def test_deck_draws_differ_between_samples(cells_text):
    text, _ = mismatch.deck("phase", 3, 1, 200e-12, 0.25, cells_text, 5e-12)
    draws = [line.split()[-1] for line in text.splitlines() if line.split()[0].endswith(".xflop.n1")]
    assert len(draws) == 4 and len(set(draws[1:])) == 3


def test_deck_with_one_sample_fails(cells_text):
    with pytest.raises(mismatch.MeasureError, match="two samples"):
        mismatch.deck("gate", 1, 1, 200e-12, 0.25, cells_text, 5e-12)


def test_picking_an_absent_device_fails():
    with pytest.raises(mismatch.MeasureError, match="no element named nowhere_"):
        mismatch.picked(ROOT / "spice" / "dco.sp", "dco", ["nmaster_", "nowhere_"], {})


def test_cli_judge_of_a_missing_record_fails(tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps(plan_of(3)))
    result = subprocess.run([sys.executable, str(SCRIPT), "judge", "--data", str(tmp_path / "absent.txt"),
                             "--plan", str(plan), "--vdd", "0.7"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_judge_of_a_garbled_plan_fails(tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text("{not json")
    result = subprocess.run([sys.executable, str(SCRIPT), "judge", "--data", str(plan), "--plan", str(plan),
                             "--vdd", "0.7"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a plan" in result.stderr


# the loss detector: trip times against the longest running level and the
# 300 MHz deadline

LOSS_PERIOD = 5e-9


def loss_table(trips, extra=None):
    """the bench's reference and one flag a sample, rising trips[k] = (low,
    high) after each stop and clearing 0.4 ns after each return"""
    levels = mismatch.loss_levels(LOSS_PERIOD)
    starts = np.concatenate([[0.0], np.cumsum([hold for _, hold in levels])])
    t = np.arange(0.0, starts[-1], 5e-12)
    edges = [starts[index] for index in range(1, len(levels))]

    def wave(first, changes):
        corners = [(0.0, first)]
        value = first
        for time in sorted(changes):
            corners += [(time - 5e-12, value), (time + 5e-12, VDD - value)]
            value = VDD - value
        return np.interp(t, *zip(*corners))

    table = {"time": t, "v(ref)": wave(0.0, edges)}
    for k, (low, high) in enumerate(trips):
        changes = [starts[1] + 0.3e-9, starts[4] + low, starts[5] + 0.4e-9, starts[7] + high, starts[8] + 0.4e-9]
        if extra and k in extra:
            changes += extra[k]
        table[f"v(xs{k}.lost)"] = wave(VDD, changes)
    return table


def loss_plan(samples):
    return {"cell": "loss", "samples": samples, "period": LOSS_PERIOD}


def test_loss_sigma_known_answer():
    # low trips 7, 8, 9 ns: 4.4, 5.4 and 6.4 ns above the 2.6 ns level, mean
    # 5.4 over a spread of 1, the least of the four margins
    trips = [(8e-9, 10e-9), (7e-9, 9e-9), (8e-9, 10e-9), (9e-9, 11e-9)]
    figures = mismatch.judge(loss_table(trips), loss_plan(3), VDD)
    assert figures["failures"] == 0
    assert figures["worst_event"] == "low_above_level"
    assert figures["margin_sigma"] == pytest.approx(5.4, rel=1e-3)
    assert figures["margin_mean_ns"] == pytest.approx(5.4, rel=1e-3)
    assert figures["margin_spread_ns"] == pytest.approx(1.0, rel=1e-3)
    assert figures["trip_high_mean_ns"] == pytest.approx(10.0, rel=1e-3)
    assert figures["trip_low_nominal_ns"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_loss_takes_the_worst_bound_and_polarity_in_either_order(order):
    # high trips of 20, 21 and 22 ns leave 6.67, 5.67 and 4.67 ns to the
    # deadline: 5.67 standard deviations, against 6.4 for the low trips
    low = [8e-9, 9e-9, 10e-9]
    high = [20e-9, 21e-9, 22e-9]
    if order:
        low.reverse()
        high.reverse()
    trips = [(9e-9, 21e-9)] + list(zip(low, high))
    figures = mismatch.judge(loss_table(trips), loss_plan(3), VDD)
    assert figures["worst_event"] == "high_before_deadline"
    assert figures["margin_sigma"] == pytest.approx((8 / 300e6 - 21e-9) / 1e-9, rel=1e-3)


def test_loss_deadline_of_a_stop_low_counts_the_last_high():
    # 25.2 ns is inside 8 periods at 300 MHz but not after a high of 0.52 period
    trips = [(8e-9, 9e-9), (8e-9, 9e-9), (25.2e-9, 9e-9), (8e-9, 9e-9)]
    assert mismatch.judge(loss_table(trips), loss_plan(3), VDD)["failures"] == 1
    trips[2] = (24.7e-9, 9e-9)
    assert mismatch.judge(loss_table(trips), loss_plan(3), VDD)["failures"] == 0
    trips[2] = (25.2e-9, 9e-9)
    assert mismatch.judge(loss_table(trips), loss_plan(3), VDD)["failures"] == 1
    trips[2] = (9e-9, 26.5e-9)
    assert mismatch.judge(loss_table(trips), loss_plan(3), VDD)["failures"] == 0
    trips[2] = (9e-9, 26.8e-9)
    assert mismatch.judge(loss_table(trips), loss_plan(3), VDD)["failures"] == 1


def test_loss_counts_a_flag_while_the_reference_runs():
    levels = mismatch.loss_levels(LOSS_PERIOD)
    low_starts = sum(hold for _, hold in levels[:2])
    trips = [(8e-9, 9e-9)] * 4
    figures = mismatch.judge(loss_table(trips, extra={2: [low_starts + 2.4e-9, low_starts + 2.5e-9]}),
                             loss_plan(3), VDD)
    assert figures["failures"] == 1


def test_loss_counts_a_trip_no_longer_than_the_level():
    trips = [(8e-9, 9e-9), (8e-9, 9e-9), (2.5e-9, 9e-9), (8e-9, 9e-9)]
    assert mismatch.judge(loss_table(trips), loss_plan(3), VDD)["failures"] == 1


def test_loss_reference_sample_that_fails_is_an_error():
    trips = [(8e-9, 27.5e-9), (8e-9, 9e-9), (8e-9, 9e-9), (8e-9, 9e-9)]
    with pytest.raises(mismatch.MeasureError):
        mismatch.judge(loss_table(trips), loss_plan(3), VDD)


def test_loss_needs_its_reference_column():
    table = loss_table([(8e-9, 9e-9)] * 4)
    del table["v(ref)"]
    with pytest.raises(mismatch.MeasureError):
        mismatch.judge(table, loss_plan(3), VDD)


def test_loss_deck_draws_every_device_of_the_detector(tmp_path):
    cells = (ROOT / "build" / "cells" / "ref_loss.spice")
    if not cells.exists():
        pytest.fail("build/cells/ref_loss.spice is missing: run make cells")
    text, plan = mismatch.deck("loss", 2, 6, LOSS_PERIOD, 0.002, cells.read_text(), 20e-12)
    assert plan["sample_devices"] == 20
    drawn = [line for line in text.splitlines() if line.startswith("n.xs1.")]
    assert len(drawn) == 20 and all("delvtrand=" in line for line in drawn)
    assert not any("delvtrand=" in line for line in text.splitlines() if line.startswith("n.xs0."))
    assert ".tran 2.000e-11" in text
