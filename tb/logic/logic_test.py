"""Self-checking cocotb runs of pll_ctrl around the phase-domain model."""

import json
import math
import os

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import analog
import checks
import ring

RATIO = 16
FINE_MID = 7
# quarters of a clk_mod period in the check window, and the check's tolerance
CHECK_TARGET = 512
CHECK_TOLERANCE = 4

# loop run A's locked limit on the detector phase error
PHASE_LOCKED = 10e-12

# A frequency step left by a switch ramps the phase by about 4.6 ps a reference cycle per
# fine unit and DR-05 saw 20 to 75 ps, while the dithered limit cycles of both gears stay
# under 10 ps, so 20 ps separates the two. Thermometer mode has a dead zone of 3/8 unit
# either side of each code, in which the code sticks f units off while the tracking
# integral walks 3/8 - f, so its own limit cycle reaches f (3/8 - f) 2^9 units of phase
# a cycle, at most (3/16)^2 2^9 = 18 fine units of phase a reference cycle.
SWITCH_PHASE = 20e-12
THERMOMETER_UNITS = 18.0

WAIT_REF, SEARCH, ACQUIRE, CHECK, EVALUATE, STEADY, LOCKED, LOST, FAIL = range(9)

# registers that capture only with the loop closed, and the falling edges of a search
# stretch before they and the unit word must have settled: the filter stops on the state's
# own edge, the modulator, DWA and mean one edge later, and on the next the modulator clears
# and the unit word takes the preset's code
LOOP_REGISTERS = ("u_filter.integral", "u_filter.proportional", "u_filter.sum", "u_dsm.s1", "u_dsm.s2",
                  "u_dsm.s3", "u_dsm.p", "u_dwa.pointer", "u_dwa.code_applied", "u_mean.count", "u_mean.sum",
                  "u_mean.block_sum")
SEARCH_SETTLE_EDGES = 3


def load_case():
    path = os.environ.get("MODEL_CASE")
    if not path:
        raise RuntimeError("MODEL_CASE names no case file")
    with open(path) as handle:
        case = json.load(handle)
    return case, ring.load_parameters(case["params"])


def scaled_table(table, scale):
    return {band: {"coarse": entry["coarse"],
                   "t_fine1": [scale * t for t in entry["t_fine1"]],
                   "t_fine13": [scale * t for t in entry["t_fine13"]]}
            for band, entry in table.items()}


def fine_code(tuning, band, coarse, period):
    t1 = tuning.period(band, coarse, ring.FINE_LOW)
    t13 = tuning.period(band, coarse, ring.FINE_HIGH)
    return ring.FINE_LOW + (period - t1) / (t13 - t1) * (ring.FINE_HIGH - ring.FINE_LOW)


