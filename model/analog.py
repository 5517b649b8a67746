"""Analog half of the phase-domain model, run around the RTL under cocotb.

The ring is a phase accumulator whose period follows the band, coarse code
and fine units that the retiming register holds. clk_mod toggles every four
ring cycles and fb once per clk_mod period, each after the divider's delay.
div4 toggles every two ring cycles, rising a little after each clk_mod edge.
The detector samples the level of fb at every reference edge.
"""

import math
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time

import ring

FEMTO = 1e-15


def now():
    return get_sim_time("fs") * FEMTO


async def wait_until(time):
    steps = round(time / FEMTO) - get_sim_time("fs")
    if steps > 0:
        await Timer(steps, unit="fs")


class Reference:
    """Reference edges at t0 + k T, with dropouts, white jitter and a sine on the phase.

    Edges k in a dropout are missing and the reference stays low. A list of
    (edge, period) pairs changes the period from that edge on. A sine of
    amplitude a and frequency f moves every edge t by a sin(2 pi f (t - t0)).
    """

    def __init__(self, period, t0, duty=0.5, dropouts=(), sigma=0.0, seed=1, changes=(), sine=(0.0, 0.0)):
        self.period = period
        self.t0 = t0
        self.duty = duty
        self.dropouts = [(int(first), int(count)) for first, count in dropouts]
        self.sigma = sigma
        self.random = random.Random(seed)
        self.changes = sorted((int(edge), float(p)) for edge, p in changes)
        self.sine_amplitude, self.sine_hz = (float(v) for v in sine)

    def dropped(self, k):
        return any(first <= k < first + count for first, count in self.dropouts)

    def edge_time(self, k):
        time = self.t0
        period = self.period
        last = 0
        for edge, new_period in self.changes:
            if edge >= k:
                break
            time += (edge - last) * period
            last = edge
            period = new_period
        time += (k - last) * period
        if self.sine_amplitude:
            time += self.sine_amplitude * math.sin(2 * math.pi * self.sine_hz * (time - self.t0))
        return time, period


