# pontstack-clock

pontstack-clock is the clock IP of a stacked-memory PHY: a bang-bang digital PLL with gear shifting that multiplies a 200 to 300 MHz reference by 16 to 3.2 to 4.8 GHz. It is designed on the ASAP7 low-threshold FinFETs at 0.7 V from -40 to 125 C. A four-stage ring DCO is tuned by a 7-bit binary coarse bank and a 16-unit fine bank, and the fine bank is dithered by a third-order delta-sigma modulator with data-weighted averaging. The loop logic is synthesisable SystemVerilog and runs inside the ngspice transistor loop through d_cosim.

```
 ref_in -> ref_buf -> bbpd <-------------------------------- div16 <-+
                        | early                 fb, div8 (clk_mod)   |
                        v                              |             |
                 logic (d_cosim): sequencer, PI filter, DSM3, DWA,   |
                 lock counter, registers                             |
                        | coarse[6:0], unit[15:0]                    |
                        v                                            |
                 retime_reg (falling clk_mod) -> bank drivers        |
                        v                                            |
                 DCO: 4 pseudo-differential stages, coarse bank on  -+
                 every node, fine bank on one node pair
                        v
                 ref_buf pre-buffers -> clk_gate -> out_buf -> 20 fF spine
```

## Results

Every figure below is from schematic simulation (no layout exists). The loop figures come from loop run A of `scripts/loop_bench.tcl` at tt: the whole transistor deck starts from preset codes and node voltages with the acquisition gear, dithered with DWA, at 250 MHz and 4 GHz, and runs 28 reference cycles. Locked means that the detector phase error, measured at the detector's pins, stays within 10 ps over the last 8 cycles.

![lock transient](doc/lock_tt.png)

The plot is made by `tb/plot_lock.py` from the errors that loop run A at tt wrote.