class Reference(analog.Reference):
    """Reference whose dropouts can be placed while it runs."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.asked = -1

    def dropped(self, k):
        self.asked = max(self.asked, k)
        return super().dropped(k)

    def drop_soon(self, count):
        # edges above the last one asked for are not yet placed
        first = self.asked + 2
        self.dropouts.append((first, count))
        return first


class Bench:
    def __init__(self, dut, case, params):
        self.dut = dut
        self.case = case
        self.params = params
        self.failures = []
        self.checks = 0
        self.fref = case["fref_hz"]
        self.tref = 1.0 / self.fref
        self.target = self.tref / RATIO

        table = scaled_table(params["tuning"], case.get("scale", 1.0))
        self.tuning = ring.Tuning(table)
        self.reference = Reference(self.tref, case.get("ref_start_s", 1e-9), duty=case.get("duty", 0.5),
                                   dropouts=case.get("dropouts", ()), seed=case.get("seed", 1) + 1)
        self.env = analog.Environment(dut, params, self.tuning, self.reference, seed=case.get("seed", 1))
        self.release = case.get("release_s", 20e-9)

        self.states = []
        self.status = []
        self.windows = []
        self.active = []
        self.updates = []
        self.evaluations = []
        self.integral = []
        self.code_range = []
        self.loop_handles = [self.handle(name) for name in LOOP_REGISTERS]
        self.search_stretch = None
        self.loop_moved = []
        self.open_word = []
        self.count_error = case.get("count_error", 0)
        self.keep_integral = bool(case.get("keep_integral"))
        self.triggers = []
        self.lost_rises = []

    def check(self, ok, name, detail=""):
        self.checks += 1
        if not ok:
            self.failures.append(f"{name}: {detail}" if detail else name)
        return ok

    def handle(self, path):
        node = self.dut
        for part in path.split("."):
            node = getattr(node, part)
        return node

    def state(self):
        return self.states[-1][1] if self.states else None

    def watch_search(self, t, state):
        """Loop registers and the unit word through each search stretch."""
        if state != SEARCH:
            self.close_stretch()
            return
        if self.search_stretch is None:
            self.search_stretch = []
        preset = int(self.dut.u_regs.integral_preset.value)
        preset = min(max(preset, 0x10000), 0xDFFFF)
        code = (preset >> 16) + ((preset >> 15) & 1 if int(self.dut.mode.value) else 0)
        self.search_stretch.append((t, tuple(int(handle.value) for handle in self.loop_handles),
                                    int(self.dut.unit.value), code))

    def close_stretch(self):
        if self.search_stretch:
            moved, words = checks.search_hold_faults(self.search_stretch, LOOP_REGISTERS, SEARCH_SETTLE_EDGES)
            self.loop_moved += moved
            self.open_word += words
        self.search_stretch = None

    async def watch(self):
        dut = self.dut
        last_status = None
        last_integral = None
        while self.env.running:
            await FallingEdge(dut.clk_mod)
            t = analog.now()
            if str(dut.rst_n.value) != "1":
                continue
            state = int(dut.sequence_state.value)
            self.watch_search(t, state)
            if not self.states or self.states[-1][1] != state:
                self.states.append((t, state))
                if state == EVALUATE:
                    self.evaluations.append((t, int(dut.check_result.value)))
            status = (int(dut.lock.value), int(dut.out_en.value), int(dut.ref_lost.value), int(dut.cal_fail.value))
            if status != last_status:
                self.status.append((t, *status))
                last_status = status

            # fine code as the integer part plus the modulator, before any 4-bit wrap
            if int(dut.mode.value):
                code = int(dut.code_rounded.value)
            else:
                code = int(dut.code_integer.value) + dut.dither.value.to_signed()
            if not 0 <= code <= 15 and len(self.code_range) < 20:
                self.code_range.append((t, code))

            if self.keep_integral:
                value = int(dut.integral.value)
                if value != last_integral:
                    self.integral.append((t, value))
                    last_integral = value
            if int(dut.update.value):
                self.updates.append((t, int(dut.early_q.value), state))
            if int(dut.u_count.done.value):
                self.window_done(t, state)
            for trigger in list(self.triggers):
                if trigger(t, state):
                    self.triggers.remove(trigger)

    def window_done(self, t, state):
        dut = self.dut
        search = int(dut.search_busy.value)
        record = {
            "t": t, "count": int(dut.u_count.count.value), "discard": int(dut.u_count.discard.value),
            "search": search, "band_window": int(dut.u_search.searching_band.value),
            "step": int(dut.u_search.step.value), "band": int(dut.band.value),
            "coarse": int(dut.coarse.value), "length": int(dut.window_length.value), "state": state,
        }
        # a count error in quarters injected where the search reads the count, two edges after done
        if self.count_error and search and not record["discard"]:
            dut.u_count.count.value = max(0, record["count"] + self.count_error)
            record["injected"] = self.count_error
        self.windows.append(record)

    # ref_lost follows the missing-edge flag between clk_mod edges, so its rises are timed
    # on the output itself
    async def watch_lost(self):
        while self.env.running:
            await RisingEdge(self.dut.ref_lost)
            self.lost_rises.append(analog.now())

    def first_loss(self, since=-math.inf):
        return next((t for t in self.lost_rises if t > since), None)

    async def watch_window(self):
        active = self.dut.u_ref_window.active
        while self.env.running:
            await active.value_change
            self.active.append((analog.now(), int(active.value)))
            for trigger in list(self.window_triggers):
                if trigger(analog.now(), int(active.value)):
                    self.window_triggers.remove(trigger)

    window_triggers = []

    # model arithmetic
    def quarters_before(self, times):
        """Quarters of a clk_mod period begun up to each time, from the ring's phase points.

        The first rising clk_mod edge comes after four ring cycles, and a quarter
        lasts two.
        """
        points = np.asarray(self.env.phase_points, dtype=float)
        cycles = np.interp(times, points[:, 1], points[:, 0])
        return np.floor((cycles - 4.0) / 2.0 + 1e-9)

    def window_span(self, t_done):
        rise = max((t for t, v in self.active if v and t < t_done), default=None)
        fall = max((t for t, v in self.active if not v and t < t_done), default=None)
        if rise is None or fall is None or fall < rise:
            return None
        return rise, fall

    def dropped_within(self, start, stop):
        """Reference edges missing between two times."""
        missing = 0
        for first, count in self.reference.dropouts:
            for k in range(first, first + count):
                if start < self.reference.edge_time(k)[0] < stop:
                    missing += 1
        return missing

    def reachable(self, band, coarse):
        return ring.FINE_LOW <= fine_code(self.tuning, band, coarse, self.target) <= ring.FINE_HIGH

    # run control
    async def start(self, rtl_start=0):
        dut = self.dut
        dut.rst_n.value = 0
        cocotb.start_soon(self.env.run_reference())
        ring_start = self.case.get("ring_at_s", self.release + self.params["ring_start_s"])
        cocotb.start_soon(self.env.run_ring(ring_start,
                                            fb_phase=self.case.get("fb_phase", 0)))
        cocotb.start_soon(self.watch())
        cocotb.start_soon(self.watch_window())
        cocotb.start_soon(self.watch_lost())
        await Timer(round(self.release / analog.FEMTO), unit="fs")
        dut.rst_n.value = 1

    async def run_until(self, done, cycles):
        """Runs until done() or a count of reference cycles from now."""
        limit = analog.now() + cycles * self.tref
        while analog.now() < limit:
            await RisingEdge(self.dut.clk_mod)
            if done():
                return True
        return False

    def locked(self):
        return int(self.dut.lock.value) == 1

    def ended(self):
        return int(self.dut.lock.value) == 1 or int(self.dut.cal_fail.value) == 1

    # checks shared by every case
    def check_always(self):
        self.check(not self.code_range, "fine code within 0 to 15",
                   ", ".join(f"{code} at {t * 1e6:.3f} us" for t, code in self.code_range))
        # the sequencer answers ref_lost on the next clk_mod edge, so one cycle of overlap is allowed
        bad = [(t, lock, out_en) for (t, lock, out_en, lost, fail), (t_next, *_rest) in
               zip(self.status, self.status[1:] + [(math.inf,)])
               if (lost or fail) and (lock or out_en) and t_next - t > 0.75 * self.tref]
        self.check(not bad, "lock and out_en low with ref_lost or cal_fail",
                   f"{len(bad)} times, first at {bad[0][0] * 1e6:.3f} us" if bad else "")
        held = [(t, lock, out_en) for t, lock, out_en, lost, fail in self.status if lock != out_en]
        self.check(not held, "out_en follows lock", f"first at {held[0][0] * 1e6:.3f} us" if held else "")
        self.close_stretch()
        self.check(not self.loop_moved, "loop registers hold through the search",
                   ", ".join(f"{'/'.join(names)} at {t * 1e6:.3f} us" for t, names in self.loop_moved[:3]))
        self.check(not self.open_word, "unit word at the preset's code through the search",
                   ", ".join(f"{word:04x} against code {code} at {t * 1e6:.3f} us"
                             for t, word, code in self.open_word[:3]))

    def check_counts(self, since=0.0, until=math.inf):
        """Every window count against the ring model, within one quarter."""
        wrong = []
        for record in self.windows:
            if record["discard"] or not since <= record["t"] < until:
                continue
            span = self.window_span(record["t"])
            if span is None:
                wrong.append(f"window at {record['t'] * 1e6:.3f} us has no reference span")
                continue
            quarters = self.quarters_before(np.array(span))
            expected = int(quarters[1] - quarters[0])
            record["model"] = expected
            if abs(record["count"] - expected) > 1:
                wrong.append(f"count {record['count']} against {expected} at {record['t'] * 1e6:.3f} us")
            # the window counts the reference edges that come, so a stop inside it stretches it
            periods = record["length"] + self.dropped_within(*span)
            if abs(span[1] - span[0] - periods * self.tref) > 0.5 * self.tref:
                wrong.append(f"window of {(span[1] - span[0]) / self.tref:.2f} periods, not {periods}")
        self.check(not wrong, "window counts", "; ".join(wrong[:4]))

    def check_search_decisions(self):
        """Each coarse step moves the way the model's count says, where it is clear."""
        searched = [r for r in self.windows if r["search"] and not r["discard"] and "model" in r]
        wrong = []
        for record, following in zip(searched, searched[1:]):
            if following["t"] - record["t"] > 400 * self.tref:
                continue
            error = record["model"] - 8 * record["length"]
            if record["band_window"]:
                if abs(error) > 1 and following["band_window"] and (following["band"] > record["band"]) != (error < 0):
                    wrong.append(f"band {record['band']} with count error {error}")
                continue
            if record["step"] >= 8 or abs(error) <= 1:
                continue
            moved = following["coarse"] - record["coarse"]
            if record["coarse"] in (0, 127) and moved == 0:
                continue
            if moved == 0 or (moved > 0) != (error > 0):
                wrong.append(f"step {record['step']} at code {record['coarse']} moved {moved} on error {error}")
        self.check(not wrong, "search decisions follow the count", "; ".join(wrong[:4]))

    def check_update_decisions(self):
        """In lock each update takes the decision of the reference edge of its own cycle."""
        decisions = self.env.decisions
        times = np.array([t for t, _ in decisions])
        delay = self.params["detector"]["delay_s"]
        used = []
        wrong = []
        for t_fall, early, state in self.updates:
            if state != LOCKED:
                continue
            capture = t_fall - 0.25 * self.tref
            index = int(np.searchsorted(times + delay, capture)) - 1
            if index < 0:
                continue
            ref_time, value = decisions[index]
            if capture - ref_time > 0.75 * self.tref or value != early:
                wrong.append(f"update at {t_fall * 1e6:.4f} us took {early} from {ref_time * 1e6:.4f} us")
            used.append(index)
        steps = np.diff(used)
        self.check(len(used) > 16, "updates in lock", f"{len(used)}")
        self.check(not wrong, "each update takes its own cycle's decision", "; ".join(wrong[:3]))
        self.check(len(steps) == 0 or np.all(steps == 1), "each reference edge used once",
                   f"steps {sorted(set(steps.tolist()))}" if len(steps) else "")

    def phase_errors(self, since, until):
        """Nearest fb rise to each reference edge in the span, fb late positive."""
        rises = np.asarray(self.env.fb_rises, dtype=float)
        errors = []
        for edge in self.env.ref_edges:
            if since <= edge < until and len(rises):
                index = int(np.searchsorted(rises, edge))
                near = [rises[i] - edge for i in (index - 1, index) if 0 <= i < len(rises)]
                errors.append(min(near, key=abs))
        return np.asarray(errors)

    def check_phase_locked(self, since, cycles=64):
        errors = self.phase_errors(since, since + cycles * self.tref)
        peak = float(np.abs(errors).max()) if len(errors) else math.inf
        self.check(peak <= PHASE_LOCKED, "phase-locked after lock",
                   f"peak {peak * 1e12:.1f} ps over {len(errors)} cycles against {PHASE_LOCKED * 1e12:.0f} ps")
        return peak

    def lock_after_pass(self):
        """The state path into lock passes a clean check."""
        lock_at = next((t for t, s in self.states if s == LOCKED), None)
        if lock_at is None:
            return
        before = [(t, r) for t, r in self.evaluations if t < lock_at]
        self.check(bool(before), "lock after a check")
        if before:
            self.check(before[-1][1] == 0, "lock after a passing check", f"last result {before[-1][1]:04b}")
        checks = [r for r in self.windows if not r["search"] and not r["discard"] and r["t"] < lock_at]
        if checks:
            self.check(abs(checks[-1]["count"] - CHECK_TARGET) <= CHECK_TOLERANCE,
                       f"passing check counted {CHECK_TARGET} within {CHECK_TOLERANCE}", f"{checks[-1]['count']}")

    def check_lock_code(self):
        band, coarse = int(self.dut.band.value), int(self.dut.coarse.value)
        code = fine_code(self.tuning, band, coarse, self.target)
        self.check(ring.FINE_LOW <= code <= ring.FINE_HIGH, "lock code reaches the target",
                   f"band {band} coarse {coarse} needs fine {code:.2f}")
        return band, coarse, code

    def search_starts(self):
        return [t for t, s in self.states if s == SEARCH]

    def ratio(self):
        """clk_mod over the reference at the ring's present period."""
        return self.tref / (8 * self.env.period)

    def check_window_openings(self):
        """Every window opens at least one whole toggle gap after the last code change."""
        openings = [t for t, level in self.active if level]
        early = checks.early_openings(checks.code_changes(self.env.codes), openings, self.tref)
        self.check(not early, "windows open a whole gap after a code change",
                   "; ".join(f"{gap:.2f} periods at {t * 1e6:.3f} us" for t, gap in early[:3]))

    def no_loss(self):
        lost = self.lost_rises
        self.check(not lost, "no ref_lost", f"at {lost[0] * 1e6:.3f} us" if lost else "")
        discarded = [r["t"] for r in self.windows if r["discard"]]
        self.check(not discarded, "no window discarded", f"at {discarded[0] * 1e6:.3f} us" if discarded else "")

    def save(self, extra=None):
        self.env.stop()
        lock_at = next((t for t, s in self.states if s == LOCKED), None)
        result = {
            "checks": self.checks,
            "failures": self.failures,
            "lock_s": None if lock_at is None else lock_at - self.release,
            "cal_fail": int(self.dut.cal_fail.value),
            "band": int(self.dut.band.value),
            "coarse": int(self.dut.coarse.value),
            "states": [[t - self.release, s] for t, s in self.states],
            "evaluations": [[t - self.release, r] for t, r in self.evaluations],
        }
        result.update(extra or {})
        if self.case.get("dump"):
            result.update(codes=self.env.codes, decisions=self.env.decisions, ref_edges=self.env.ref_edges,
                          fb_rises=self.env.fb_rises, integral=self.integral)
        with open(self.case["result"], "w") as handle:
            json.dump(result, handle)


