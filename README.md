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

Every figure below is from schematic simulation (no analog layout exists; the logic's layout comes from the stock OpenROAD flow) and names the command that reproduces it. Unless a table says otherwise, the figures are from the CI run of commit 19cd3eb (`.ci/run` on a fresh clone with an empty HOME), and CPU figures are the user and system time of each ngspice process, from `/usr/bin/time`. `make dco`, `make startup` and `make loop` run one bench at the corner given by `CORNER` (tt by default), and `signoff run signoff/bbpll.toml` runs every bench at tt, ss and ff.

### Oscillator range

The ring has a 2-bit drive band of switched legs in every stage inverter, about 2.5 from band 0 to band 3, so that the band search takes up the corner spread and 4 GHz falls near the same coarse code at every corner. The figures come from the dco bench (`make dco CORNER=...`), which steps the codes through the bank drivers at fine codes 1 and 13 in every band.

![tuning curves](doc/tuning.png)

The plot is made by `make plots` from the tuning table of the dco bench at tt.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency, band 0, coarse 127, fine 13 (range_low) | at most 3.2 GHz | 1.69 GHz | 1.01 GHz | 2.81 GHz |
| Highest frequency, band 3, coarse 0, fine 1 (range_high) | at least 4.8 GHz | 10.84 GHz | 7.29 GHz | 15.37 GHz |
| Least overlap of adjacent coarse codes (band_overlap) | at least 0.25 | 0.359 | 0.353 | 0.360 |
| Least span of fine codes 1 to 13 (fine_span) | at least 1.25 steps | 1.560 | 1.546 | 1.562 |
| Band and coarse code the search picks for 4 GHz | | band 1, code 41 | band 3, code 57 | band 0, code 61 |
| Coarse step at 4 GHz | 0.6 to 0.9% planned | 0.835% | 0.801% | 0.635% |
| Fine unit at 4 GHz | 0.08 to 0.115% planned | 0.116% | 0.110% | 0.089% |
| Highest frequency the search can visit | at most 10 GHz planned | 9.16 GHz | 7.22 GHz | 8.80 GHz |
| Least coarse range of a band, code 127 to 0 | at least 2.2 planned | 2.60 | 2.88 | 2.26 |
| ngspice CPU of the dco bench in CI | 10 min planned | 400 s | 356 s | 457 s |

The step divided by the unit is about 7.2 rather than the planned 7.8, and the unit at tt is 0.001% over the plan, because a smaller unit would take the overlap at the carries of band 3 towards 0.28 (see `doc/notes/drive-bands.rst`). The divider divides by exactly 16 at the highest frequency each corner's search can visit, 9.17 GHz at tt, 7.21 GHz at ss and 8.81 GHz at ff (`tclsh scripts/sim.tcl -corner CORNER -param band=N tb/cells/div.sp`).

### Start-up and retiming register

The retiming register has 7-device flops that reset or set asynchronously, so band 0, coarse 64 and fine code 7 are on the drivers while rst_n is low, although the ring is held still then and gives the register no clock. The register has 183 devices, against 255 for the first cut without reset.

| Figure | Limit | tt | ss | ff | Command |
|---|---|---|---|---|---|
| Ring starts within 2 ns of reset release from its static state in bands 0 and 3 and through the register (ring_start, the project's own row) | 1 | 1 | 1 | 1 | `make startup` |
| Slowest first edge after release | 2 ns | 0.347 ns | 0.566 ns | 0.218 ns | `make startup` |
| Register shows the reset code from power-up states band 3 with coarse 0, band 0 with coarse 127 and band 3 with coarse 127 (register_reset, the project's own row) | 1 | 1 | 1 | 1 | `make startup` |
| Register setup margin at 1.25 GHz and 400 MHz clk_mod | > 0 | 192 and 1042 ps | 190 and 1040 ps | 193 and 1043 ps | `tclsh scripts/sim.tcl -corner CORNER -param period=P tb/cells/retime_window.sp` |
| Register hold margin at 1.25 GHz and 400 MHz clk_mod | > 0 | 599 and 1449 ps | 600 and 1450 ps | 602 and 1452 ps | the same |
| ngspice CPU of the start-up bench in CI | | 214 s | 245 s | 189 s | `make startup` |

### Closed loop

The loop bench (`make loop CORNER=...`, `scripts/loop_bench.tcl`) runs the whole transistor analog top with the logic in d_cosim (200 ps output delay, 10 ps input bridges, 15 ps output edges). Every deck of the bench runs at one maximum step, 2 ps with the KLU solver, because a simulated ring's frequency moves with the step. The bench first finds the band, coarse code and fine code for 4 GHz at a 250 MHz reference from pairs of static runs with the codes from sources. It then runs the ring for 72 ns with the modulator and DWA running through the retiming register at a fixed code (the tracking gear at gains of 2^-15 unit), half a unit either side of that static preset, and interpolates the dithered code for 4 GHz from the frequency and the applied code over the same clk_mod periods. A short run of the same deck with the reference held low gives the first fb edge after 4.5 ns, and three closed-loop runs start side by side from the dithered preset, with the register, ring and divider preset by .ic and the reference placed against that edge. Run A starts with a 40 ps phase error in the acquisition gear, dithered with DWA, and runs 36 reference cycles. Locked means that the detector phase error, measured at the detector's pins, stays within 10 ps over the last 8 cycles. Run B starts locked in the tracking gear, dithered, and runs 36 cycles; its deterministic jitter is the peak-to-peak time-interval error of the DCO's rising edges over the last 32 cycles against an ideal clock of exactly 16 times the reference, and its preset error is the preset minus the mean count of units that the register captured over the same cycles. Run C starts one update short of lock, so it crosses the lock, the gear shift with the output gate opening, and a register write to thermometer mode within 12 cycles, and its figure is the shortest high or low time at clk_out into the 20 fF spine. The transients carry no shunt, since every node starts from a shunted zero-length solution by .ic.

![lock transient](doc/lock_tt.png)

The plot is made by `make plots` from the errors that run A at tt wrote.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Static preset, band, coarse and fine code | | 1, 41, 10.041 | 3, 57, 4.151 | 0, 61, 6.389 |
| Dithered preset, fine code, and the static preset's offset from it (loop.dither_offset_units) | | 9.957, 0.085 | 4.198, -0.047 | 6.299, 0.091 |
| Run A locked (lock_tt, lock_all) | 1 | 1 | 1 | 1 |
| Run A first error, settling to within 10 ps, undershoot | | 39.96 ps, 53 ns, 9.53 ps | 39.95 ps, 53 ns, 9.99 ps | 39.99 ps, 93 ns, 11.83 ps |
| The model from run A's first error: settling, undershoot (model estimate) | | 45 ns, 9.40 ps | 77 ns, 10.99 ps | 57 ns, 7.69 ps |
| Model against run A (model_agreement) | 20% | 15.1% | 45.3% | 38.7% |
| Run A largest phase error, last 8 of 36 cycles | 10 ps | 5.05 ps | 5.23 ps | 6.09 ps |
| Run A retiming setup margin (DR-08) | > 0 | 0.79 ns | 0.79 ns | 0.78 ns |
| Run B preset minus its mean applied code, last 32 cycles (loop.preset_error_units) | | 0.0034 | 0.0103 | 0.0016 |
| Run B deterministic jitter, dithered, tracking gear (dj_dither) | 12 ps | 5.77 ps | 5.70 ps | 4.78 ps |
| Run C shortest high or low time across lock, gear shift and mode switch (pulse_loop) | 40% | 49.3% | 48.4% | 49.7% |
| Run C cycles of lock, gate opening and mode switch | within 12 | 1, 1, 6 | 1, 1, 6 | 1, 1, 6 |
| Devices in the analog top | 480 planned | 583 | 583 | 583 |
| CPU of the static pair, the dithered pair and the first-edge run, in CI | 12 min planned | 112, 1070, 80 s | 108, 998, 77 s | 116, 1159, 80 s |
| CPU of runs A, B and C, in CI | 17, 21 and 8 min planned | 1187, 1298, 412 s | 1216, 1211, 393 s | 1282, 1326, 408 s |
| Wall time of runs A, B and C side by side, in CI | | 1438 s | 1349 s | 1462 s |

The figures come from `signoff run signoff/bbpll.toml` in the CI run of commit 19cd3eb (schematic), and separate runs of `tclsh scripts/loop_bench.tcl -corner CORNER` before it gave the same figures, but for run A's last 8 cycles, which there were cycles 21 to 28 at tt and ss. CPU is each ngspice process's user and system time from `/usr/bin/time`, and run A takes 20 to 21 minutes of it a corner, under the 30 after which the specification's fallback pair would serve, so that pair is not built. With the runs preset at the dithered code and placed against their own first fb edge, run B holds its preset within 0.011 unit and its deterministic jitter is 4.8 to 5.8 ps, against 6.6 to 10.0 ps from the static 1 ps presets before. The static preset lies 0.05 to 0.09 unit from the dithered code, more than the 1/64 unit within which a static characterisation could serve, so the bench characterises dithered at every corner (`doc/notes/loop-step.rst`). From a true 40 ps step run A undershoots by 9.5 to 11.8 ps, and at ff it settles only after 93 ns, so it runs 36 cycles. `make loop_fine` runs the bench at tt at 1.25 ps: every row figure of runs A, B and C moves by less than 10% against 2 ps (dj_dither 6.17 against 5.77 ps), but run A's undershoot moves by 19% and the model comparison from 15% to 45%, which is on the pending list with the reason CI keeps 2 ps.

The model, started from run A's measured first error with the fine gain of the dithered runs, stays within about 3 ps of run A through the slew at every corner, but each loop's undershoot lies within 2 ps of the 10 ps band, so the settling times differ by six cycles at ss and nine at ff (`doc/notes/model-agreement.rst`). model_agreement is met at tt and on the pending list for ss and ff.

### Phase-domain model

The model bench (`make model CORNER=...`, `scripts/model_bench.tcl`) characterises the blocks at the corner with short benches of its own: the tuning table (fine codes 1 and 13 at five coarse codes in every band, and the steps at the code the search picks for 4 GHz), the detector's offset and resolving time, the fine unit against its switch threshold, the ring's impulse sensitivity from 16 charge kicks on two nodes with .noise at 16 bias points of the cycle, and the timing noise of the reference buffer and the detector's input. It then runs the RTL itself under cocotb on Icarus around a phase model of the ring, divider and detector built from those figures (`model/`). Random jitter is integrated from 100 kHz to 100 MHz at 4 GHz from the ring's device noise, the reference path and the quantisation noise of the RTL's own modulator and DWA sequence, each shaped by the loop linearised at the rms error that the model's tracking run finds at the detector. Every jitter figure is an estimate from simulated sensitivities and device noise, not the jitter of a noiseless run.

![phase noise by source](doc/phase_noise.png)

The plot is made by `make plots` from the model bench at tt.

| Figure (model estimate from schematic block benches) | Limit | tt | ss | ff |
|---|---|---|---|---|
| 4 GHz point of the model's own table: band, coarse, fine | | 1, 42, 3.31 | 3, 57, 4.57 | 0, 61, 6.55 |
| Lock from reset at 250 MHz, worst of 8 start phases (lock_time) | 5 us | 4.75 us | 4.72 us | 5.73 us |
| Lock from reset, median of the 8 | | 4.23 us | 4.29 us | 3.94 us |
| Rms error at the detector, tracking gear, dithered | | 1.20 ps | 1.53 ps | 1.08 ps |
| Tracking bandwidth, dithered (track_bw) | 10 MHz | 38.4 MHz | 27.3 MHz | 32.5 MHz |
| Random jitter, dithered (rj_dither, rj_stretch) | 5 ps, stretch 4 ps | 0.90 ps | 0.98 ps | 0.75 ps |
| of which ring thermal, ring flicker, reference and detector, modulator | | 0.74, 0.16, 0.16, 0.47 ps | 0.83, 0.15, 0.20, 0.45 ps | 0.62, 0.19, 0.10, 0.37 ps |
| Random jitter, thermometer mode (rj_therm, stretch) | 5 ps | 1.07 ps | 1.10 ps | 0.88 ps |
| Deterministic jitter, thermometer mode, noiseless model (dj_therm, stretch) | 12 ps | 10.7 ps | 11.3 ps | 8.1 ps |
| Largest dither or DWA spur, unit mismatch from 5 fixed seeds (spur, stretch) | -35 dBc | -61.0 dBc | -59.8 dBc | -63.2 dBc |
| Fine unit's sigma from its switch threshold | | 0.016% | 0.055% | 0.0044% |
| ngspice CPU of the block benches in CI: tuning, detector, noise | | 264, 166, 380 s | 240, 169, 373 s | 342, 167, 294 s |

The figures come from the CI run of commit 19cd3eb (`signoff run signoff/bbpll.toml`), whose model bench runs its independent decks as a pool of four in four waves with KLU in its transient decks; they equal those of the earlier runs of `tclsh scripts/model_bench.tcl -corner CORNER` without KLU to the printed digits (`doc/notes/cpu-figures.rst`). At ff one start of eight needs 5.71 us: the search's last comparison takes the wrong one of two adjacent codes, whose counts differ by only 1.3 over 100 cycles at ff's step of 0.635%, the check passes the slowly slipping loop, and the lock count sends it back through the check after it has slipped against its limit (`doc/notes/acquisition-pull-in.rst`, with the attempts). lock_time at ff is on the pending list. The tracking bandwidth misses its limit at every corner: a bang-bang loop whose detector sees only 1.1 to 1.5 ps rms needs kp of 1/32 or less for 10 MHz, and such a gear could not hold loop run B's start from the static 1 ps preset (21.7 ps of dj_dither at tt with kp 1/64, `doc/notes/tracking-bandwidth.rst`). Run B's preset now lies within 0.011 unit of its applied code, and the gear has not been changed since. track_bw is on the pending list with these figures.

The loop bench runs the model on run A's start, the same RTL around the ring as its dithered runs measured it (codes and fine gain), placed so that its first error equals run A's, and prints loop.settle_error_pct with both undershoots (the closed-loop table above). model_agreement is met at tt (15%) and missed at ss and ff (45 and 39%), where one loop's undershoot crosses the 10 ps band and the other's does not (`doc/notes/model-agreement.rst`); it is on the pending list.

### Logic

The start-up sequence, the band and coarse search, the check after acquisition, the reference monitor and the register read-back are tested in Icarus with a behavioural ring (`make test`, `tests/test_rtl.py`), and the logic bench (`make logic`, `scripts/logic_bench.tcl`, 95 cases) runs the RTL under cocotb around the phase model with the parameter sets of the model bench at tt, ss and ff (`tests/cases/logic`, written by `scripts/logic_cases.sh` from the model bench's run folders). One Icarus case is a known miss and stays in the tests, marked as an expected failure: at a clk_mod to reference ratio of 0.8 a 4-period reference pause in the first band window is not seen.

| Figure | Limit | Result | Test |
|---|---|---|---|
| Failed checks of the logic bench (logic_bench) | 0 | 10, in 7 cases listed below | `make logic` |
| ref_lost after the last reference edge, in lock and in acquisition (ref_loss) | 8 periods | 6.75 periods | `make logic` |
| Integral drift from three periods after the last edge to the reference's return (ref_loss_freeze) | 2 LSB | 0 LSB | `make logic` |
| Outputs unknown after reset, every start state (logic_reset) | 0 | 0 | `make logic` |
| Search ends in the right band, within a coarse step of the target | | within 0.72 step at 200, 250 and 300 MHz and ratios 0.45 to 5 | `test_search_ends_near_the_ideal_code` |
| Lock only after a passing check, cal_fail with the codes held and the output gated when no code reaches the target | | yes | `test_sequence_locks_after_the_search`, `test_sequence_fails_on_an_unreachable_ring` |

The logic bench's misses, each kept as a case and counted: with a count error of +1 or -1 at every search decision the loop never locks in three cases at ff (+1 at 200 and 300 MHz, -1 at 200 MHz, cal_fail after two coarse moves and a restart) and locks after 2552 reference cycles in the fourth (-1 at 300 MHz), against the bench's 2000; a cold start at ff and 200 MHz locks after 2753 reference cycles; and after a band step in the search a window is thrown away as a pause although the reference runs on (two cases at tt and 250 MHz, one window repeated). The notes on acquisition and on the monitor give the causes.

### Output path

The output bench (`make output CORNER=...`, `scripts/output_bench.tcl`) drives the reference-buffer pre-buffers, the two clock gates and the output buffer from the transistor ring at the band and coarse code nearest 4 GHz, into the 20 fF spine. The enable comes through 1 kohm with 15 ps edges and is switched on and off at 16 phases across the DCO period, and any excursion at clk_out that leaves a rail without reaching half supply counts as a pulse of zero width. The duty cycle is measured untrimmed in 20 runs with fixed seeds 1 to 20, each with its own threshold offset on every device of the bench (DELVTRAND drawn with a sigma of 20 mV over the root of the fin count, written into a flattened copy of the netlist).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Shortest high or low time across enable and disable (pulse_gate) | at least 40% | 49.3% | 48.4% | 49.8% |
| Lowest duty cycle of the 20 seeds (duty_low) | at least 47% | 48.99% | 47.89% | 49.45% |
| Highest duty cycle of the 20 seeds (duty_high) | at most 53% | 50.16% | 49.61% | 50.49% |
| Ring frequency of the bench | about 4 GHz | 4.016 GHz | 3.989 GHz | 4.000 GHz |
| ngspice CPU of the bench in CI | 12 min aimed at | 494 s | 482 s | 564 s |

Most of the duty error at ss is the output buffer's own: clk_out rises 37.8 ps after the gated true clock but falls 34.1 ps after the gated complement, about -1.5% of duty, and mismatch spreads it by about 0.9% either way (one nominal run at ss, outside the bench).

### Power

The power bench (`make power`, `scripts/power_bench.tcl`) runs the whole transistor analog top in lock at 4 GHz at tt, in the tracking gear and dithered, with every group of blocks on a supply source of its own, at a 2 ps step with KLU from a static characterisation at the same step, and averages each over 4 reference cycles. The logic's power is OpenSTA's report at the typical corner for the flow's synthesised netlist, with the switching activity of a VCD of the RTL in lock under the phase-domain model (200 reference cycles, `python3 model/bench.py activity`). Only the 55 ports of the netlist match names of the VCD, since synthesis renames the internal nets, so OpenSTA propagates the activity inside from them. The routed netlist is not used in CI, because a second routed flow would cost about 30 minutes of two cores.

| Figure (tt, 4 GHz, in lock) | Plan | Result |
|---|---|---|
| Total, transistors and synthesised logic (power) | at most 32 mW | 0.792 mW |
| Ring | 8 mW | 0.500 mW |
| Band and bank drivers, retiming register | 4 mW | 0.0036 mW |
| Divider | 2 mW | 0.0042 mW |
| Reference buffer and detector | 1 mW | 0.0005 mW |
| Output path into the 20 fF spine | 4 mW | 0.072 mW |
| Logic (synthesised, no wire parasitics) | 6 mW | 0.212 mW |
| Output frequency in the 16 ns window | 4 GHz | 4.000 GHz |

### Logic flow

`make flow` (`flow/run.tcl`) takes pll_ctrl through the stock OpenROAD flow on ASAP7 with the low-threshold cells: clk_mod at 800 ps, the reference at 3.33 ns, the outputs to the retiming register constrained to the falling clk_mod edge, timing repair at the flow's slow and fast corners with a 5% derate, and each corner timed again alone on the routed layout with its parasitics. `make plots` draws the routed layout.

![routed logic](doc/logic_layout.png)

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow and fast corner (flow_setup) | at least 0 | -0.731 ns at slow, -0.020 ns at fast |
| Worst hold slack (flow_hold) | at least 0 | 0.035 ns at slow, 0.016 ns at fast |
| Routing violations (flow_drc) | 0 | 0 |
| Antenna violations (flow_antenna) | 0 | 0 |
| Cells after routing, without fill and taps | | 6013, 711 um2 |
| CPU of the flow in CI | | 1977 s |

The integral, the modulator with its quantiser loop and the DWA lie in one clk_mod cycle, and no setting of the flow closes that path at the slow corner. The note on logic timing gives the paths and the restructuring that they need.

### Wire loads, crossings and faults

`make wireload` runs every corner bench again with 0.30 fF on every local net, and `make crossings` runs the shortest benches at slow devices and -40 C and at fast devices, 125 C and 0.665 V with the capacitors moved against them. The datasheet gives every figure at both wire loads. With doubled wire loads the coarse bank's carries break the overlap (the note on wire load), and loop run A at ff ends 0.4 ps outside its 10 ps lock band. Four slips are planted in copies of the project by the patches in `tests/faults`, and `signoff run` must see each.

| Fault | Slip | Caught by |
|---|---|---|
| fine_unit_small | fine unit capacitor typed 0.2725 fF for 0.3725 fF | lock_time (model) |
| register_msb_clears | coarse MSB flop of the retiming register copied from a clearing bit | register_reset (start-up bench) |
| integral_unconfirmed | the filter integrates decisions that no reference edge confirmed | ref_loss_freeze (logic bench) |
| outputs_full_period | outputs to the retiming register timed to the rising clk_mod edge | `tests/test_constraints.py` |

Three of the four faults were caught in the CI run of commit 19cd3eb. fine_unit_small makes two of eight model starts end in cal_fail at tt, but sign-off cannot count a catch on lock_time while that row fails at ff without the fault, so the fault is on the pending list.

Still pending (`signoff/pending`, printed by CI): the flow's setup slack, lock_time at ff, track_bw, model_agreement at ss and ff, the logic bench's listed misses, the fault on lock_time, CI's wall time against the 60 minutes aimed at, the two figures that move by more than 10% between 2 and 1.25 ps, and the Icarus case at a clock ratio of 0.8.

## Running it

The project needs the `signoff` command, ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, KLayout's Python module (`PYTHON_EXE`), Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb 2.1 (installed by `scripts/setup.sh`), and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/bbpll.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the closed transistor loop at one corner: the static and dithered characterisation and then runs A, B and C side by side on three cores, all at 2 ps with KLU (about 70 minutes of CPU and 35 minutes of wall time at tt), and the same at 1.25 ps at tt (about 90 minutes of CPU and 45 to 50 of wall time):

    make loop CORNER=tt
    make loop_fine

The dco bench (about 6 minutes of CPU on two cores), the start-up bench (about 3), the model bench (about 12 minutes of CPU on four cores) and the logic bench (about 5 minutes of CPU on two processes, no corner):

    make dco CORNER=ss
    make startup CORNER=ff
    make model CORNER=tt
    make logic

The output bench (about 7 minutes of CPU on three cores), the power bench at tt (the flow's synthesis and about 5 minutes of CPU) and the logic's flow (about 30 minutes on two cores):

    make output CORNER=ss
    make power
    make flow

The benches again with doubled wire loads, the crossings of the corners, and the datasheet's tables from the last sign-off run and the wire-load reruns:

    make wireload
    make crossings
    make datasheet RUN="..." WIRELOAD_RUN="..."

The tests (measurement code, the logic's Icarus benches and the d_cosim smoke run):

    make test

Each installs what it needs first (`scripts/setup.sh`). `make signoff` runs the whole sign-off, `make plots` redraws the lock transient, the tuning curves, the phase noise and the logic's layout from the last loop, dco, model and flow runs, and `.ci/run` does everything that CI does. CI runs the loop bench at three corners side by side with the other benches, which run at a lower priority (`nice -n 10`) so that the loop bench's chain of characterisation and run B keeps its cores, and the tests beside them. Its last run (commit 19cd3eb, fresh clone, empty HOME, 8 cores) took 4134 s, 69 minutes in all, under the 75 that CI must stay under and over the 60 aimed at: 56 minutes for the benches and 13 for the planted faults. The flow was the last bench that sign-off started, 34 minutes into the run, and its last 20 of about 23 minutes on two cores ran alone at the end of the bench phase. Its processes used 402 minutes of user CPU (the `time` of `.ci/run`). The tests passed (364, and the one known miss as an expected failure), and sign-off ended SIGNOFF OPEN with every failing item on the pending list. The specification aims CI at 30 minutes, which a 36-cycle transistor loop run after its characterisation cannot meet on 8 cores.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the project's device symbols |
| spice | hand-written levels above the cells: dco (ring, banks, band and bank drivers), div16, retime_reg and the analog top pll_analog |
| rtl | the loop logic, top pll_ctrl |
| tb | the d_cosim wrapper, cell benches, the logic bench's cocotb cases and reset test (tb/logic), the benches' measurement code (loop, tuning, start-up, output and power) with the plot scripts and the datasheet's table generator, and the behavioural stand-ins used to close the first loop |
| scripts | Tcl: the loop, dco, start-up, model, logic, output and power benches, their deck libraries, the reruns at doubled wire loads and at the corner crossings, and the script that writes the logic bench's parameter sets |
| flow | the logic's OpenROAD flow script, its configuration and constraints, the timing, power and layout sessions, the report reader and the layout picture |
| model | Python: the phase-domain model that runs the RTL under cocotb, its noise arithmetic and gain sweeps, and the modulator reference used by the tests |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet, the design review table and the notes on design failures |
| tests/faults | the four planted faults, each a patch that sign-off applies to a copy |
| tests | pytest and Icarus tests, with their inputs in tests/cases |

## Reference manual

The ports, registers, start-up sequence, loop filter, modes and reference monitor, every row with its margin at both wire loads, the corner crossings, the power split and the plots are in the datasheet, `doc/datasheet.rst`. Its tables of rows come from `make datasheet` (`tb/datasheet_tables.py`), which reads the figures of the last sign-off run and of `make wireload`.