class Environment:
    def __init__(self, dut, params, tuning, reference, seed=1, ring_sigma=0.0):
        self.dut = dut
        self.tuning = tuning
        self.reference = reference
        self.detector = params["detector"]
        self.loss = params["ref_loss"]
        self.fb_delay = params["divider"]["fb_delay_s"]
        self.div4_lag = params["divider"]["div4_lag_s"]
        self.apply_delay = params["register"]["apply_s"]
        self.random = random.Random(seed)
        self.ring_sigma = ring_sigma
        self.running = True

        self.ref_edges = []
        self.fb_rises = []
        self.fb_falls = []
        self.decisions = []
        self.phase_points = []
        self.codes = []
        self.ring_cycles = 0.0
        self.level_changes = 0
        self.stop_flags = []
        self.stopped = False

        self.period = None
        self.fb_level = 0

        dut.clk_mod.value = 0
        dut.fb.value = 0
        dut.ref_clk.value = 0
        dut.early.value = 0
        dut.div4.value = 0
        dut.ref_stop.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0

    # register outputs as the ring sees them
    def held_code(self):
        dut = self.dut
        return int(dut.band.value), int(dut.coarse.value), int(dut.unit.value)

    def period_of(self, code):
        band, coarse, mask = code
        return self.tuning.period(band, coarse, self.tuning.units(mask))

    async def run_reference(self):
        dut = self.dut
        k = 0
        # the reference is low until its first edge
        self.level_change(0.0, self.loss["trip_low_s"])
        while self.running:
            time, period = self.reference.edge_time(k)
            if self.reference.sigma > 0:
                time += self.random.gauss(0.0, self.reference.sigma)
            if not self.reference.dropped(k):
                await wait_until(time)
                if not self.running:
                    break
                dut.ref_clk.value = 1
                self.ref_edges.append(time)
                self.level_change(time, self.loss["trip_high_s"])
                cocotb.start_soon(self.decide(time))
                await wait_until(time + self.reference.duty * period)
                dut.ref_clk.value = 0
                self.level_change(time + self.reference.duty * period, self.loss["trip_low_s"])
            k += 1

    # missing-edge detector: its flag rises once the reference has held one level for that
    # level's trip time, and falls a clearing time after the next edge
    def level_change(self, time, trip):
        self.level_changes += 1
        if self.stopped:
            cocotb.start_soon(self.clear_stop(time + self.loss["clear_s"], len(self.stop_flags)))
        cocotb.start_soon(self.watch_level(time + trip, self.level_changes))

    async def watch_level(self, time, change):
        await wait_until(time)
        if self.running and change == self.level_changes:
            self.stopped = True
            self.dut.ref_stop.value = 1
            self.stop_flags.append(time)

    async def clear_stop(self, time, flags):
        await wait_until(time)
        if flags == len(self.stop_flags):
            self.stopped = False
            self.dut.ref_stop.value = 0

    def fb_level_at(self, time):
        rise = max((t for t in self.fb_rises[-4:] if t <= time), default=None)
        fall = max((t for t in self.fb_falls[-4:] if t <= time), default=None)
        if rise is None:
            return 0
        return int(fall is None or rise > fall)

    def nearest_fb_edge(self, time):
        edges = self.fb_rises[-3:] + self.fb_falls[-3:]
        return min((abs(t - time) for t in edges), default=math.inf)

    async def decide(self, ref_time):
        # the latch samples fb at the reference edge shifted by its offset;
        # inside the resolving window the decision is a coin toss
        await wait_until(ref_time + self.detector["delay_s"])
        sample = ref_time + self.detector["offset_s"]
        if self.detector.get("sigma_s", 0.0) > 0:
            sample += self.random.gauss(0.0, self.detector["sigma_s"])
        if self.nearest_fb_edge(sample) < 0.5 * self.detector["window_s"]:
            early = self.random.getrandbits(1)
        else:
            early = self.fb_level_at(sample)
        self.dut.early.value = early
        self.decisions.append((ref_time, early))

    async def fb_edge(self, time, level):
        await wait_until(time)
        self.dut.fb.value = level
        (self.fb_rises if level else self.fb_falls).append(time)
        self.fb_level = level

    async def div4_edge(self, time, level):
        await wait_until(time)
        self.dut.div4.value = level

    async def run_ring(self, start, first_half=4.0, fb_phase=0):
        """Ring from time start, first clk_mod edge (rising) after first_half ring cycles."""
        dut = self.dut
        await wait_until(start)
        await ReadOnly()
        t = start
        self.period = self.period_of(self.held_code())
        self.phase_points.append((0.0, t))
        cycles = 0.0
        level = 0
        rises = 0
        change = None
        half = first_half
        while self.running:
            # a code change lands a register delay after the falling edge
            if change is not None and (change[0] - t) / self.period < half:
                t_change, new_period = change
                done = (t_change - t) / self.period
                self.phase_points.append((cycles + done, t_change))
                t_next = t_change + (half - done) * new_period
                t_middle = t + 2.0 * self.period if done >= 2.0 else t_change + (2.0 - done) * new_period
                self.period = new_period
                change = None
            else:
                t_next = t + half * self.period
                t_middle = t + 2.0 * self.period
            # div4 falls halfway between clk_mod edges
            if rises:
                cocotb.start_soon(self.div4_edge(t_middle + self.div4_lag, 0))
            if self.ring_sigma > 0:
                t_next += self.random.gauss(0.0, self.ring_sigma)
            await wait_until(t_next)
            if change is not None and change[0] <= t_next:
                self.period = change[1]
                change = None
            t = t_next
            cycles += half
            half = 4.0
            self.phase_points.append((cycles, t))
            self.ring_cycles = cycles
            level ^= 1
            if level == 0:
                code = self.held_code()
                self.codes.append((t, *code))
                change = (t + self.apply_delay, self.period_of(code))
            dut.clk_mod.value = level
            cocotb.start_soon(self.div4_edge(t + self.div4_lag, 1))
            if level == 1:
                rises += 1
                fb_next = 1 if (rises + fb_phase) % 2 else 0
                cocotb.start_soon(self.fb_edge(t + self.fb_delay, fb_next))

    async def write_register(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_mod)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_mod)
        dut.reg_we.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_mod)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_mod)
        return int(dut.reg_rdata.value)

    def stop(self):
        self.running = False


def tuning_of(params, unit_weights=None):
    return ring.Tuning(params["tuning"], unit_weights)