@cocotb.test()
async def cold_start(dut):
    """Reset, search, acquisition, check and lock, with the case's faults."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    expect = case.get("expect", "lock")
    fired = {}

    # placed faults
    if "drop_in" in case:
        where, count = case["drop_in"]
        ratio_at_drop = []

        def drop(t, level):
            if not dut.search_busy.value.is_resolvable:
                return False
            search = int(dut.search_busy.value)
            band_window = int(dut.u_search.searching_band.value)
            step = int(dut.u_search.step.value)
            if level and search and ((where == "band" and band_window) or
                                     (where == "coarse" and not band_window and step == 0)):
                fired["drop"] = (t, bench.reference.drop_soon(count), count)
                ratio_at_drop.append(bench.ratio())
                return True
            return False
        bench.window_triggers = [drop]
    if "reset_at_step" in case:
        def reset(t, state):
            if state == SEARCH and not int(dut.u_search.searching_band.value) and \
                    int(dut.u_search.step.value) == case["reset_at_step"]:
                fired["reset"] = t
                return True
            return False
        bench.triggers.append(reset)

    await bench.start()
    limit = case["limit_cycles"]
    if "reset_at_step" in case:
        await bench.run_until(lambda: "reset" in fired, limit)
        dut.rst_n.value = 0
        await Timer(10, unit="ns")
        await ReadOnly()
        bench.check(int(dut.band.value) == 0 and int(dut.coarse.value) == 64 and not int(dut.lock.value)
                    and not int(dut.out_en.value), "reset codes in mid-search")
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        fired["release"] = analog.now()
    start = analog.now()
    stop = bench.ended if case.get("stop") != "evaluate" else (lambda: bench.ended() or bench.evaluations)
    await bench.run_until(stop, limit)
    cycles = (analog.now() - start) / bench.tref
    bench.check_always()
    bench.check_counts()
    bench.check_window_openings()
    if "expect_band" in case:
        bench.check(int(dut.band.value) == case["expect_band"], "band of the target",
                    f"band {int(dut.band.value)} against {case['expect_band']}")

    if case.get("decisions"):
        bench.check_search_decisions()
    if case.get("clean", True):
        bench.no_loss()
    if expect == "lock":
        bench.check(bench.locked(), "lock", f"none in {limit} reference cycles, cal_fail {int(dut.cal_fail.value)}")
        bench.check(not any(fail for *_, fail in bench.status), "no cal_fail")
        if bench.locked():
            bench.check(cycles <= case["lock_cycles"], "lock within the count",
                        f"{cycles:.0f} reference cycles against {case['lock_cycles']}")
            bench.check(int(dut.out_en.value) == 1, "out_en with lock")
            bench.check_lock_code()
            bench.lock_after_pass()
            locked_at = analog.now()
            await bench.run_until(lambda: False, 64)
            # a slipping loop places fb anywhere against the reference, so the update timing
            # is judged only where the phase holds
            peak = bench.check_phase_locked(locked_at)
            if case.get("update_decisions") and peak <= PHASE_LOCKED:
                bench.check_update_decisions()
    elif expect == "cal_fail":
        bench.check(int(dut.cal_fail.value) == 1, "cal_fail", f"none in {limit} reference cycles")
        bench.check(not any(lock for t, lock, *_ in bench.status), "never lock")
        bench.check(not any(out_en for t, lock, out_en, *_ in bench.status), "out_en never")
    if "drop_in" in case:
        bench.check("drop" in fired, "dropout placed")
        if "drop" in fired:
            t_open, first, count = fired["drop"]
            repeated = any(r["discard"] and r["t"] > t_open for r in bench.windows
                           if r["t"] < t_open + (count + 200) * bench.tref)
            restarted = bench.first_loss(t_open) is not None
            if case.get("pause_check"):
                bench.check(bool(ratio_at_drop), "ratio at the stop")
                if ratio_at_drop:
                    fired["loss_delay"] = check_pause(bench, t_open, count, ratio_at_drop[0])
            else:
                bench.check(repeated or restarted, "window repeated or search restarted")
                if restarted:
                    fired["loss_delay"] = loss_delay(bench, t_open)
                    check_loss_delay(bench, fired["loss_delay"], "of the stop")
    bench.save({"cycles": cycles, "fired": {k: v for k, v in fired.items()}, "windows": bench.windows[:80],
                "loss_delay_periods": fired.get("loss_delay")})


def stop_outcome(bench, periods):
    loss = bench.params["ref_loss"]
    return checks.stop_outcome(periods, bench.tref, bench.reference.duty, loss["trip_low_s"], loss["trip_high_s"])


def loss_delay(bench, since):
    """Reference periods from the last edge before the first ref_lost after since."""
    lost = bench.first_loss(since)
    if lost is None:
        return None
    last = max(t for t in bench.env.ref_edges if t < lost)
    return (lost - last) / bench.tref


def check_loss_delay(bench, delay, where):
    bench.check(delay is not None and delay <= checks.LOSS_PERIODS,
                f"ref_lost within {checks.LOSS_PERIODS:g} periods {where}",
                "never" if delay is None else f"{delay:.2f} periods after the last edge")


def check_pause(bench, t_open, periods, ratio):
    """A stop that the detector calls a loss restarts the search; a shorter one inside a learned
    gap is a pause, discarded and repeated, or under the monitor's threshold."""
    detector = stop_outcome(bench, periods)
    delay = loss_delay(bench, t_open)
    if detector == "loss" or (detector == "either" and delay is not None):
        check_loss_delay(bench, delay, f"of a stop of {periods} periods")
        restart = [t for t in bench.search_starts() if t > t_open]
        bench.check(bool(restart), f"a stop of {periods} periods restarts the search")
        counted = [r for r in bench.windows if not r["discard"] and r["search"] and r["t"] > t_open
                   and bench.window_span(r["t"]) and bench.window_span(r["t"])[0] < t_open + (periods + 1) * bench.tref
                   and (not restart or r["t"] < restart[0])]
        bench.check(not counted, "no window counted across the loss")
        return delay
    outcome = checks.pause_outcome(periods, ratio)
    index = next((i for i, r in enumerate(bench.windows) if r["t"] > t_open), None)
    lost = [t for t in bench.lost_rises if t > t_open]
    bench.check(not lost, f"a stop of {periods} periods at a ratio of {ratio:.2f}, shorter than the detector's trip, "
                "is no loss", f"ref_lost at {lost[0] * 1e6:.3f} us" if lost else "")
    bench.check(index is not None, "window with the stop counted")
    if index is None:
        return None
    discarded = bench.windows[index]["discard"]
    if outcome == "pause":
        bench.check(checks.repeated(bench.windows, index),
                    f"a stop of {periods} periods at a ratio of {ratio:.2f} is a pause, and the window repeated",
                    f"discard {discarded}")
    elif outcome == "none":
        bench.check(not discarded, f"a stop of {periods} periods at a ratio of {ratio:.2f} is under the threshold")
    return None


