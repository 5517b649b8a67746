# pontstack-clock

pontstack-clock is the clock IP of a stacked-memory PHY: a bang-bang digital PLL with gear shifting that multiplies a 200 to 300 MHz reference by 16 to 3.2 to 4.8 GHz. It is designed on the ASAP7 low-threshold FinFETs at 0.7 V from -40 to 125 C. A four-stage ring DCO is tuned by a 2-bit drive band, a 7-bit binary coarse bank and a 16-unit fine bank, and the fine bank is dithered by a third-order delta-sigma modulator with data-weighted averaging. The loop logic is synthesisable SystemVerilog and runs inside the ngspice transistor loop through d_cosim.

```
 ref_in -> ref_buf -> bbpd <-------------------------------- div16 <-+
                        | early                 fb, div8 (clk_mod)   |
                        v                              |             |
                 logic (d_cosim): sequencer, band search, PI filter, |
                 DSM3, DWA, lock, reference monitor, registers       |
                        | band[1:0], coarse[6:0], unit[15:0]         |
                        v                                            |
                 retime_reg (falling clk_mod, reset) -> drivers      |
                        v                                            |
                 DCO: 4 pseudo-differential stages with switched   --+
                 drive legs, coarse bank on every node, fine bank
                 on one node pair
                        v
                 ref_buf pre-buffers -> clk_gate -> out_buf -> 20 fF spine
```

## Results

