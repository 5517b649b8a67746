"""Figure arithmetic and parameter checks of the logic bench's driver."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic" / "bench.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

PERIOD = 4e-9


def edges(count, gap_after=None, gap=0):
    """Reference edges every period, with gap periods missing after edge gap_after."""
    times, k = [], 0
    for index in range(count):
        times.append(k * PERIOD)
        k += 1 + (gap if index == gap_after else 0)
    return times


def test_ref_loss_periods_counts_from_the_last_edge_before_the_flag():
    ref_edges = edges(30, gap_after=9, gap=100)
    lost = ref_edges[9] + 6.5 * PERIOD
    assert logic_bench.ref_loss_periods(ref_edges, lost, PERIOD) == pytest.approx(6.5)
    # the periods, not half or twice them, and not from an edge after the flag
    assert logic_bench.ref_loss_periods(ref_edges, lost, PERIOD / 2) == pytest.approx(13.0)
    assert logic_bench.ref_loss_periods(list(reversed(ref_edges)), lost, PERIOD) == pytest.approx(6.5)


def test_ref_loss_without_a_flag_or_an_edge_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.ref_loss_periods(edges(5), None, PERIOD)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.ref_loss_periods(edges(5), -1.0, PERIOD)


def test_freeze_drift_holds_from_the_last_update_to_the_return():
    ref_edges = edges(30, gap_after=9, gap=100)
    last, back = ref_edges[9], ref_edges[10]
    lost = last + 6.5 * PERIOD
    integral = [
        (last - 0.9 * PERIOD, 1000),
        # the last edge's own step, at most 2.5 periods after it
        (last + 2.48 * PERIOD, 1128),
        (last + 3.5 * PERIOD, 1131),
        (last + 50 * PERIOD, 1126),
        # after the return the loop integrates again
        (back + 1.0 * PERIOD, 5000),
    ]
    assert logic_bench.freeze_drift_lsb(ref_edges, lost, integral, PERIOD) == 3
    assert logic_bench.freeze_drift_lsb(ref_edges, lost, list(reversed(integral)), PERIOD) == 3

    # a step one update later, as a decision integrated without its edge would give, is caught
    late = integral[:2] + [(last + 3.48 * PERIOD, 1256)] + integral[2:]
    assert logic_bench.freeze_drift_lsb(ref_edges, lost, late, PERIOD) == 128


def test_freeze_drift_needs_the_return_and_a_held_value():
    ref_edges = edges(10)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.freeze_drift_lsb(ref_edges, ref_edges[-1] + 6 * PERIOD, [(0.0, 1)], PERIOD)
    gapped = edges(30, gap_after=9, gap=100)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.freeze_drift_lsb(gapped, gapped[9] + 6 * PERIOD, [(gapped[9] + 4 * PERIOD, 1)], PERIOD)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.freeze_drift_lsb(gapped, None, [], PERIOD)


def test_worst_takes_the_larger_in_either_order():
    assert logic_bench.worst([6.2, 7.1], "x") == 7.1
    assert logic_bench.worst([7.1, 6.2], "x") == 7.1
    assert logic_bench.worst([128, 2048], "x") == 2048
    assert logic_bench.worst([2048, 128], "x") == 2048
    with pytest.raises(logic_bench.BenchError):
        logic_bench.worst([], "x")


def copy_sets(folder):
    for corner in logic_bench.CORNERS:
        shutil.copy(logic_bench.CASES / f"{corner}.json", folder / f"{corner}.json")


def test_committed_sets_load():
    sets = logic_bench.load_sets()
    assert set(sets) == set(logic_bench.CORNERS)
    for path, params in sets.values():
        assert "source" in params, f"{path} does not say which runs made it"


def test_missing_set_fails(tmp_path):
    copy_sets(tmp_path)
    (tmp_path / "ss.json").unlink()
    with pytest.raises(logic_bench.ring.ParameterError):
        logic_bench.load_sets(tmp_path)
    assert logic_bench.main(["--cases", str(tmp_path), "--work", str(tmp_path / "work")]) != 0


@pytest.mark.parametrize("garble", ["text", "no_tuning", "bad_table", "wrong_corner", "no_div4_lag"])
def test_garbled_set_fails(tmp_path, garble):
    copy_sets(tmp_path)
    path = tmp_path / "ff.json"
    params = json.loads(path.read_text())
    if garble == "text":
        path.write_text(path.read_text()[:200])
    else:
        if garble == "no_tuning":
            del params["tuning"]
        elif garble == "bad_table":
            params["tuning"]["0"]["t_fine13"] = params["tuning"]["0"]["t_fine1"]
        elif garble == "no_div4_lag":
            del params["divider"]["div4_lag_s"]
        else:
            params["corner"] = "tt"
        path.write_text(json.dumps(params))
    with pytest.raises(logic_bench.ring.ParameterError):
        logic_bench.load_sets(tmp_path)
    assert logic_bench.main(["--cases", str(tmp_path), "--work", str(tmp_path / "work")]) != 0


# timing rules of the monitor and the search

_spec = importlib.util.spec_from_file_location("logic_checks", ROOT / "tb" / "logic" / "checks.py")
checks = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(checks)


def test_stop_outcome_against_the_trip_time():
    # one missing edge at 4 ns with a duty of 0.5 holds the reference low for 6 ns
    assert checks.stop_outcome(1, 4e-9, 0.5, 5e-9, 9e-9) == "loss"
    assert checks.stop_outcome(1, 4e-9, 0.5, 7e-9, 5e-9) == "short"
    assert checks.stop_outcome(1, 4e-9, 0.5, 6e-9, 9e-9) == "either"
    # the low is counted from the fall, so a longer duty shortens it
    assert checks.stop_outcome(1, 4e-9, 0.25, 6.5e-9, 9e-9) == "loss"
    assert checks.stop_outcome(1, 4e-9, 0.75, 5.5e-9, 9e-9) == "short"
    # half the trip time would call two fewer edges a loss
    assert checks.stop_outcome(0, 4e-9, 0.5, 3e-9, 9e-9) == "short"


def test_stop_outcome_needs_its_inputs():
    for args in ((1, 0, 0.5, 5e-9, 5e-9), (1, 4e-9, 1.2, 5e-9, 5e-9), (-1, 4e-9, 0.5, 5e-9, 5e-9),
                 (1, 4e-9, 0.5, None, 5e-9), (1, 4e-9, 0.5, 5e-9, float("nan"))):
        with pytest.raises(checks.CheckError):
            checks.stop_outcome(*args)


@pytest.mark.parametrize("periods, ratio, outcome", [
    # 6.4 cycles against at most 5.74
    (4, 0.8, "pause"),
    # 4.8 cycles, at most 5, against at least 5.06
    (2, 0.8, "none"),
    # 12 cycles against 11.66 to 12.34
    (2, 2.0, "either"),
    (2, 5.0, "pause"),
    (4, 2.0, "pause"),
    (0, 2.0, "none"),
    (1, 5.0, "none"),
])
def test_pause_outcome_against_the_threshold(periods, ratio, outcome):
    assert checks.pause_outcome(periods, ratio) == outcome


def test_pause_outcome_needs_a_ratio_and_a_stop():
    with pytest.raises(checks.CheckError):
        checks.pause_outcome(4, 0)
    with pytest.raises(checks.CheckError):
        checks.pause_outcome(-1, 2.0)


def test_code_changes_are_the_times_a_code_moved():
    codes = [(0.0, 0, 64, 127), (1.0, 0, 64, 255), (2.0, 1, 64, 127), (3.0, 1, 64, 127), (4.0, 1, 32, 127)]
    assert checks.code_changes(codes) == [2.0, 4.0]
    assert checks.code_changes(list(reversed(codes))) == [2.0, 4.0]
    assert checks.code_changes([]) == []
    with pytest.raises(checks.CheckError):
        checks.code_changes([(0.0, 0)])


def test_early_openings_are_within_one_gap_of_the_last_change():
    changes = [10.0, 50.0]
    openings = [30.0, 60.0, 5.0]
    # 20 after the first change is five periods of 4, 10 after the second is 2.5
    assert checks.early_openings(changes, openings, 4.0) == [(60.0, 2.5)]
    assert checks.early_openings(list(reversed(changes)), list(reversed(openings)), 4.0) == [(60.0, 2.5)]
    # the same windows at a period twice as long are both early
    assert [t for t, _ in checks.early_openings(changes, openings, 8.0)] == [30.0, 60.0]
    with pytest.raises(checks.CheckError):
        checks.early_openings(changes, openings, 0.0)


def test_repeated_needs_a_discard_and_the_same_codes_after_it():
    window = {"discard": 1, "band": 0, "coarse": 64, "band_window": 1, "step": 0}
    again = dict(window, discard=0)
    moved = dict(again, band=1)
    assert checks.repeated([window, again], 0)
    assert not checks.repeated([window, moved], 0)
    assert not checks.repeated([again, again], 0)
    assert not checks.repeated([window], 0)
    with pytest.raises(checks.CheckError):
        checks.repeated([window], 1)


def test_edges_between_counts_the_half_open_span():
    times = edges(10)
    assert checks.edges_between(times, 0.0, 4 * PERIOD) == 4
    assert checks.edges_between(times, 4 * PERIOD, 9 * PERIOD) == 5
    assert checks.edges_between(list(reversed(times)), 4 * PERIOD, 9 * PERIOD) == 5
    with pytest.raises(checks.CheckError):
        checks.edges_between(times, 9 * PERIOD, 4 * PERIOD)


def test_return_edge_is_the_first_after_the_gap():
    gapped = edges(30, gap_after=9, gap=100)
    assert checks.return_edge(gapped, gapped[5], PERIOD) == gapped[10]
    assert checks.return_edge(list(reversed(gapped)), gapped[5], PERIOD) == gapped[10]
    assert checks.return_edge(gapped, gapped[12], PERIOD) is None
    assert checks.return_edge(edges(10), 0.0, PERIOD) is None


def hold_stretch(length, move_at=None, register=1, word_at=None):
    samples = []
    for edge in range(length):
        values = [5, 9, 3]
        if move_at is not None and edge >= move_at:
            values[register] += 1
        word = 0x007F if word_at != edge else 0x00FE
        samples.append((edge, tuple(values), word, 7))
    return samples


NAMES = ("integral", "pointer", "mean")


def test_search_hold_passes_a_held_stretch():
    assert checks.search_hold_faults(hold_stretch(20), NAMES, 3) == ([], [])


def test_search_hold_finds_a_move_after_the_settling_edges_only():
    moved, words = checks.search_hold_faults(hold_stretch(20, move_at=8), NAMES, 3)
    assert moved == [(8, ["pointer"])] and words == []
    # a move inside the settling edges is the loop's own last capture
    assert checks.search_hold_faults(hold_stretch(20, move_at=2), NAMES, 3) == ([], [])
    assert checks.search_hold_faults(hold_stretch(20, move_at=3), NAMES, 3)[0] == [(3, ["pointer"])]


def test_search_hold_finds_a_word_off_the_preset():
    moved, words = checks.search_hold_faults(hold_stretch(20, word_at=11), NAMES, 3)
    assert moved == [] and words == [(11, 0x00FE, 7)]


def test_search_hold_rejects_a_short_sample_and_no_settling():
    bad = hold_stretch(10)
    bad[6] = (6, (5, 9), 0x007F, 7)
    with pytest.raises(ValueError):
        checks.search_hold_faults(bad, NAMES, 3)
    with pytest.raises(ValueError):
        checks.search_hold_faults(hold_stretch(10), NAMES, 0)