@cocotb.test()
async def acquisition(dut):
    """Loop closed at once from a coarse code off the target by a given fraction of a step."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    await bench.start()
    await bench.run_until(bench.ended, case["limit_cycles"])
    bench.check_always()
    bench.check_counts()
    bench.no_loss()
    bench.check(bench.locked(), "lock", f"cal_fail {int(dut.cal_fail.value)}")
    if bench.locked():
        bench.check_lock_code()
        bench.lock_after_pass()
        locked_at = analog.now()
        await bench.run_until(lambda: False, 64)
        bench.check_phase_locked(locked_at)
    bench.save()


@cocotb.test()
async def ref_loss(dut):
    """Reference stops in lock or in acquisition, then returns."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    bench.keep_integral = True
    await bench.start()
    limit = case["limit_cycles"]
    if case["lose_in"] == "lock":
        await bench.run_until(bench.locked, limit)
        bench.check(bench.locked(), "first lock")
        await bench.run_until(lambda: False, case.get("settle_cycles", 64))
    else:
        await bench.run_until(lambda: bench.state() == ACQUIRE, limit)
        bench.check(bench.state() == ACQUIRE, "acquisition reached")
        await bench.run_until(lambda: False, case.get("settle_cycles", 64))
    state_before = bench.state()
    t_drop = analog.now()
    first = bench.reference.drop_soon(case["gap_periods"])
    edges_before = len(bench.env.ref_edges)
    # the run lasts until the gap is over and the loop has locked again
    await bench.run_until(lambda: len(bench.env.ref_edges) > edges_before + 3, case["gap_periods"] + 8)
    return_edge = bench.env.ref_edges[-1] if len(bench.env.ref_edges) > edges_before + 1 else None
    lost_at = bench.first_loss(t_drop)
    last_edge = max((t for t in bench.env.ref_edges if lost_at is None or t < lost_at), default=None)

    bench.check(lost_at is not None, "ref_lost during the gap")
    relocked = await bench.run_until(bench.ended, case["relock_cycles"])
    bench.check_always()
    bench.check(relocked and bench.locked(), "lock again after the return", f"state {bench.state()}")
    if lost_at is not None:
        during = [(t, lock, out_en) for t, lock, out_en, lost, fail in bench.status
                  if t >= lost_at + 0.75 * bench.tref and (return_edge is None or t < return_edge)]
        bench.check(all(not lock and not out_en for t, lock, out_en in during), "lock and out_en low in the loss")
        relock_at = next((t for t, s in bench.states if s == LOCKED and t > lost_at), None)
        # lost_at is timed on ref_lost itself, and the sequencer answers on the next clk_mod edge
        gated = [t for t, lock, out_en, *_ in bench.status
                 if t >= lost_at + 0.75 * bench.tref and (relock_at is None or t < relock_at) and out_en]
        bench.check(not gated, "out_en low until relock")
    if bench.locked():
        bench.check_lock_code()
    loss_from = (last_edge or 0.0) - 4 * bench.tref
    bench.save({
        "state_before": state_before,
        "period_s": bench.tref,
        "lost_s": lost_at,
        "ref_edges": [t for t in bench.env.ref_edges if t >= loss_from and (return_edge is None or t <= return_edge)],
        "integral": [[t, v] for t, v in bench.integral
                     if t >= loss_from - 2 * bench.tref and (return_edge is None or t <= return_edge + bench.tref)],
    })