Every figure below is from schematic simulation (no analog layout exists; the logic's layout comes from the stock OpenROAD flow) and names the command that reproduces it. Each table names its run: the phase-domain model table comes from the CI run of commit 4538ce4, the closed-loop, mismatch, output and power tables from the CI run of commit 31686c1 (each `.ci/run` on a fresh clone with an empty HOME), the flow table from the CI run of commit 51a3b73, the oscillator table from the dco bench runs of commit 742b791 with the rows that the CI run of commit 31686c1 moved marked, and the other tables, unless they say otherwise, from the CI run of commit 2d15bc1 on the earlier bank, and CPU figures are the user and system time of each ngspice process, from `/usr/bin/time`. `make dco`, `make startup` and `make loop` run one bench at the corner given by `CORNER` (tt by default), and `signoff run signoff/bbpll.toml` runs every bench at tt, ss and ff.

### Oscillator range

The ring has a 2-bit drive band of switched legs in every stage inverter, about 2.35 from band 0 to band 3, so that the band search takes up the corner spread and 4 GHz falls near the same coarse code at every corner. Every device is at the kit's 20 nm gate length and carries junction areas and perimeters per fin. The coarse bank places its 2.1 fF unit cell in rows of 1 to 16 on one switch net a bit, so a bit's wire grows with its weight, and each row's switch net carries a diode-connected holder of two fins a cell, so an off row's net neither floats nor creeps. Each fine unit sits behind a transmission gate with its plate held when off, and its enable passes a flop clocked from the ring, so it switches while its node stands at its holder's level (`doc/notes/ring-gate-length.rst`, `doc/notes/fine-plates.rst`, `doc/notes/wire-load.rst`, `doc/notes/coarse-holder.rst`, `doc/notes/fine-switch-phase.rst`). The figures come from the dco bench (`make dco CORNER=...`), which steps the codes through the bank drivers at fine codes 1 and 13 in every band, then runs the creep and switching decks at the 4 GHz point that its table picks.

![tuning curves](doc/tuning.png)

The plot is made by `make plots` from the tuning table of the dco bench at tt.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency, band 0, coarse 127, fine 13 (range_low) | at most 3.2 GHz | 1.80 GHz | 1.11 GHz | 2.91 GHz |
| Highest frequency, band 3, coarse 0, fine 1 (range_high) | at least 4.8 GHz | 10.61 GHz | 7.35 GHz | 15.02 GHz |
| Least overlap of adjacent coarse codes (band_overlap) | at least 0.25 | 0.403 | 0.353 | 0.485 |
| Least span of fine codes 1 to 13 (fine_span) | at least 1.25 steps | 1.674 | 1.546 | 1.943 |
| The same two rows with 0.30 fF on every local net (`make wireload`, commit 742b791) | at least 0.25 and 1.25 | 0.533, 2.141 | 0.488, 1.954 | 0.587, 2.420 |
| Band and coarse code the search picks for 4 GHz | | band 1, code 45 | band 3, code 61 | band 0, code 66 |
| Coarse step at 4 GHz | 0.6 to 0.9% planned | 0.798% | 0.772% | 0.608% |
| Fine unit at 4 GHz | 0.08 to 0.115% planned | 0.121% | 0.104% | 0.108% |
| Highest frequency the search can visit | at most 10 GHz planned | 9.06 GHz | 7.28 GHz | 8.89 GHz |
| Largest move of the frequency over the 150 ns after the 4 GHz code's off coarse bits switch off, from the tuning decks' first window (coarse_creep, the project's row; CI run of commit 31686c1) | 1/64 unit | 0.0028 unit | 0.0052 unit | 0.0021 unit |
| Fine plates settled from 0 V at the start of that run, lowest plate voltage | within the first code's dwell, not below -0.15 V | 0.32 ns, -0.020 V | 0.59 ns, -0.015 V | 0.24 ns, -0.025 V |
| Largest distance of a switching fine unit's node from its holder's level (fine_switch, the project's row; CI run of commit 31686c1) | at most 10% of vdd | 3.20% | 2.84% | 3.00% |
| Phase flops' setup and hold, from the register's unit bits, hold to the complement clock's rise (phase_setup, phase_hold, the project's rows; CI run of commit 31686c1) | above 0 | 176 and 46 ps | 133 and 82 ps | 209 and 22 ps |
| ngspice CPU of the dco bench, in CI (commit 31686c1) | 10 min planned | 1479 s | 1597 s | 1558 s |

Each coarse row's holder clamps an off switch net's tops as the row's own switch clamps its dips, so the net returns to its level within a cycle or two, and the drivers of bits 5 and 6 are repeated two and four times, so that a step of those bits settles within band 3's dwell at ss; with one driver each the tuning decks read the carries of bits 5 and 6 at ss while they still switched. The fine unit enables pass from the retiming register through 16 phase flops in the dco (`cells/phase_ff.sch`), whose master, a one-fin transmission gate whose pmos takes clk_master_b from an inverter on clk_master (`doc/notes/phase-flop-master.rst`), closes on a quarter-period pulse of p3 and p1, clear of the corner spread of the register's output timing, and whose slave opens on n3's fall, so every unit switches in the middle of p2's high plateau. The dco bench runs the units through the register, clocked by div16, and the phase flops at the 4 GHz point, rotating them by the fine code every clk_mod period. At the crossings (`make crossings`, commit 742b791) the dco bench gives band_overlap and fine_span of 0.436 and 1.772 at slow_cold and 0.382 and 1.619 at fast_hot, creep of 0.0091 and 0.0008 unit, fine_switch of 1.03% and 5.08% of vdd, and phase setup and hold of 164 and 63 ps and 188 and 52 ps. With 0.30 fF on every local net the creep reads 0.0039 and 0.0013 unit at tt and ff but 0.077 unit at ss, where the doubled wire slows the release again (`doc/notes/coarse-holder.rst`); the creep row is judged at the specification's wire load. The fine span moves with the corner, because the transmission gate's channel and junctions, part of every unit, do not follow the capacitor spread (`doc/notes/fine-plates.rst`). The divider divides by exactly 16 at the highest frequency each corner's search can visit, 9.66 GHz at tt and 7.69 GHz at ss (`tclsh scripts/sim.tcl -corner CORNER -param band=N tb/cells/div.sp`, run on the earlier ring of commit 2d15bc1), and 9.51 GHz at ff.

The figures of this table come from `tclsh scripts/dco_bench.tcl -corner CORNER` on commit 742b791 (schematic), run outside CI, and the CI run of commit 31686c1 (`.ci/run` on a fresh clone) printed the same range, overlap, span, step, unit and plate figures at every corner; the rows marked with that run moved with the transmission-gate master of the phase flops (the creep row from 0.0029, 0.0053 and 0.0017 unit), whose hold is now read from clk_master_b's rise, an inverter delay after clk_master's fall.

### Divider sampling

The search reads two fraction bits of its count from the divider's phase, sampled with reference-clocked flops as {fb, clk_mod, div4}, and takes the quarter of the clk_mod period as {~clk_mod, ~div4}. div4 is the divider's second stage buffered by eight inverters (16 devices, 846 in the analog top), so every div4 edge at a clk_mod edge comes after it. The divider bench (`make divider_sweep CORNER=...`, `scripts/divider_bench.tcl`) runs `tb/cells/div.sp` with the ring at coarse 0 in the highest band the search reaches and reads the three signals at half the supply every 0.25 ps over one divider cycle (`tb/divider_sweep.py`). The true quarter comes from the rising clk_mod edges. The bench fails if a reading is more than 1 LSB wrong, if a wrong reading lies a quarter of a quarter or more from a quarter boundary, if div4 leads a clk_mod edge or lags it by a quarter of a quarter, or if fb moves outside clk_mod's high half.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band and ring frequency at coarse 0 | | band 2, 9.08 GHz | band 3, 7.29 GHz | band 1, 8.91 GHz |
| Largest error of the read quarter | 1 LSB | 1 LSB | 1 LSB | 1 LSB |
| div4 after the clk_mod edges, least, mean and most | above 0, well under a quarter | 15.7, 20.8, 25.9 ps | 23.3, 31.7, 40.2 ps | 10.7, 13.7, 16.7 ps |
| Largest lag in quarters of the clk_mod period | | 0.117 | 0.146 | 0.075 |
| Farthest wrong reading from a quarter boundary | | 37.9 ps | 58.9 ps | 24.9 ps |
| fb after the rising clk_mod edge, least and most | above 0 | 21.1, 32.7 ps | 29.3, 48.1 ps | 15.7, 22.9 ps |
| ngspice CPU | | 104 s | 98 s | 108 s |

The farthest wrong reading exceeds the largest lag because clk_mod's high half is longer than half its period. At the crossings (band 2 at both) the lags are 18.6 to 29.8 ps at slow_cold and 14.9 to 25.2 ps at fast_hot, with the read quarter at most 1 LSB wrong. The figures are from the divider bench on commit e750423 with the div4 tap, run outside CI. The tap loads q2 by two fins, which delays div8 and div16 by 1.6 to 2.6 ps on an ideal input clock at tt, ss and ff.

### Start-up and retiming register

The retiming register has 8-device flops that reset or set asynchronously, so band 0, coarse 64 and fine code 7 are on the drivers while rst_n is low, although the ring is held still then and gives the register no clock. Their master is a one-fin transmission gate, whose pmos takes the register's own clkb (`doc/notes/retime-master.rst`). The register has 208 devices, against 255 for the first cut without reset. With the transmission-gate master the register deck at ff and 400 MHz stopped on timestep too small at 9.93 ns under trap, the method every bench uses, where the single-nmos master of commit c0e92c3 ran through (1042 and 1448 ps); the deck now sets abstol to 0.1 pA, with which it runs through at every point and reads within 0.01 ps of a copy under gear. The six runs of the table are from that deck, run while writing this, outside CI. The phase flops behind it have no reset device: both their clocks are high while rst_n is low, so they pass the register's reset code, and register_reset now also reads fine code 7 at their outputs after powering them up at the other units.

| Figure | Limit | tt | ss | ff | Command |
|---|---|---|---|---|---|
| Ring starts within 2 ns of reset release from its static state in bands 0 and 3 and through the register (ring_start, the project's own row) | 1 | 1 | 1 | 1 | `make startup` |
| Slowest first edge after release (CI run of commit 31686c1) | 2 ns | 0.343 ns | 0.548 ns | 0.221 ns | `make startup` |
| Register shows the reset code from power-up states band 3 with coarse 0, band 0 with coarse 127 and band 3 with coarse 127 (register_reset, the project's own row; the same in the CI run of commit 31686c1) | 1 | 1 | 1 | 1 | `make startup` |
| Register setup margin at 1.25 GHz and 400 MHz clk_mod, transmission-gate master | > 0 | 196 and 1046 ps | 199 and 1049 ps | 197 and 1047 ps | `tclsh scripts/sim.tcl -corner CORNER -param period=P tb/cells/retime_window.sp` |
| Register hold margin at 1.25 GHz and 400 MHz clk_mod, transmission-gate master | > 0 | 594 and 1444 ps | 591 and 1441 ps | 598 and 1448 ps | the same |
| ngspice CPU of the start-up bench in CI (commit 31686c1) | | 270 s | 307 s | 245 s | `make startup` |

### Closed loop

The loop bench (`make loop CORNER=...`, `scripts/loop_bench.tcl`) runs the whole transistor analog top with the logic in d_cosim (200 ps output delay, 10 ps input bridges, 15 ps output edges). Every deck of the bench runs at one maximum step, 2 ps with the KLU solver, because a simulated ring's frequency moves with the step. The bench first finds the band, coarse code and fine code for 4 GHz at a 250 MHz reference from pairs of static runs with the codes from sources. It then runs the ring for 72 ns with the modulator and DWA running through the retiming register at a fixed code (the tracking gear at gains of 2^-15 unit), half a unit either side of that static preset, and interpolates the dithered code for 4 GHz from the frequency and the applied code over the same clk_mod periods. `make dither_offset CORNER=...` runs the bench with a static run at the pair's lower fine code beside them for as long, read over the same clk_mod periods, and prints loop.dither_offset_units, its code minus the dithered code at its frequency; CI leaves that run out, since it serves only this figure and took 500 s of CPU a corner. A short run of the same deck with the reference held low gives the first fb edge after 4.5 ns, and four closed-loop runs start side by side from the dithered preset, with the register, ring and divider preset by .ic and the reference placed against that edge. Run A starts with a 40 ps phase error in the acquisition gear, dithered with DWA, and runs 36 reference cycles. Locked means that the detector phase error, measured at the detector's pins, stays within 10 ps over the last 8 cycles. Beside the characterisation the bench runs the detector's sweep deck at its own step and prints the offset (detector_offset_ps, fb minus clk at the pins where the decision flips). Run B starts in the tracking gear (kp 1/32, ki 1/2048, with no settling step, since nothing is loaded), dithered, with its reference placed at that offset, and runs 36 cycles. Its deterministic jitter is the peak-to-peak time-interval error of the DCO's rising edges over the last 32 cycles against an ideal clock of exactly 16 times the reference, and the bench prints the slope of a line through those errors (run_b_tie_slope_ps, ps a reference cycle). Its preset error is the preset minus the loop filter's integral, which the d_cosim wrapper logs at every clk_mod edge without touching the product RTL, averaged over the same cycles, with the share of early decisions beside it (run_b_early_share). Run D is run B's twin in thermometer mode from the same preset and reference, and prints the same figures for that mode (dj_therm_ps, reported beside dj_dither with no row of its own). Run C starts one update short of lock, so it crosses the lock, the gear shift into the settling step with the output gate opening, and a register write to thermometer mode within 9 cycles, and its figure is the shortest high or low time at clk_out into the 20 fF spine. The transients carry no shunt, since every node starts from a shunted zero-length solution by .ic.

![lock transient](doc/lock_tt.png)

The plot is made by `make plots` from the errors that run A at tt wrote, here from the loop bench at tt in the CI run of commit e7658a9 (`tclsh scripts/loop_bench.tcl -corner tt` under `signoff run`, schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Static preset, band, coarse and fine code | | 1, 45, 9.790 | 3, 61, 5.734 | 0, 66, 5.559 |
| Dithered preset, the fine code run B starts from | | 9.776 | 5.720 | 5.561 |
| A static run's code minus the dithered code at its frequency, both read over the dithered runs' window (loop.dither_offset_units, CI run of commit b9ea796) | within 1/64 for a static preset | 0.0018 | 0.0214 | 0.0028 |
| Detector offset at the loop's step, fb minus clk at the pins (detector_offset) | within 1 ps | 0.077 ps | 0.398 ps | -0.664 ps |
| Detector's slowest resolve in its sweep | | 84.3 ps | 128.1 ps | 58.2 ps |
| Run A locked (lock_tt, lock_all) | 1 | 1 | 1 | 1 |
| Run A largest phase error at the pins, last 8 of 36 cycles | 10 ps | 6.40 ps | 5.39 ps | 6.19 ps |
| Run A settling to within 15 ps of the detector's zero, largest error past it, its cycle | | 43.3 ns, 12.16 ps, 19 | 48.1 ns, 10.58 ps, 19 | 48.8 ns, 9.49 ps, 21 |
| The model from run A's first error, the same three figures (model estimate) | | 39.3 ns, 10.90 ps, 17 | 43.8 ns, 8.24 ps, 18 | 43.8 ns, 12.14 ps, 18 |
| Nearest later peak of either trajectory below the 15 ps band | at least 2 ps | 2.84 ps | 4.42 ps | 2.86 ps |
| Model against run A (model_agreement) | 20% | 9.3% | 9.0% | 10.2% |
| Run B preset minus the loop's mean code word, last 32 cycles (loop.preset_error_units) | within 1/128, a quarter of the tracking kp | -0.0062 | -0.0038 | -0.0046 |
| Run B share of early decisions, slope of its time-interval error | | 0.75, 0.054 ps a cycle | 0.63, 0.002 ps a cycle | 0.56, 0.061 ps a cycle |
| Run B deterministic jitter, dithered, tracking gear (dj_dither) | 12 ps | 5.16 ps | 4.48 ps | 4.99 ps |
| Run D deterministic jitter, thermometer mode, tracking gear, last 32 of 36 cycles (reported, no row; tt: `make loop_therm CORNER=tt` on commit ec3be19, transmission-gate masters; ss and ff: CI run of commit 3004c87, single-nmos masters) | | 16.23 ps | 12.57 ps | 13.73 ps |
| Run D share of early decisions, slope of its time-interval error (the same runs) | | 0.81, -0.057 ps a cycle | 0.72, 0.089 ps a cycle | 0.59, 0.061 ps a cycle |
| Run C shortest high or low time across lock, gear shift and mode switch, 9 cycles (pulse_loop) | 40% | 49.9% | 49.3% | 49.7% |
| Devices in the analog top | 480 planned | 846 | 846 | 846 |
| CPU of the characterisation: static pairs, dithered pair, detector sweep | | 167, 1428, 68 s | 160, 1331, 73 s | 168, 1425, 68 s |
| CPU of runs A, B and C, in CI | 17, 21 and 8 min planned | 1118, 1153, 318 s | 1050, 1061, 313 s | 1159, 1147, 330 s |
| Wall time of runs A, B and C side by side, in CI | | 1460 s | 1397 s | 1471 s |

The figures come from `signoff run signoff/bbpll.toml` in the CI run of commit 31686c1 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, nothing else running), schematic, read from its logs, and CPU is each ngspice process's user and system time from `/usr/bin/time`; run D's come at tt from `make loop_therm CORNER=tt` on commit ec3be19, with the transmission-gate masters (run D 1193 s of CPU, the bench's own characterisation and dithered pair 183 and 1374 s, beside `make loop_fine` and a rerun at 0.30 fF at a lower priority), and at ss and ff from the CI run of commit 3004c87, before the masters of the phase and retiming flops became transmission gates; run D was not run again at ss and ff. The transmission-gate masters add 43 devices to the analog top; runs A and B took 1050 to 1159 s of CPU each here, against 1361 to 1513 s for the same decks with the same figures in the CI run of commit abc3413 and 1098 to 1217 s in the CI run of commit 51a3b73 before the masters, so the CPU of one deck moves with the machine by as much as the masters add (`doc/notes/cpu-figures.rst`); run C stops 3 cycles after the mode switch, 9 cycles in all, since over the 3 cycles that it once ran past that (CI run of commit 51a3b73) no pulse was shorter than before at any corner. Every loop row met before is met: lock at every corner, run A inside 6.4 ps over its last 8 cycles, the model within 10.2% of run A, dj_dither 4.5 to 5.2 ps, the preset within 0.0062 unit of the loop's own code word (inside the quarter of the tracking kp, 1/128 unit) with 0.56 to 0.75 of the decisions early and time-interval slopes of 0.002 to 0.06 ps a cycle, and no pulse shorter than 49.3%. Run D, run B's start in thermometer mode, read 16.2 ps at tt with the masters and 12.6 and 13.7 ps at ss and ff before them over its 32 cycles; thermometer mode limit-cycles across a whole unit, and the model's longer runs put its steady figure higher (the phase-domain model table). `make loop_therm CORNER=...` runs run D alone; CI leaves it out, since its figure has no row and its three runs took CI past 75 minutes. The target, with run D as the only run, was run at tt on commit ec3be19 (the figures above); it starts from its own static and dithered characterisation, which gave the same presets as the CI run of commit 31686c1 to the third decimal (9.7895 and 9.7758). `make loop_fine` on commit ec3be19, with the masters, locks at 1.25 ps with lock_tt, dj_dither (3.38 ps), preset_error (-0.0056 unit) and pulse_loop (49.90%) met, run A's last error and dj_dither moving by 26% and 35% from the 2 ps figures, but run A's undershoot there comes within 1.34 ps of the 15 ps band, under the 2 ps that the model comparison needs, so model_agreement gives no figure at 1.25 ps (`doc/notes/loop-step.rst`; on commit ab4e170, before the masters, every row was met at 1.25 ps).

The model, started from run A's measured first error with the fine gain of the dithered runs and the detector offset and window of the bench's own sweep, is compared with run A on the settling time (`tb/settle.py`). Both errors are read about the detector's zero, and the settling time is the last exit from a 15 ps band, the same at every corner, interpolated between cycles and counted from the step. The bench prints both undershoots with their cycles and the distance of the nearest later peak of either trajectory from the band, and with a distance under 2 ps it leaves settle_error_pct out, so model_agreement fails. The nearest peak stands at least 2.6 ps below the band at every corner, and the comparison is met at tt, ss and ff (`doc/notes/model-agreement.rst`).

### Phase-domain model

The model bench (`make model CORNER=...`, `scripts/model_bench.tcl`) characterises the blocks at the corner with short benches of its own: the tuning table (fine codes 1 and 13 at five coarse codes in every band, and the steps at the code the search picks for 4 GHz), the detector's offset and resolving time, the fine unit against its switch threshold, the ring's impulse sensitivity from 16 charge kicks on two nodes with .noise at 16 bias points of the cycle, and the timing noise of the reference buffer and the detector's input. It then runs the RTL itself under cocotb on Icarus around a phase model of the ring, divider and detector built from those figures (`model/`). Random jitter is integrated from 100 kHz to 100 MHz at 4 GHz from the ring's device noise, the reference path and the quantisation noise of the RTL's own modulator and DWA sequence, each shaped by the loop linearised with the detector's gain taken from the histogram of the phase error at the detector in the model's tracking run (4096 reference cycles with device noise, the first quarter left out): twice the share of errors within 0.125 ps of the detector's offset over the 0.25 ps bin, the density that a small shift of the phase moves the decisions by. In thermometer mode the bench also measures the loop's jitter transfer with the same device noise: the reference's phase is moved by a 1 ps sine at eleven frequencies from 1 to 62.5 MHz, and the sine's component in fb's edges against the unmoved reference grid, fitted over the last 4608 of 6144 reference cycles, gives the transfer, its -3 dB frequency and its peak (`model/transfer.py`). The lock runs go on for 784 reference cycles after lock, and the bench prints the gear shift's walk (gear_walk_ps, a row of the project's own at 2 ps): the largest 16-cycle mean of the phase error about the detector's zero, over the windows that start 16 to 255 cycles after the shift at lock and 16 to 511 cycles after the settling step, worst of the eight starts, noiseless. Every jitter figure is an estimate from simulated sensitivities and device noise, not the jitter of a noiseless run.

![phase noise by source](doc/phase_noise.png)

The plot is made by `make plots` from the model bench at tt, here that of the CI run of commit 3004c87, before the transmission-gate masters (model estimate).

| Figure (model estimate from schematic block benches) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock from reset at 250 MHz, worst of 8 start phases (lock_time) | 5 us | 4.49 us | 4.18 us | 3.80 us |
| Lock from reset, median of the 8 | | 4.06 us | 4.04 us | 3.36 us |
| Walk after the gear shift at lock and after the settling step, worst of the 8 starts, noiseless (gear_walk, the project's row) | 2 ps | 1.10, 0.44 ps | 0.77, 0.36 ps | 0.74, 0.33 ps |
| Rms error at the detector, tracking gear, dithered | | 1.21 ps | 1.44 ps | 1.15 ps |
| Detector gain from the error histogram against a Gaussian of that rms, dithered and thermometer mode | | 1.02, 0.51 | 1.20, 0.57 | 1.08, 0.81 |
| Tracking bandwidth, dithered (track_bw) | 10 MHz | 6.82 MHz | 5.51 MHz | 6.77 MHz |
| Tracking bandwidth in thermometer mode, the higher of the next row's two figures (track_bw_therm, the project's row, out of reach) | 10 MHz | 16.0 MHz, missed | 15.2 MHz, missed | 31.8 MHz, missed |
| Thermometer mode: linearised bandwidth, and the -3 dB frequency of the jitter transfer with a 1 ps sine | | 5.42, 16.0 MHz | 5.69, 15.2 MHz | 31.8, 31.6 MHz |
| Thermometer mode's jitter transfer at 10 MHz, and its peak | | 19.9 dB; 19.9 dB at 10 MHz | 21.2 dB; 21.2 dB at 10 MHz | 1.4 dB; 12.8 dB at 20 MHz |
| Random jitter, dithered (rj_dither, rj_stretch) | 5 ps, stretch 4 ps | 1.19 ps | 1.27 ps | 1.11 ps |
| of which ring thermal, ring flicker, reference and detector, modulator | | 0.93, 0.58, 0.08, 0.46 ps | 1.05, 0.58, 0.12, 0.39 ps | 0.78, 0.64, 0.05, 0.44 ps |
| Random jitter, thermometer mode, linearised loop (rj_therm, stretch) | 5 ps | 1.19 ps | 1.18 ps | 0.75 ps |
| Deterministic jitter, thermometer mode, noiseless model, last 32 of 4096 cycles (dj_therm, stretch) | 12 ps | 30.4 ps | 24.7 ps | 13.5 ps |
| Largest dither or DWA spur, unit mismatch from 5 fixed seeds (spur, stretch) | -35 dBc | -60.3 dBc | -57.9 dBc | -63.9 dBc |
| Fine unit's sigma from its gate and hold thresholds, shifted together | | 1.17% | 1.22% | 1.39% |
| ngspice CPU of the block benches in CI: tuning, detector, noise | | 388, 130, 535 s | 371, 129, 533 s | 455, 133, 567 s |
| Wall time of the model's runs around the RTL in CI, the jitter transfer's eleven included | | 136 s | 136 s | 130 s |

The figures come from the CI run of commit 4538ce4 (`.ci/run` on a fresh clone, `signoff run signoff/bbpll.toml`, model estimate from schematic block benches). The tracking gear of kp 1/32 and ki 1/2048 meets track_bw at every corner: 6.8, 5.5 and 6.8 MHz, inside the plan's aim of 3 to 7 MHz. The bandwidth comes from the detector gain that the error histogram gives, and with device noise that gain lies within 20% of a Gaussian's of the same rms in dithered mode, since the ring's noise fills in the limit cycle; in thermometer mode it is 19 to 49% lower (`doc/notes/tracking-bandwidth.rst`). A gear shift loads the integral with a mean that can sit a tenth of a unit off, which the tracking kp cannot hold, so every load starts a settling step of 256 updates at four times the tracking gains; the walk that the model measures after the shift at lock is 0.74 to 1.10 ps, and 0.33 to 0.44 ps after the settling step, against up to 37 ps without the step (`doc/notes/gear-walk.rst`). Thermometer mode tracks wider than 10 MHz at every corner, and track_bw_therm is out of reach. Its rounded code limit-cycles across a whole unit, and a reference jitter near the cycle's tone entrains it: with a 1 ps sine on the reference's phase the output carries 19.9 and 21.2 dB more at 10 MHz at tt and ss and 12.8 dB more at 20 MHz at ff, so the jitter transfer falls through -3 dB only at 16.0, 15.2 and 31.6 MHz, while the linearised loop reads 5.4, 5.7 and 31.8 MHz. The tone is set by the loop's delay and the needed code's fraction, not by the gains, since in the steady state the integral rests at the rounding point and every decision turns the code; three attempts on that mode's gains gave no figure under 29 MHz at ff, and the best inside the rounding's dead-zone bound, kp 1/8, failed the logic bench's mode switch, so the mode keeps kp 1/2 and the tracking ki (`doc/notes/thermometer-bandwidth.rst`; `python3 model/bench.py transfer --params PARAMS --work DIR --rtl NAME=VALUE` runs the measurement on other gains). rj_therm is integrated through the linearised loop and leaves out that peaking. The noiseless dj_therm over the last 32 of 4096 cycles reads 30.4, 24.7 and 13.5 ps at tt, ss and ff, and moving the needed code across one unit in ten steps (`python3 model/bench.py therm-sweep --params PARAMS --work DIR` on the model bench's parameters at tt of the tree of commit 12a054d) gave 13.8 to 31.3 ps (`doc/notes/thermometer-jitter.rst`); dj_therm is a stretch row, which gates nothing, and it is listed on the pending list. Lock is met at every corner with no coarse move in any start, and the reference cycles of each phase of the start are in the datasheet (`doc/notes/acquisition-pull-in.rst`). The unit's sigma is read at mid-rail, where the transmission gate is weakest, with all three devices shifted together, so it bounds the mismatch from above. `make ring_noise` checks the ring's noise estimate against a seeded transient (`doc/notes/ring-noise-check.rst`). The reference path's edges are read from 0.5 ns, after the transient's start from rest (`doc/notes/reference-edges.rst`).


### Logic

The start-up sequence, the band and coarse search, the check after acquisition, the reference monitor and the register read-back are tested in Icarus with a behavioural ring (`make test`, `tests/test_rtl.py`), and the logic bench (`make logic`, `scripts/logic_bench.tcl`, 224 cases) runs the RTL under cocotb around the phase model with the parameter sets of the model bench at tt, ss and ff (`tests/cases/logic`, written by `scripts/logic_cases.sh` from the model bench's run folders, at present those of `tclsh scripts/model_bench.tcl` at tt and ss on commit a33fefb and at ff on commit 81a4b26; the reference-loss detector's trip and clear times come from the same runs).

| Figure | Limit | Result | Test |
|---|---|---|---|
| Failed checks of the logic bench (logic_bench) | 0 | 0, in 224 cases | `make logic` |
| ref_lost after the last reference edge, in every state (ref_loss) | 8 periods | 6.50 periods worst (closed loop); 1.61 to 4.74 in the search, at clk_mod ratios of 0.45 to 5 | `make logic` |
| Integral drift from three periods after the last edge to the reference's return (ref_loss_freeze) | 2 LSB | 0 LSB | `make logic` |
| Outputs unknown after reset, every start state (logic_reset) | 0 | 0 | `make logic` |
| Search ends in the right band, within a coarse step of the target | | within 0.41 step at 200, 250 and 300 MHz and ratios 0.45 to 5 | `test_search_ends_near_the_ideal_code` |
| Lock only after a passing check, cal_fail with the codes held and the output gated when no code reaches the target | | yes | `test_sequence_locks_after_the_search`, `test_sequence_fails_on_an_unreachable_ring` |
| Loop registers unmoved and the unit word at the preset's code through every search | | in all 224 cases | `make logic` |
| Gains after a load of the integral: kp 1/8 and ki 1/512 for 256 updates, then kp 1/32 and ki 1/2048; none after a start in the tracking gear | | yes | `test_a_load_settles_at_four_times_the_tracking_gains` |
| Outputs to the retiming register driven by flops in the synthesised netlist | | all 29 bits | `test_outputs_to_the_retiming_register_come_from_flops` |
| clk_mod edges from a decision's fb edge to the unit word that carries it | | 4, as the model's latency of 2.25 reference periods | `test_loop_latency_is_the_models` |
| Modulator error spectrum against abs(NTF)^2/12 up to fs/64, against the modulator before its quantiser loop was registered | within 0.5 dB | -0.034 dB against -0.050 dB | `test_dsm3_error_spectrum` |

The logic bench's figures come from `python3 tb/logic/bench.py --work build/logic_full --jobs 3` on the RTL and bench of commit 81a4b26 with the parameter sets above (the same cases that `make logic` runs), the rest from `make test`; CI's own figures are in its log. In the search a stop is flagged by the reference-loss detector on ref_b, whose flag the logic takes straight into ref_lost (`doc/notes/ref-loss-detector.rst`, `doc/notes/search-loss.rst`): the loss cases at ratios of 0.45, 1.08, 2 and 5, at 200, 250 and 300 MHz and every corner (`loss_ratio_*`), in each phase of the search (`loss_coarse_early_*`, `loss_coarse_late_*`, `loss_between_*`, `loss_search_*_tt`), right after a band step and a large coarse step (`loss_after_band`, `loss_after_coarse`) and with the gap learned from one gap (`loss_one_gap`) are all judged against 8 periods, and a reference that stops for 20 periods in every 300 ends in cal_fail (`comes_and_goes_*`). Every case with a count error of one quarter at every search decision locks, and so does every band step at 200, 250 and 300 MHz at each corner.

### Output path

The output bench (`make output CORNER=...`, `scripts/output_bench.tcl`) drives the reference-buffer pre-buffers, the clock gate (one static latch holds the enable for both phases, the true phase stopping low and the complement high) and the output buffer from the transistor ring at the band and coarse code nearest 4 GHz, into the 20 fF spine. The enable comes through 1 kohm with 15 ps edges and is switched on and off at 16 phases across the DCO period, and any excursion at clk_out that leaves a rail without reaching half supply counts as a pulse of zero width. The duty cycle is measured untrimmed in 20 runs with fixed seeds 1 to 20, each with its own threshold offset on every device of the bench (DELVTRAND drawn with a sigma of 20 mV over the root of the fin count, written into a flattened copy of the netlist).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Shortest high or low time across enable and disable (pulse_gate) | at least 40% | 49.8% | 49.0% | 49.7% |
| Lowest duty cycle of the 20 seeds (duty_low) | at least 47% | 49.45% | 48.71% | 49.75% |
| Highest duty cycle of the 20 seeds (duty_high) | at most 53% | 50.97% | 50.68% | 51.05% |
| Ring frequency of the bench | about 4 GHz | 4.015 GHz | 3.996 GHz | 3.995 GHz |
| ngspice CPU of the bench in CI | 12 min aimed at | 612 s | 611 s | 625 s |

The figures come from the CI run of commit 31686c1 (schematic). With junctions on every device the two clock gates of the earlier output path read 37.0% at ff: both stopped low, so the output buffer saw both inputs low, which its cross-coupled pair fights, and their TSPC enable flip-flop shared charge onto its output at ff and 125 C. One cell now gates both phases from a static latch, the true phase stopping low and the complement high, with 20 devices where the two gates had 30 (`doc/notes/gate-stop.rst`). At the crossings the bench reads 49.8% and 49.7% (`tclsh scripts/rerun.tcl -name crossings -benches output -corners CORNER`), and at 0.30 fF 49.9%, 49.0% and 49.7% at tt, ss and ff.

### Clocked cells under mismatch

Every cell that passes or holds a level through a single device runs in the mismatch bench (`make mismatch CORNER=...`, `scripts/mismatch_bench.tcl`, `tb/mismatch.py`): the phase flop, both retiming flops, the TSPC divider stage and the clock gate's latch. Each deck holds 200 samples of one cell and a reference sample with no offset, and every sample carries its own clock drivers and data stage, the devices taken by name from the product's own levels: the phase flop with the dco's master and slave clock gates and the complement inverter, its d driven by a retiming flop through the logic's 1 kohm, and the other fifteen flops' clock gates as lumped gate loads; the retiming flops with the divider's div8 buffer and the register's clock gates, d from the logic through 1 kohm 200 ps after clk_mod rises; the TSPC stage behind the divider's input inverter, with the second stage as its load; the clock gate behind both pre-buffers, its enable through 1 kohm. Every device of a sample draws DELVTRAND from a normal distribution of 20 mV over the root of its fin count, seed 1 to 5 for the five cells (written into a flattened copy of the deck), and a pair of trip devices with the reading inverter's offsets, input joined to output, settles at that sample's trip point. Each cell runs at its hardest point: the phase flop and the clock gate at 4.8 GHz, the top of the output range, the TSPC stage at the search's fastest ring and the retiming flops at that ring divided by 8, both measured by a short ring run at the search's top code at the corner; the ring phases that clock the phase flop and the clock gate are trapezoids at exactly 4.8 GHz whose edges, as a share of the period, are the slowest of p1, p3 and outp in a second short run at the 4 GHz code less 24 coarse steps, near 4.8 GHz. d changes once before the opening that must take it: 0 to 1, then 1 to 0. The margin of a hold is the least distance of the held node from its reader's trip point over the hold, and a cell's figure is the mean over the spread of the 200 samples, worst capture; a failure is a hold on the wrong side or a wrong output. At ss and ff the bench runs slow_cold and fast_hot as well, so CI judges all five points.

| Cell, samples of 200 | tt | ss | ff | slow_cold | fast_hot |
|---|---|---|---|---|---|
| phase_ff: failures, margin in standard deviations | 0, 25.1 | 0, 21.2 | 0, 25.8 | 0, 10.5 | 0, 21.7 |
| retime_ff | 0, 8.2 | 0, 9.7 | 0, 7.9 | 0, 5.4 | 0, 10.8 |
| retime_ff_set | 0, 7.8 | 0, 9.3 | 0, 7.5 | 0, 5.2 | 0, 10.4 |
| tspc_div2 | 0, 10.3 | 0, 9.8 | 0, 10.9 | 0, 12.0 | 0, 12.8 |
| clk_gate latch | 0, 34.6 | 0, 32.1 | 0, 38.1 | 0, 34.2 | 0, 30.5 |
| ref_loss detector (trips above 2.6 ns and within the 300 MHz deadline, both stops) | 0, 12.5 | 0, 12.0 | 0, 10.0 | 0, 11.7 | 0, 12.0 |
| Fastest ring of the search, ring near 4.8 GHz, their edge shares of the period | 9.06, 4.96 GHz; 0.205, 0.213 | 7.28, 4.89 GHz; 0.228, 0.241 | 8.89, 4.68 GHz; 0.199, 0.192 | 7.69, 4.50 GHz; 0.181, 0.188 | 9.40, 4.94 GHz; 0.247, 0.235 |
| ngspice CPU of the bench in CI, with the crossing at ss and ff | 278 s | 566 s | 534 s | (in ss) | (in ff) |

The rows mismatch_failures (none) and mismatch_margin (at least 4.5 standard deviations) are the project's own. The figures come from the mismatch bench in the CI run of commit 31686c1 (`.ci/run` on a fresh clone, schematic), and `tclsh scripts/mismatch_bench.tcl -corner tt` run alone on commit abc3413, the same bench and cells, printed the same figures at tt with 269 s of CPU. The bench found the retiming flops' master at 4.49 and 4.50 standard deviations at slow_cold, behind a one-fin nmos pass (`doc/notes/retime-master.rst`), and both masters, the phase flop's (`doc/notes/phase-flop-master.rst`) and the retiming flops', are now one-fin transmission gates; the retiming flop's slave keeps its single nmos, whose held high clears its reader by about 5 standard deviations at slow_cold, the least margin of the bench. The two changes add 43 devices to the analog top (16 pmos and an inverter in the dco, 25 pmos in the register). At 5 ps steps the phase deck's margins moved by 1.6 mV against 2 ps at slow_cold, at 60% of the CPU.

The reference-loss detector joined the bench afterwards (seed 6); its row comes from the mismatch bench in the CI run of commit b1c5439 (`.ci/run` on a fresh clone, schematic), whose other rows are not copied into this table. Its trip times read 9.04 and 9.39 ns mean for a stop low and high at tt, 14.36 and 15.06 at ss, 5.61 and 5.82 at ff, with spreads of 0.29 to 0.88 ns; the least margin is above the longest running level at every point but ss, where it is before the deadline, and its deck takes 271 to 295 s of CPU a point at a 20 ps step.

### Reference-loss detector

A missing-edge detector on ref_b flags a reference that holds one level (`cells/ref_loss.sch`, `doc/notes/ref-loss-detector.rst`); the refloss bench (`make refloss CORNER=...`, `scripts/refloss_bench.tcl`, `tb/refloss.py`) drives ref_buf through 50 ohm at 200 and 300 MHz with duties of 0.48 and 0.52 and stops the reference low and then high for 30 ns, with the phase detector's clock and one logic input beside the detector. The rows ref_loss_false_trips and ref_loss_detector_periods are the project's own.

| Figure | Limit | tt | ss | ff | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| Flags while the reference runs (ref_loss_false_trips) | 0 | 0 | 0 | 0 | 0 | 0 |
| Periods at 300 MHz from the last rising edge to the flag, worst stop (ref_loss_detector_periods) | at most 8 | 3.20 | 4.76 | 2.18 | 3.37 | 3.32 |
| Trip after a stop low, high | | 8.92, 9.27 ns | 14.12, 14.83 ns | 5.54, 5.75 ns | 9.49, 9.72 ns | 9.32, 9.85 ns |
| Flag cleared after the reference returns | | 0.42 ns | 0.58 ns | 0.25 ns | 0.45 ns | 0.42 ns |

Each column is `tclsh scripts/refloss_bench.tcl -corner C` on the detector of commit a33fefb (schematic, 19 to 27 s of CPU); the refloss bench in the CI run of commit b1c5439 printed the same figures at tt, ss and ff.

### Power

The power bench (`make power`, `scripts/power_bench.tcl`) runs the whole transistor analog top in lock at 4 GHz at tt, in the tracking gear and dithered, with every group of blocks on a supply source of its own, at a 2 ps step with KLU from a static characterisation at the same step, and averages each over 4 reference cycles. The logic's power is OpenSTA's report at the typical corner for the flow's synthesised netlist, with the switching activity of a VCD of the RTL in lock under the phase-domain model (200 reference cycles, `python3 model/bench.py activity`). Only the 55 ports of the netlist match names of the VCD, since synthesis renames the internal nets, so OpenSTA propagates the activity inside from them. The routed netlist is not used in CI, because a second routed flow would cost about 30 minutes of two cores.

| Figure (tt, 4 GHz, in lock) | Plan | Result |
|---|---|---|
| Total, transistors and synthesised logic (power) | at most 32 mW | 1.508 mW |
| Ring | 8 mW | 1.046 mW |
| Band and bank drivers, fine bank, retiming register | 4 mW | 0.0030 and 0.0036 mW |
| Divider | 2 mW | 0.0071 mW |
| Reference buffer, phase detector and loss detector | 1 mW | 0.0137 mW (0.0010 mW before the loss detector) |
| Output path into the 20 fF spine | 4 mW | 0.082 mW |
| Logic (synthesised, no wire parasitics) | 6 mW | 0.337 mW (1.987 mW before the loss detector's port) |
| Output frequency in the 16 ns window | 4 GHz | 4.000 GHz |

The figures come from the CI run of commit b1c5439 (schematic, with the logic's OpenSTA report); the figures before the loss detector, from the CI run of commit 31686c1, were a total of 3.145 mW with the same ring, drivers, register, divider and output figures. The ring takes twice its earlier 0.50 mW, because every fin and capacitor of the ring and its banks was doubled for the fine units' transmission gates. The logic's figure rose from 0.212 mW (CI run of commit 2d15bc1) to 1.293 mW (CI run of commit e7658a9) with the search's quarter count, the monitor's gap learning and the restructured modulator and loop registers, and to 1.987 mW at the tracking gear of kp 1/32 with its settling step; the last rise was not traced. OpenSTA reads the VCD on 56 port pins only and propagates the activity through the others by its own rule, so the figure is an estimate whose split between blocks is not known; it stays far below the 6 mW allocated. The power bench at tt on commit 81a4b26 and in the CI run of commit b1c5439, with the reference-loss detector's port and hold flop in the logic, read a total of 1.508 mW with the logic at 0.337 mW; `flow/power.tcl` on that run's VCD reads 1.987 mW on the synthesised netlist of commit d440c01 and 0.337 mW on that of 81a4b26, and OpenSTA's combinational share fell from 1.50 to 0.035 mW. The cause of that fall in the estimate was not traced in this work, and the figure of CI's power bench is the one judged.

### Logic flow

`make flow` (`flow/run.tcl`) takes pll_ctrl through the stock OpenROAD flow on ASAP7 with the low-threshold cells: clk_mod at 800 ps with the loop registers at two periods, the reference at 3.33 ns, the outputs to the retiming register constrained to the falling clk_mod edge, timing repair at the flow's slow and fast corners with a 5% derate, and each corner timed again alone on the routed layout with its parasitics. `make plots` draws the routed layout, here that of the CI run of commit e7658a9.

![routed logic](doc/logic_layout.png)

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow and fast corner (flow_setup) | at least 0 | 0.079 ns at slow, 0.227 ns at fast |
| Worst hold slack (flow_hold) | at least 0 | 0.039 ns at slow, 0.020 ns at fast |
| Routing violations (flow_drc) | 0 | 0 |
| Antenna violations (flow_antenna) | 0 | 0 |
| Cells after routing, without fill and taps | | 6805, 872 um2 |
| CPU and wall time of the flow alone, wall time in CI | | 1166 s, 685 s; 1390 s |

The figures come from the CI run of commit 51a3b73 (routed layout), and `tclsh flow/run.tcl` on the tree of commit ab4e170 printed the same slacks, counts and cells; the settling step's counter and gain select sit among the loop registers, timed at two periods. The CPU and wall time in the last row are from the run of commit c3e0a8f. The logic has two clocking conditions. The search, its counters, the monitor and the sequencer are timed at 0.8 ns, for clk_mod at up to about 1.15 GHz while the search tries every band. The loop registers (integral, proportional term, the held sum, the modulator, the DWA pointer with the applied code it records, and the code mean) capture only while the loop is closed, when clk_mod runs at 0.61 GHz or less, and hold through the search, so the constraints time every path into them and from them to a register at two periods, 1.6 ns. The unit word, and out_en, lock and cal_fail, leave from flops. The modulator holds its quantiser input less the input in a register, so its quantiser loop closes in about 0.55 ns at the slow corner. The register port's budgets count from the mean clock arrival at the registers, since the writing flops share the tree. Where the worst path went and what was changed is in `doc/notes/logic-timing.rst`; the logic bench checks in each of its 134 cases that no loop register moves through a search and that the unit word shows the preset's code there.

### Wire loads, crossings and faults

`make wireload` runs every corner bench again with 0.30 fF on every local net, and `make crossings` runs the shortest benches at slow devices and -40 C and at fast devices, 125 C and 0.665 V with the capacitors moved against them. On the resized ring every corner bench was run again at 0.30 fF (`tclsh scripts/rerun.tcl -name wireload -benches BENCH -params cwire=0.30e-15`, the output, model, power and loop benches after the clock gate was rebuilt): band_overlap and fine_span hold at every corner (the oscillator table), the ring starts at every corner, and the loop locks at tt, ss and ff with dj_dither of 7.7, 9.5 and 7.3 ps, all at the earlier tracking gear. At the tracking gear of kp 1/32, with the transmission-gate masters, the model, dco, start-up and output benches were run again at 0.30 fF (`tclsh scripts/rerun.tcl -name wireload -benches "model dco startup output" -params cwire=0.30e-15`, commit ec3be19, the same benches and cells as commit abc3413): lock_time, track_bw (6.4, 5.9 and 8.4 MHz) and rj_dither hold at every corner, and gear_walk reads 1.57, 0.91 and 1.30 ps, inside its 2 ps (on commit 51a3b73, before the masters, 2.38 ps at ff); the range rows, fine_switch (2.24, 3.51 and 2.39% of vdd), phase setup and hold (78 ps least), ring_start, register_reset, pulse_gate (49.6, 48.8 and 49.7%) and duty (48.75 to 51.11%) hold at every corner, and the creep reads 0.0038 and 0.0010 unit at tt and ff and 0.077 unit at ss, as before the masters (the creep row is judged at the specification's wire load, and the doubled-load figure is a risk of the layout). The loop and power benches were not run again at 0.30 fF on this gear. The datasheet's wire-load table gives the model's rows at both loads. At the crossings every block works and every row that `make crossings` prints is met. Five slips are planted in copies of the project by the patches in `tests/faults`, and `signoff run` must see each.

| Fault | Slip | Caught by |
|---|---|---|
| fine_unit_small | fine unit capacitor typed 0.07 fF for 0.17 fF | lock_time (model), not caught |
| fine_unit_digit | fine unit capacitor typed 0.017 fF for 0.17 fF | lock_time (model) |
| register_msb_clears | coarse MSB flop of the retiming register copied from a clearing bit | register_reset (start-up bench) |
| integral_unconfirmed | the filter integrates decisions that no reference edge confirmed | ref_loss_freeze (logic bench) |
| outputs_full_period | outputs to the retiming register timed to the rising clk_mod edge | `tests/test_constraints.py` |

fine_unit_small is aimed at lock_time, and with lock_time met it moves the worst lock by up to 0.7 us but not past 5 us (4.69, 4.87 and 3.69 us at tt, ss and ff, model bench on the patched copy in the faults phase of the CI run of commit 31686c1), so it is on the pending list as a miss; fine_unit_digit breaks lock_time at tt and ff (7.04 and 7.61 us in that run, 4.54 us at ss) and stands beside it (`doc/notes/model-fault.rst`).

Still pending (`signoff/pending`, printed by CI): thermometer mode's bandwidth (track_bw_therm), out of reach, the 0.07 fF fault on lock_time, the two figures that move by more than 10% between 2 and 1.25 ps and the model comparison that gives no figure at 1.25 ps, the stretch row dj_therm, and CI's wall time of 87 minutes against the 60 aimed at.

## Running it

The project needs the `signoff` command, ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, KLayout's Python module (`PYTHON_EXE`), Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb 2.1 (installed by `scripts/setup.sh`), and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/bbpll.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the closed transistor loop at one corner: the static and dithered characterisation and then runs A, B and C side by side on three cores, all at 2 ps with KLU (about 60 minutes of CPU and 30 minutes of wall time at tt on the resized ring), and the same at 1.25 ps at tt (about 90 minutes of CPU and 45 to 50 of wall time):

    make loop CORNER=tt
    make loop_fine

Run D, run B's twin in thermometer mode, runs alone at a corner after its own characterisation (about 45 minutes of CPU), outside CI:

    make loop_therm CORNER=ss

The dco bench (about 20 to 25 minutes of CPU on two cores, its 153 ns creep run and its fine-switching run included), the start-up bench (about 4), the model bench (about 12 minutes of CPU on four cores), the mismatch bench (about 5 minutes of CPU a point on three cores, ss and ff with their crossing) and the logic bench (about 5 minutes of CPU on two processes, no corner):

    make dco CORNER=ss
    make startup CORNER=ff
    make model CORNER=tt
    make mismatch CORNER=ss
    make logic

The output bench (about 7 minutes of CPU on three cores), the power bench at tt (the flow's synthesis and about 5 minutes of CPU) and the logic's flow (about 30 minutes on two cores):

    make output CORNER=ss
    make power
    make flow

The ring's noise estimate against one seeded 400 ns transient of the free-running ring at tt (about 35 minutes of CPU):

    make ring_noise

The benches again with doubled wire loads, the crossings of the corners, and the datasheet's tables from the last sign-off run and the wire-load reruns:

    make wireload
    make crossings
    make datasheet RUN="..." WIRELOAD_RUN="..."

The tests (measurement code, the logic's Icarus benches and the d_cosim smoke run):

    make test

Each installs what it needs first (`scripts/setup.sh`). `make signoff` runs the whole sign-off, `make plots` redraws the lock transient, the tuning curves, the phase noise and the logic's layout from the last loop, dco, model and flow runs, and `.ci/run` does everything that CI does. CI starts 24 of its 27 bench commands at once (`signoff run -j 24`; the other three start as the first ones end), the loop, dco, power and logic benches and the flow at the normal priority and the rest at `nice -n 10`, and runs the tests beside them.

The last run (commit 4538ce4, fresh clone, empty HOME, 8 cores, nothing else running) took 5236 s, 87 minutes: 4122 s on the benches and 1112 s on the planted faults, with the tests beside them (711 passed, 2623 s at the lower priority). Sign-off ended SIGNOFF OPEN with 39 of 40 rows met and 4 of 5 faults caught; the open items, thermometer mode's bandwidth (track_bw_therm, out of reach) and the fine_unit_small fault, are on the pending list. Every row met in the run before is met. That is over the 60 minutes aimed at and over the 70 allowed; the ngspice processes took 29096 s of CPU on the benches and 7136 s on the faults, against 32785 and 9266 s on the same decks in the run of commit b1c5439 (100 minutes), so the CPU of the same decks moves by about 10% from run to run with the machine, and the model bench's jitter transfer adds about 50 s of CPU to each of its nine runs. The CI time stays on the pending list (ci_wall_time), with where the CPU goes and what was tried in `doc/notes/cpu-figures.rst`. The commits after 4538ce4 change the documents and the pending list, and 14e95aa lets `model/gains.py` read its parameter sets with the bench's own reader and adds its test; pytest passed on the files it touches (tests of the model and the jitter transfer), and CI was not run on them.

The tests take about 2 minutes alone (`python3 -m pytest -q tests`: 681 passed in 142 s on this machine on commit b1c5439's tests, and 711 in CI on commit 4538ce4; earlier, with `--durations=60`, 645 passed in 120 s, the slowest, the modulator's error spectrum under cocotb, 14.6 s); none of them runs ngspice, so there is no bench work to move out of them, and in CI they take longer only because they run at the lower priority beside the benches. The wall times of earlier CI runs, and what each showed, are in `doc/notes/cpu-figures.rst`.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells | xschem sheets, each drawn by hand, and the project's device symbols; the banks place their unit cells (coarse_cell, fine_unit_high, fine_unit_low) as instance arrays, and those cells' symbols are primitives, so that every sheet netlists to its own subcircuit alone |
| spice | hand-written levels above the cells: dco (ring, banks, band and bank drivers, phase flops and their clocks), div16, retime_reg and the analog top pll_analog |
| rtl | the loop logic, top pll_ctrl |
| tb | the d_cosim wrapper, cell benches, the logic bench's cocotb cases and reset test (tb/logic), the benches' measurement code (loop, tuning, fine unit switching, start-up, divider sampling, output, mismatch and power) with the plot scripts and the datasheet's table generator, and the behavioural stand-ins used to close the first loop |
| scripts | Tcl: the loop, dco, start-up, divider, model, ring noise, logic, output, mismatch and power benches, their deck libraries, the reruns at doubled wire loads and at the corner crossings, and the script that writes the logic bench's parameter sets |
| flow | the logic's OpenROAD flow script, its configuration and constraints, the timing, power and layout sessions, the report reader and the layout picture |
| model | Python: the phase-domain model that runs the RTL under cocotb, its noise arithmetic, jitter transfer and gain sweeps, and the modulator reference used by the tests |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet, the design review table and the notes on design failures |
| tests/faults | the five planted faults, each a patch that sign-off applies to a copy |
| tests | pytest and Icarus tests, with their inputs in tests/cases |

## Reference manual

The ports, registers, start-up sequence, loop filter, modes and reference monitor, every row with its margin at both wire loads, the corner crossings, the power split and the plots are in the datasheet, `doc/datasheet.rst`. Its tables of rows come from `make datasheet` (`tb/datasheet_tables.py`), which reads the figures of the last sign-off run and of `make wireload`.