| Figure | Limit | Result | Run and corner |
|---|---|---|---|
| Closed transistor loop locked (lock_tt) | 1 | 1 | loop run A, tt |
| Settling of a 40 ps phase step to within 10 ps | | 53 ns from 37.5 ps | loop run A, tt |
| Largest phase error, last 8 of 28 cycles | 10 ps | 5.9 ps | loop run A, tt |
| Retiming setup margin (DR-08) | > 0 | 0.79 ns | loop run A, tt |
| Devices in the analog top | 480 planned | 583 (over the plan, see R-03 in the design review) | loop bench device count |
| CPU time of run A | 30 min planned | 27.6 to 31.0 min over four runs (1658 s in the last CI), at the edge of the plan | loop run A, tt, one thread |
| Closed transistor loop locked at ss (lock_all) | 1 | 1, settled after 57 ns from 38.7 ps, at most 9.6 ps over the last 8 cycles | loop run A, ss |
| Closed transistor loop locked at ff (lock_all) | 1 | 1, settled after 73 ns from 37.4 ps, at most 8.8 ps over the last 8 cycles | loop run A, ff |
| Ring starts from its static state on reset release (ring_start, the project's own row) | 1 | 1 at every corner, first edge 0.25 ns (tt), 0.40 ns (ss), 0.15 ns (ff) after release | `scripts/startup_bench.tcl`, in CI |
| DCO raw range | 2.3 to 6.6 GHz planned | 2.30 to 6.62 GHz | `tb/cells/dco_codes.sp`, tt |
| Coarse step at 4 GHz | at most 1.0% | 0.884% | `tb/cells/dco_steps.sp`, tt |
| Fine unit at 4 GHz | 0.11 to 0.13% | 0.118% (12 units span 1.60 steps) | `tb/cells/dco_steps.sp`, tt |
| DCO range at ss and ff | 3.2 to 4.8 GHz covered | missed: 1.35 to 4.17 GHz at ss, 3.95 to 10.2 GHz at ff | `tb/cells/dco_ends.sp` |
| Detector decision offset | | within 0.4 ps of zero | `tb/cells/bbpd_sweep.sp`, tt, ss, ff |

Still pending: the dco, output, power, model and logic benches, the flow, loop runs B and C, the band search and reference monitor in the logic, and the four planted faults. `signoff/pending` lists each with its reason, and CI prints it.

## Running it

The project needs the `signoff` command, ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, Yosys and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/bbpll.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the closed transistor loop at the typical corner (about 36 minutes on one core):

    make loop

The tests (measurement code, the logic's Icarus benches and the d_cosim smoke run):

    make test

Both install what they need first (`scripts/setup.sh`). `make signoff` runs the whole sign-off, and `.ci/run` does everything that CI does. CI took 36.5 minutes on 8 cores in its last run (2190 s, the loop bench at three corners side by side).

## Layout of the sources

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the project's device symbols |
| spice | hand-written levels above the cells: dco, div16, retime_reg and the analog top pll_analog |
| rtl | the loop logic, top pll_ctrl |
| tb | the d_cosim wrapper, cell benches, the loop bench's measurement code and the behavioural stand-ins used to close the first loop |
| scripts | Tcl: the loop bench and the run helpers |
| model | Python: the modulator reference and the behavioural gain check |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the notes on design failures |
| tests | pytest and Icarus tests, with their inputs in tests/cases |

## Logic

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk_mod | in | 1 | DCO divided by 8 |
| fb | in | 1 | DCO divided by 16, sets the update phase |
| ref_clk | in | 1 | buffered reference, clocks only the reference-side counter and toggles |
| rst_n | in | 1 | asynchronous reset, released synchronously |
| early | in | 1 | detector decision, 1 when the divided clock leads |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register writes in the clk_mod domain |
| reg_rdata | out | 8 | read-back of the register at reg_addr |
| band | out | 2 | drive band of the ring |
| coarse | out | 7 | coarse bank code |
| unit | out | 16 | fine bank unit enables after DWA or thermometer coding |
| out_en, lock, ref_lost, cal_fail | out | 4 | output gate enable and status |

The decision is captured by one flip-flop one clk_mod period after the rising fb edge, and the filter updates from that flop one period later. The integral (4 integer and 16 fraction bits) and the proportional term are summed first, the sum's integer part is held at 1 to 13, and only its fraction drives the modulator.

After reset the ring runs at band 0, coarse code 64 and the preset fine code with the output gated off. The search starts once the reference has been seen. Bands are stepped up while a count of clk_mod cycles over 32 reference cycles is below 64, and the search keeps the first band that reaches it, or the band below when that one counted nearer. The coarse search then moves from code 64 by 32, 20, 12, 8, 5, 3, 2 and 1 codes, up when the count is above twice the window and down when it is below. A count within one of the target leaves the code where it is, because its sign is unknown. The windows are 6, 8, 12, 16, 24, 40 and 128 reference cycles, and the last 300 cycles count the last two codes for 150 cycles each and keep the nearer one. The search takes about 700 reference cycles with the band windows and the crossings.

The acquisition gear then closes the loop, dithered, from the preset integral. After 256 updates a check window of 64 reference cycles must count 128 clk_mod cycles within one, and the integer code must stay off 1 and 13. A miss moves the coarse code by one toward the touched limit (1 asks for a faster ring, so the code goes down), or by the sign of the count, reloads the preset integral and waits another 256 updates. The third miss restarts the search once, and the next one raises cal_fail with the codes held, the loop open and the output gated. After a passing check the loop must hold the integer part of the integral within one unit for 64 updates. Lock then shifts the filter to the tracking gear, loading the integral with the mean applied code, and asserts out_en.

Windows are timed by a reference-clocked counter, and only its level crosses into clk_mod, through two flip-flops. A window in which the reference pauses is counted again. During the search the pause is seen on a toggle of every fourth reference edge, as a gap longer than 1.375 times the last normal gap plus two clk_mod cycles, so short pauses are resolved only at high clk_mod to reference ratios (at 0.8 a 4-period pause in the first band window is missed). With the loop closed a toggle of every reference edge is watched. ref_lost rises after 10 clk_mod cycles without an edge, 6 to 6.5 reference periods after the last one, and during the search after twice the last normal gap. The integral integrates only decisions whose reference edge has been seen, so it stops when the reference does.

When the reference is lost, lock and out_en fall and the codes and integral are held. ref_lost clears after 8 consecutive edges with normal gaps. A loss during the search restarts it from band 0. Otherwise the loop returns to the acquisition gear from its held codes, loading the integral with the mean applied code, and goes through acquisition, the check and the lock count again, so the output stays gated until lock.

| Address | Field | Reset | Access |
|---|---|---|---|
| 0 | coarse code [6:0] | 64 | read, write |
| 1, 2, 3 | integral bits 7:0, 15:8 and 19:16; a write sets the preset and a write of address 3 loads it, a read returns the integral | 7.0 | read, write |
| 4 | gear [0] (0 acquisition, 1 tracking), mode [1] (0 dithered with DWA, 1 thermometer) | 0, 0 | read, write |
| 5 | acquisition gains: kp shift [3:0], ki shift [7:4] | kp 1/2, ki 1/32 | read, write |
| 6 | tracking gains: kp shift [3:0], ki shift [7:4] | kp 1/8, ki 1/512 | read, write |
| 7 | band [1:0] | 0 | read, write |
| 8 | restart calibration [0], bypass [1] | 0 | write |
| 9 | sequencer state [3:0], check misses [5:4], search restarted [6] | | read |
| 10 | lock [0], ref_lost [1], cal_fail [2], out_en [3], last check: integer code at 1 [4], at 13 [5], count low [6], count high [7] | | read |

A write that changes the gear or the mode, and the shift at lock, take effect on the next clk_mod edge and load the integral with the mean applied fine code of the last completed block of 64 cycles, with the proportional term cleared. A restart begins the search from band 0. The bypass closes the loop at once from the written band, coarse code and integral preset in the written gear and mode, with out_en asserted and lock low, and no check.

| State | Code | Loop | out_en |
|---|---|---|---|
| waiting for the reference | 0 | open | 0 |
| search | 1 | open | 0 |
| acquisition | 2 | closed | 0 |
| check, evaluation | 3, 4 | closed | 0 |
| lock count | 5 | closed | 0 |
| locked | 6 | closed | 1 |
| reference lost | 7 | held | 0 |
| cal_fail | 8 | open, codes held | 0 |
| bypass | 9 | closed | 1 |

The parameters of `pll_ctrl` preset the benches: BAND_RESET, COARSE_RESET, INTEGRAL_RESET, GEAR_RESET and MODE_RESET give the reset codes, gear and mode, and START_STATE the first state. 0 is the product's search. 1 closes the loop at once in the acquisition gear (loop run A). 2 starts in the lock count with all but one update counted and the preset integer code as the anchor, so lock, the gear shift and a written mode switch fall within 12 reference cycles (loop run C). 3 starts locked in the tracking gear with out_en asserted (loop run B). The d_cosim wrapper passes these on and adds one register write (WRITE_ADDR, WRITE_DATA) captured by the clk_mod edge after WRITE_AFTER rising edges from reset release. Its output vector is {band, coarse, unit, out_en, lock, ref_lost, cal_fail}, 29 bits.