async def write_control(bench, data):
    """Register 4 written on one edge; returns the mean it should load."""
    dut = bench.dut
    await FallingEdge(dut.clk_mod)
    mean = int(dut.mean.value)
    dut.reg_addr.value = 4
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.clk_mod)
    await ReadOnly()
    integral = int(dut.integral.value)
    await FallingEdge(dut.clk_mod)
    dut.reg_we.value = 0
    return mean, integral


@cocotb.test()
async def switches(dut):
    """Gear and mode writes in lock, each loading the mean applied code."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    await bench.start()
    await bench.run_until(bench.locked, case["limit_cycles"])
    bench.check(bench.locked(), "lock before the writes")
    switched = []
    if bench.locked():
        await bench.run_until(lambda: False, case["settle_cycles"])
        for name, data in case["writes"]:
            at = analog.now()
            before = bench.phase_errors(at - 64 * bench.tref, at)
            mean, integral = await write_control(bench, data)
            held = min(max(mean, 1 << 16), (14 << 16) - 1)
            bench.check(integral == held, f"{name}: integral loaded with the mean",
                        f"{integral / 65536:.5f} against {held / 65536:.5f}")
            await bench.run_until(lambda: False, case["after_cycles"])
            after = bench.phase_errors(at, at + case["after_cycles"] * bench.tref)
            peak_before = float(np.abs(before).max()) if len(before) else math.inf
            peak_after = float(np.abs(after).max()) if len(after) else math.inf
            # an error already there at the write decays afterwards and is not the switch's
            bound = SWITCH_PHASE + (abs(float(before[-1])) if len(before) else math.inf)
            if data & 2:
                bound += THERMOMETER_UNITS * params["lock"]["unit_rel"] * bench.tref
            bench.check(peak_after <= bound, f"{name}: phase error after the switch",
                        f"peak {peak_after * 1e12:.1f} ps against {bound * 1e12:.1f} ps "
                        f"({peak_before * 1e12:.1f} ps before)")
            switched.append([name, at, peak_before, peak_after])
    bench.check_always()
    bench.no_loss()
    bench.save({"switches": switched})


@cocotb.test()
async def search_loss(dut):
    """Reference stops in a search state, then returns: ref_lost, a restart from band 0 and lock."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    where = case["lose_in"]
    gap = case["gap_periods"]
    fired = {}

    def lose(t):
        fired["loss"] = (t, bench.reference.drop_soon(gap), bench.ratio())

    def at_window(t, level):
        if not level or not dut.search_busy.value.is_resolvable or not int(dut.search_busy.value):
            return False
        band_window = int(dut.u_search.searching_band.value)
        step = int(dut.u_search.step.value)
        if (where == "band" and band_window) or \
                (where == "coarse_early" and not band_window and step == 1) or \
                (where == "coarse_late" and not band_window and step == 8):
            lose(t)
            return True
        return False

    def between(t, state):
        if state == SEARCH and int(dut.u_count.done.value) and not int(dut.u_search.searching_band.value) \
                and int(dut.u_search.step.value) == 3:
            lose(t)
            return True
        return False

    # the first gap after a band step or a coarse step of 20 codes or more, before the monitor
    # has learned the new code's gap
    codes = []

    def after_change(t, state):
        code = (int(dut.band.value), int(dut.coarse.value))
        last = codes[-1] if codes else code
        codes.append(code)
        if state != SEARCH:
            return False
        if (where == "after_band" and code[0] > last[0]) or \
                (where == "after_coarse" and code[0] == last[0] and abs(code[1] - last[1]) >= 20):
            lose(t)
            return True
        return False

    # a band window above band 0 opens once one gap is learned at its code
    def one_gap(t, level):
        if level and dut.search_busy.value.is_resolvable and int(dut.search_busy.value) \
                and int(dut.u_search.searching_band.value) and int(dut.band.value) >= 1:
            lose(t)
            return True
        return False

    if where == "between":
        bench.triggers.append(between)
    elif where in ("after_band", "after_coarse"):
        bench.triggers.append(after_change)
    elif where == "one_gap":
        bench.window_triggers = [one_gap]
    else:
        bench.window_triggers = [at_window]
    await bench.start()
    await bench.run_until(lambda: "loss" in fired, case["limit_cycles"])
    bench.check("loss" in fired, f"reference stopped in {where}")
    if "loss" not in fired:
        bench.check_always()
        bench.save()
        return
    t_stop, first, ratio = fired["loss"]
    edges_before = len(bench.env.ref_edges)
    await bench.run_until(lambda: len(bench.env.ref_edges) > edges_before + 3, gap + 16)
    back = checks.return_edge(bench.env.ref_edges, t_stop, bench.tref)
    lost_at = bench.first_loss(t_stop)
    bench.check(lost_at is not None, "ref_lost during the stop")
    relock = case.get("relock", True)
    if relock:
        relocked = await bench.run_until(bench.ended, case["relock_cycles"])
    else:
        # the ring cannot reach the target here, so the run ends once the restart's first
        # band window has counted
        restarted = lambda: any(r["search"] and r["band_window"] and r["t"] > (lost_at or t_stop)
                                and not r["discard"] for r in bench.windows)
        await bench.run_until(restarted, case["relock_cycles"])
    bench.check_always()

    delay = None
    if lost_at is not None:
        last = max(t for t in bench.env.ref_edges if t < lost_at)
        delay = (lost_at - last) / bench.tref
        bench.check(delay <= checks.LOSS_PERIODS, f"ref_lost within {checks.LOSS_PERIODS:g} periods in the search",
                    f"{delay:.2f} periods after the last edge at a ratio of {ratio:.2f}")
        counted = [r for r in bench.windows if not r["discard"] and r["search"]
                   and bench.window_span(r["t"]) and bench.window_span(r["t"])[0] < lost_at < r["t"]]
        bench.check(not counted, "no window counted across the loss")
        restart = [t for t in bench.search_starts() if t > lost_at]
        bench.check(bool(restart) and (back is None or restart[0] >= back), "search restarted after the return")
        if restart:
            band_window = [r for r in bench.windows if r["search"] and r["t"] > restart[0]]
            bench.check(bool(band_window) and band_window[0]["band_window"] and band_window[0]["band"] == 0
                        and band_window[0]["coarse"] == 64, "restart from band 0 at code 64")
        during = [(t, lock, out_en) for t, lock, out_en, ref_lost, fail in bench.status
                  if lost_at < t and (back is None or t < back)]
        bench.check(all(not lock and not out_en for t, lock, out_en in during), "lock and out_en low in the loss")
    if relock:
        bench.check(relocked and bench.locked(), "lock after the return", f"state {bench.state()}")
        if bench.locked():
            bench.check_lock_code()
    bench.save({"loss_delay_periods": delay, "loss_ratio": ratio, "windows": bench.windows[:80]})


@cocotb.test()
async def watchdog(dut):
    """A reference that pauses in every search window holds the search: one restart, then cal_fail."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    stops = []

    def pause_every_window(t, level):
        if level and dut.search_busy.value.is_resolvable and int(dut.search_busy.value):
            stops.append((t, bench.reference.drop_soon(case["pause_periods"])))
        return False

    bench.window_triggers = [pause_every_window]
    await bench.start()
    await bench.run_until(lambda: bench.ended(), case["limit_cycles"])
    await bench.run_until(lambda: False, 16)
    bench.check_always()

    detector = stop_outcome(bench, case["pause_periods"])
    searched = [r for r in bench.windows if r["search"]]
    if detector == "short":
        starts = bench.search_starts()
        bench.check(len(starts) == 2, "search restarted once", f"{len(starts)} searches")
        bench.check(len(searched) > 20 and all(r["discard"] for r in searched), "every search window discarded",
                    f"{sum(r['discard'] for r in searched)} of {len(searched)}")
        bench.check(not any(lost for t, lock, out_en, lost, fail in bench.status), "no ref_lost")
    else:
        bench.check(bool(losses_of(bench)), f"stops of {case['pause_periods']} periods are losses",
                    f"the detector calls them {detector}")
        held = []
        for first_edge, count in ((first, case["pause_periods"]) for _, first in stops):
            begin = bench.reference.edge_time(first_edge - 1)[0]
            end = bench.reference.edge_time(first_edge + count)[0]
            for r in searched:
                span = bench.window_span(r["t"])
                if not r["discard"] and span and span[0] < end and span[1] > begin:
                    held.append(r["t"])
        bench.check(not held, "no window counted across a stop",
                    f"{len(held)}, first at {held[0] * 1e6:.3f} us" if held else "")
    longest = max((r["length"] for r in searched), default=0) + 2 * case["pause_periods"] + 16
    spans, delay = check_watchdog(bench, case, longest + RETURN_EDGES)
    bench.check(not any(lock or out_en for t, lock, out_en, *_ in bench.status), "never lock or out_en")
    bench.save({"search_spans": spans, "stops": len(stops), "loss_delay_periods": delay})


# reference edges for the monitor to clear ref_lost after a return: eight toggles of every fourth edge
RETURN_EDGES = 32


def losses_of(bench):
    """Times at which ref_lost rose."""
    return list(bench.lost_rises)


def check_watchdog(bench, case, slack):
    """One restart by the watchdog and cal_fail, each after its count of reference edges in the search.

    The watchdog's restart is the one return to WAIT_REF from the search; a loss restarts the
    search from LOST. Returns the two spans and the worst loss delay.
    """
    edges = bench.env.ref_edges
    starts = bench.search_starts()
    fail_at = next((t for t, lock, out_en, lost, fail in bench.status if fail), None)
    back = [t for (t0, s0), (t, s) in zip(bench.states, bench.states[1:]) if s == WAIT_REF and s0 != WAIT_REF]
    bench.check(fail_at is not None, "cal_fail", f"none in {case['limit_cycles']} reference cycles")
    bench.check(len(back) == 1, "one restart by the watchdog", f"{len(back)}")
    bench.check(int(bench.dut.u_sequencer.restarted.value) == 1, "the watchdog's restart recorded")
    spans = []
    if starts and back:
        spans.append(checks.edges_between(edges, starts[0], back[0]))
        again = [t for t in starts if t > back[0]]
        if again and fail_at is not None:
            spans.append(checks.edges_between(edges, again[0], fail_at))
    bench.check(len(spans) == 2, "both watchdog spans seen", f"{len(spans)}")
    # the watchdog acts in the search state at the end of the window it expires in
    for name, span in zip(("restart", "cal_fail"), spans):
        bench.check(checks.WATCHDOG_CYCLES - 4 <= span <= checks.WATCHDOG_CYCLES + slack,
                    f"{name} after {checks.WATCHDOG_CYCLES} reference cycles of search", f"{span} cycles")
    delays = []
    for lost_at in losses_of(bench):
        last = max((t for t in edges if t < lost_at), default=None)
        if last is not None:
            delays.append((lost_at - last) / bench.tref)
    worst = max(delays, default=None)
    if delays:
        check_loss_delay(bench, worst, "of each stop")
    return spans, worst


@cocotb.test()
async def comes_and_goes(dut):
    """A reference that stops for a while in every stretch: each stop a loss that restarts the
    search, one restart by the watchdog, then cal_fail."""
    case, params = load_case()
    bench = Bench(dut, case, params)
    await bench.start()
    await bench.run_until(lambda: bench.ended(), case["limit_cycles"])
    await bench.run_until(lambda: False, 16)
    bench.check_always()

    losses = losses_of(bench)
    bench.check(len(losses) >= 4, "each stop a loss", f"{len(losses)} losses")
    spans, delay = check_watchdog(bench, case, case["stop_periods"] + RETURN_EDGES + 96 + 16)
    bench.check(not any(lock or out_en for t, lock, out_en, *_ in bench.status), "never lock or out_en")
    bench.save({"search_spans": spans, "losses": len(losses), "loss_delay_periods": delay})
