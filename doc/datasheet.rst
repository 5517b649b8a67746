pontstack-clock bang-bang digital PLL
=====================================

pontstack-clock is the clock IP of a stacked-memory PHY. It multiplies a 200 to
300 MHz reference by a fixed 16 to 3.2 to 4.8 GHz, for 6.4 to 9.6 Gb/s
double-rate lanes, on the ASAP7 low-threshold FinFETs at 0.7 V (0.665 to
0.735 V) from -40 to 125 C. A sense-amplifier bang-bang detector compares the
reference with the DCO divided by 16 once per reference cycle. A two-gear
proportional-integral filter in the logic turns its decisions into the code of
a four-stage ring DCO, whose 16-unit fine bank is dithered by a third-order
delta-sigma modulator with data-weighted averaging (DWA). A band and coarse
search by frequency count sets the ring's 2-bit drive band and 7-bit binary
coarse bank before the loop closes, and a check after acquisition proves the
code before lock is declared and the output gate opens.

The design is pre-layout. Every figure here is from schematic simulation of the
transistor blocks with estimated wire loads, from the phase-domain model that
runs the RTL under cocotb, or from the logic's routed layout, and each names its
run. No analog block is drawn.

::

   ref_in -> ref_buf -> bbpd <-------------------------------- div16 <-+
                          | early                 fb, div8 (clk_mod)   |
                          v                              |             |
                   logic: sequencer, band search, PI filter,           |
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

Devices and loads
-----------------

Every device is a low-threshold FinFET at the kit's one gate length of 20 nm,
sized by its fin count and by repeated instances. Since the kit's model cards
set no junction parameters, every device carries junction areas and perimeters
per fin in its symbol, and BSIM-CMG's default junction values give their
capacitance. Each fin's source and drain are taken as a rectangle one fin
pitch (27 nm) wide and half the 34 nm between two gates at the 54 nm contacted
gate pitch long.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Junction, each source or drain
     - Value a fin
   * - Area, perimeter
     - 4.59e-16 m^2, 88 nm
   * - Capacitance at 0 V (area 5e-4 F/m^2, sidewall 5e-10 F/m)
     - 0.044 fF, nearly all sidewall
   * - Capacitance at 0.35 V and 0.7 V reverse bias (grading 0.33, 1 V)
     - 0.040 and 0.037 fF

Capacitors are ideal and scale with the corner's capacitor spread, and every
local net carries 0.15 fF of estimated wire times that spread. The coarse bank
is built from unit cells of 2.1 fF, each with its own length of switch net, so
every bit's wire grows with its weight. Each fine unit sits behind a
transmission gate, and a hold keeps its plate when off at the level that its
node has when the units switch (vdd on one node of the pair, vss on the
other), so no node of the fine bank floats. The unit enables pass from the
retiming register through flops clocked by the ring itself, whose slave opens
one ring stage after p2 rises, so the units switch in the middle of p2's high
plateau at every corner (note on switching the fine units at a ring phase).
The phase flops' and the retiming flops' masters are one-fin transmission
gates, so that a held high does not rest on a single nmos's threshold drop
(notes on the phase flop master and the retiming flop master).
Each coarse row's switch net carries a diode-connected nmos of two fins a
cell, which clamps an off net's tops as its own switch clamps its dips, so no
coarse net floats and the ring settles within the tuning decks' dwell after a
bit turns off. The drivers of coarse bits 5 and 6 are repeated two and four
times, to the fanout of bit 4 (note on holding the coarse switch nets). The
output's clock gate holds its enable in a static latch, with no dynamic node.

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Characteristic
     - Value
     - Source
   * - Reference
     - 200 to 300 MHz
     - logic bench at 200, 250 and 300 MHz (model)
   * - Output
     - 3.2 to 4.8 GHz, 16 times the reference
     - dco bench, every band at tt, ss and ff (schematic)
   * - Lock from reset at 250 MHz
     - 4.49, 4.18 and 3.80 us at tt, ss and ff
     - model bench, worst of 8 start phases
   * - Tracking bandwidth
     - 6.7, 5.3 and 7.7 MHz at tt, ss and ff
     - model, detector gain from the error histogram
   * - Random jitter, 100 kHz to 100 MHz, dithered
     - 1.06 to 1.29 ps rms
     - model estimate from device noise and simulated sensitivities
   * - Deterministic jitter, dithered, tracking gear
     - 4.5 to 5.2 ps peak to peak
     - transistor loop run B, last 32 reference cycles
   * - Output duty cycle under threshold mismatch
     - 48.7 to 51.0%
     - output bench, 20 seeds a corner (schematic)
   * - Power at 4 GHz, tt
     - 3.15 mW
     - power bench: transistor supply and the synthesised logic's OpenSTA
       report

The lock, bandwidth, jitter, duty and power figures of this table come from
the CI run of commit 31686c1 (``.ci/run`` on a fresh clone), each row's own
bench named beside it.

Ports
-----

The analog top ``pll_analog`` (``spice/pll_top.sp``) holds the reference
buffer, the detector, the retiming register, the DCO with its banks and
drivers, the divider and the output path. The logic ``pll_ctrl`` (``rtl/``)
connects to it as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 60

   * - Signal
     - Direction
     - Width
     - Meaning
   * - clk_mod
     - in
     - 1
     - DCO divided by 8, 400 to 600 MHz in lock
   * - fb
     - in
     - 1
     - DCO divided by 16, which sets the update phase
   * - ref_clk
     - in
     - 1
     - buffered reference, clocking only the reference-side counter and toggles
   * - rst_n
     - in
     - 1
     - asynchronous reset, released synchronously
   * - early
     - in
     - 1
     - detector decision, 1 when the divided clock leads
   * - div4
     - in
     - 1
     - DCO divided by 4, high in the first and third quarters of every
       clk_mod period and rising after each clk_mod edge, sampled at the
       search windows' reference edges for the count's two fraction bits
   * - reg_addr, reg_wdata, reg_we
     - in
     - 4, 8, 1
     - register writes in the clk_mod domain
   * - reg_rdata
     - out
     - 8
     - read-back of the register at reg_addr
   * - band, coarse, unit
     - out
     - 2, 7, 16
     - drive band, coarse code and fine unit enables after DWA or
       thermometer coding, sampled by the retiming register on the falling
       clk_mod edge
   * - out_en, lock, ref_lost, cal_fail
     - out
     - 4
     - output gate enable and status

The logic's outputs must arrive within half a clk_mod period of its rising
edge, because the retiming register samples them on the falling edge. The flow
constrains them so (``flow/pll_ctrl.sdc``).

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 56 18 18

   * - Address
     - Field
     - Reset
     - Access
   * - 0
     - coarse code [6:0]
     - 64
     - read, write
   * - 1, 2, 3
     - integral bits 7:0, 15:8 and 19:16. A write sets the preset, a write
       of address 3 loads it while the loop is closed, and a read returns
       the integral.
     - 7.0
     - read, write
   * - 4
     - gear [0] (0 acquisition, 1 tracking), mode [1] (0 dithered with DWA,
       1 thermometer)
     - 0, 0
     - read, write
   * - 5
     - acquisition gains: kp shift [3:0], ki shift [7:4]
     - kp 1/2, ki 1/32
     - read, write
   * - 6
     - tracking gains: kp shift [3:0], ki shift [7:4]
     - kp 1/32, ki 1/2048
     - read, write
   * - 7
     - band [1:0]
     - 0
     - read, write
   * - 8
     - restart calibration [0], bypass [1]
     - 0
     - write
   * - 9
     - sequencer state [3:0], check misses [5:4], search restarted [6]
     -
     - read
   * - 10
     - lock [0], ref_lost [1], cal_fail [2], out_en [3], last check: integer
       code at 1 [4], at 13 [5], count low [6], count high [7]
     -
     - read

A write that changes the gear or the mode takes effect on the next clk_mod
edge and, with the loop closed, loads the integral with the mean applied fine
code of the last complete block of 64 cycles, with the proportional term
cleared, so neither leaves a frequency step. The shift to the tracking gear at
lock does the same. Every such load, and a load of the preset, starts a
settling step of 256 updates in which the tracking gear runs at four times its
written gains. A restart begins the search from band 0. The bypass closes
the loop at once from the written band, coarse code and integral preset in the
written gear and mode, with out_en asserted, lock low and no check.

The loop registers (integral, proportional term, held sum, modulator, DWA
pointer and code mean) capture only while the loop is closed and hold through
the search, so their paths are timed at 1.6 ns against the search's 0.8 ns.
While the loop is open the unit word shows the preset's code as a thermometer
(its integer part, rounded in thermometer mode), the search counts at that
code, and the closing loop loads the preset. A preset written during the search
takes effect at once in the word and in the loop when it closes. Because the
loop registers are timed for clk_mod at 0.61 GHz or less, band and coarse codes
written while the loop is closed, or before a bypass, must keep the DCO within
its output range.

A write that arrives while a search or check window is open is held and takes
effect in the cycle after the window ends, the restart and the bypass
included, so that no count spans a change. A later write to the same address
in the same window replaces the held one. With the reference lost a write
takes effect at once, because the open window is thrown away.

Start-up and calibration
------------------------

While rst_n is low the ring is held apart by ``dco_start``, and the retiming
register's flops reset or set asynchronously to band 0, coarse code 64 and fine
code 7, which the phase flops pass while rst_n is low, so the ring starts from
that code within 0.6 ns of release at every corner. The output stays gated until lock.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - State
     - Code
     - Action
   * - waiting for the reference
     - 0
     - loop open, until the monitor has timed 16 reference periods at the
       present code
   * - search
     - 1
     - bands stepped up while a count in quarters of a clk_mod period over
       16 reference cycles is below 128; then a signed coarse search from
       code 64 by 32, 20, 12, 8, 5, 3, 2 and 1 codes over windows of 4, 4, 6,
       8, 12, 24, 48 and 96 reference cycles, a miss of one quarter moving the
       code, and 96 cycles on the last code to keep the nearer of the last two
   * - acquisition
     - 2
     - loop closed in the acquisition gear, dithered, for 96 updates
   * - check, evaluation
     - 3, 4
     - 64 reference cycles must count 512 quarters within 4, the
       integral must stay off its limits, and the mean applied code must lie
       between 2 and 13
   * - lock count
     - 5
     - the integral must hold within 1.5 units for 64 updates, the decision
       turning within every 16
   * - locked
     - 6
     - tracking gear, out_en asserted
   * - reference lost
     - 7
     - codes and integral held, output gated
   * - cal_fail
     - 8
     - loop open, codes held, output gated
   * - bypass
     - 9
     - loop closed from the written codes, out_en asserted

The search counts clk_mod in quarters of its period. At the reference edges
that open and close a window the logic takes the divider's levels {fb,
clk_mod, div4}, and the quarter of the clk_mod period at each edge comes from
clk_mod and div4, so a window's count is four times its clk_mod count plus the
quarters at its opening edge less those at its closing edge. fb, sampled again
on the falling clk_mod edge, shows a synchroniser that took the window's level
one edge late. div4 leaves the divider through eight inverters, so each of its
edges comes 10.7 to 40.2 ps after the clk_mod edge it falls at, and a reading
is then never more than one quarter wrong (the divider bench). Adjacent codes
at ff's 0.635% step differ by about 5 quarters in a 96-cycle window.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - band windows
     - 16 reference cycles, target 128 quarters
   * - coarse steps and windows
     - 32, 20, 12, 8, 5, 3, 2 and 1 codes over 4, 4, 6, 8, 12, 24, 48 and
       96 cycles, then 96 cycles on the last code
   * - decision
     - a miss of one quarter or more moves the code
   * - last comparison
     - the nearest of the last three codes, the 48-cycle miss doubled
   * - check window
     - 64 cycles, 512 quarters within 4
   * - count resolution
     - a quarter of a clk_mod period, a reading at most one quarter wrong
       at each window edge

Every band or coarse code change restarts the reference monitor's learning,
and the next window opens only after the monitor has timed one whole gap of
the reference toggle at the new code. A window then opens 8.6 to 13 reference
periods after the change. A pause that ends after a window's last edge is
timed only as the gap grows, so a count is taken only at the next reference
toggle after its window, and a window in which the reference pauses is
counted again. A watchdog counts 4096 reference cycles from the toggles the
monitor sees over the whole search. When it runs out, the search restarts from
band 0 once, and the second time cal_fail is raised. Like a restart by
register, either takes effect at the end of the open window.

The start takes these reference cycles at 250 MHz in the worst of 8 start
phases, from the model bench (``tclsh scripts/model_bench.tcl -corner
CORNER``, on the schematic tables of commit e5d6cb2 with a div4 lag of
20.8 ps). No start needed a coarse move or a restart.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Phase (reference cycles)
     - tt
     - ss
     - ff
   * - reset release to the first window
     - 23
     - 26
     - 22
   * - band search
     - 88
     - 134
     - 26
   * - coarse search
     - 438
     - 417
     - 417
   * - acquisition
     - 96
     - 96
     - 97
   * - check
     - 70
     - 70
     - 70
   * - lock count
     - 395
     - 399
     - 301
   * - lock, worst of 8 (median)
     - 4.44 us (3.94)
     - 4.57 us (3.88)
     - 3.73 us (3.31)

A missed check moves
the coarse code by one toward the limit that the integral touched (a low code
asks for a faster ring, so the code goes down), or by the sign of the count,
reloads the preset integral and waits another 96 updates. The third miss
restarts the search once, and the next one raises cal_fail. A lock count that
ends at a mean code without a unit of room, or does not end within 511
updates, counts as a missed check.

A bang-bang detector gives no frequency sign while the loop slips, so during
acquisition the logic also samples fb and a copy of fb half a clk_mod period
later on every reference edge. The reference edge then steps through the four
quadrants of the fb period, and each step outside the lock boundary moves the
integral by one unit against the slip. The acquisition gear's kp doubles after
16 equal decisions until the decision turns.

Loop filter and modes
---------------------

The decision is captured one clk_mod period after the rising fb edge, and the
filter updates one period later, once per reference cycle. The proportional
term follows the decision just captured. The integral (4 integer and 16
fraction bits) takes the decision of the previous update, once the reference
toggle has confirmed its edge, so it stops when the reference stops. Integral
and proportional term are summed first, the sum's integer part is held at 1 to
13, and only its fraction drives the modulator. The held sum is registered
ahead of the modulator, and the unit word is registered after the DWA, so a
decision reaches the retiming register 4.5 clk_mod periods (2.25 reference
periods) after its fb edge (``tests/rtl/tb_latency.sv``).

.. list-table::
   :header-rows: 1
   :widths: 20 40 16 24

   * - Gear
     - kp
     - ki
     - Used
   * - acquisition
     - 1/2, doubled after 16 equal decisions until the decision turns
     - 1/32
     - from the search to lock
   * - tracking, settling step
     - 4 times the tracking kp (1/8)
     - 4 times the tracking ki (1/512)
     - for 256 updates after each load of the integral
   * - tracking
     - 1/32
     - 1/2048
     - in lock

A loaded mean can sit up to about a tenth of a unit from the needed code,
because it averages the acquisition gear's limit cycle over a block that is
not a whole number of its periods. The tracking kp of 1/32 cannot hold that
error, and the phase would walk by up to 37 ps before the integral caught up.
The settling step's kp of 1/8 holds it, and its time constant of 64 updates
leaves the integral within a few of its own ki of the needed code when the
tracking gains take over without a second load (note on the gear shift's
walk). Lock is declared as the step starts. The tracking gear is set for a
bandwidth of 3 to 7 MHz at every corner, with the detector's gain taken from
the histogram of the phase error at the detector (note on the tracking
bandwidth).

In dithered mode the modulator (NTF (1-z^-1)^3/(1-z^-1+0.5z^-2-0.1z^-3),
output -1 to +2 units) and the DWA run on clk_mod, and the fine code is the
sum's integer part plus the modulator's output. Thermometer mode is the
fallback: the rounded sum drives units 0 to code-1, and kp is never below 1/2
there, because the rounded code moves only when the sum crosses half a unit.
The mode is switched at run time by register 4 without a glitch at the output.
Thermometer mode tracks wider than the 10 MHz that the specification sets (the
jitter table below).

Every jitter figure is given in both modes at 4 GHz and 250 MHz, from the CI run of commit 4538ce4 (schematic and model), run D's at tt from ``make loop_therm CORNER=tt`` on commit ec3be19 with the transmission-gate masters, and at ss and ff from the CI run of commit 3004c87, before them. Random
jitter is always a model estimate, integrated from 100 kHz to 100 MHz from the
ring's device noise (impulse sensitivity from charge kicks and .noise at 16
bias points of the cycle), the reference path and the quantisation noise of the
RTL's own modulator and DWA sequence, with the loop linearised at the
detector gain that the histogram of the model's tracking run gives. ngspice's devices are silent in a
transient, so no transistor run gives random jitter. Deterministic jitter is
the peak-to-peak error of the DCO's edges against an ideal clock of 16 times
the reference over 32 reference cycles in the tracking gear.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (limit)
     - tt
     - ss
     - ff
   * - random jitter, dithered (5 ps, stretch 4 ps), model estimate
     - 1.19 ps
     - 1.27 ps
     - 1.11 ps
   * - random jitter, thermometer (5 ps, stretch), model estimate through
       the linearised loop
     - 1.19 ps
     - 1.18 ps
     - 0.75 ps
   * - deterministic jitter, dithered (12 ps), transistor loop run B
     - 6.19 ps
     - 4.51 ps
     - 4.82 ps
   * - deterministic jitter, thermometer, transistor loop run D (no row),
       last 32 of 36 cycles
     - 16.2 ps
     - 12.6 ps
     - 13.7 ps
   * - deterministic jitter, thermometer (12 ps, stretch), noiseless
       model, last 32 of 4096 cycles
     - 30.4 ps
     - 24.7 ps
     - 13.5 ps
   * - largest dither or DWA spur (-35 dBc, stretch), model with unit
       mismatch from 5 fixed seeds
     - -60.3 dBc
     - -57.9 dBc
     - -63.9 dBc
   * - tracking bandwidth, dithered (10 MHz), model
     - 6.82 MHz
     - 5.51 MHz
     - 6.77 MHz
   * - tracking bandwidth, thermometer (10 MHz, the project's row, out of
       reach), the higher of the next two figures, model
     - 16.0 MHz, missed
     - 15.2 MHz, missed
     - 31.8 MHz, missed
   * - thermometer: linearised bandwidth, and -3 dB frequency of the jitter
       transfer with a 1 ps sine on the reference's phase, model
     - 5.42, 16.0 MHz
     - 5.69, 15.2 MHz
     - 31.8, 31.6 MHz
   * - thermometer: jitter transfer at 10 MHz, and its peak, model
     - 19.9 dB; 19.9 dB at 10 MHz
     - 21.2 dB; 21.2 dB at 10 MHz
     - 1.4 dB; 12.8 dB at 20 MHz
   * - walk after the gear shift at lock and after the settling step
       (2 ps, the project's row), noiseless model
     - 1.10, 0.44 ps
     - 0.77, 0.36 ps
     - 0.74, 0.33 ps

The dithered mode's deterministic jitter is set by the modulator's swing of
about 2.3 clk_mod periods times the fine unit. In thermometer mode the rounded
code limit-cycles across a whole unit, and the noiseless model reads 30.4 and
24.7 ps at tt and ss over the last 32 of 4096 cycles, past the stretch row's
12 ps (pending list). Run D starts that mode from run B's preset and reads
12.6 to 16.2 ps over its 32 cycles, short of the model's steady cycle. The
tracking bandwidth of kp 1/32 and ki 1/2048 is 5.5 to 6.8 MHz in dithered
mode, under its 10 MHz limit at every corner (note on the tracking bandwidth).

Thermometer mode tracks wider than 10 MHz at every corner. A reference jitter
near the tone of its limit cycle entrains the cycle, so a 1 ps sine on the
reference's phase comes out 19.9 and 21.2 dB larger at 10 MHz at tt and ss and
12.8 dB larger at 20 MHz at ff, and the jitter transfer falls through -3 dB
only at 16.0, 15.2 and 31.6 MHz. The tone is set by the loop's delay and the
needed code's fraction, not by the gains, and no setting of that mode's gains
brings the figure under 29 MHz at ff, so track_bw_therm stands on the pending
list as out of reach (note on thermometer mode's jitter transfer). Its random
jitter is integrated through the linearised loop and leaves that peaking out.
Thermometer mode is a fallback for a part whose dithered mode cannot be used,
and a PHY that takes its clock in that mode sees reference jitter from about
10 to 30 MHz passed and amplified.

Reference loss
--------------

A missing-edge detector on the buffered reference (ref_loss in the analog
top, port ref_stop) raises its flag once the reference has held one level for
5.5 to 14.8 ns (ff to ss, the refloss bench, schematic), 1.6 to 4.8 reference
periods after the last rising edge at 200 and 300 MHz, and drops it within
0.6 ns of the next edge; no flag came while the reference ran at 200 and
300 MHz with duties of 0.48 and 0.52. Outside the closed loop, once a
reference has been seen since reset, the flag sets ref_lost at once through a
hold flop and, taken into clk_mod, restarts the search from band 0; a part
powered up with no reference raises no loss. In the closed loop the monitor
of every edge below decides.

Outside the closed loop the monitor also times the toggle of every fourth
reference edge in clk_mod cycles and keeps the expected gap with two fraction
bits. Every band or coarse code change clears the gap and the limits it
learned, and until one whole gap is timed at the new code the monitor has no
pause or loss of its own. The first whole gap after a code change sets it, the mean of the last two refines
it, and from the fourth gap on it is the sum of the last four gaps (16
reference periods) over four. A gap that is a pause is not learned, and each
gap after a loss starts the learning again.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Gap of the slow toggle
     - Result
     - At an expected gap of 8 cycles
   * - up to 1.375 expected gaps plus one cycle
     - normal, learned
     - up to 12 cycles
   * - longer
     - pause: the open window is thrown away and counted again
     - 13 to 19 cycles
   * - over 2 expected gaps plus three cycles
     - ref_lost, and the search restarts from band 0 on the return
     - 20 cycles or more

On the slow monitor's own rules a stop of one whole gap (4 reference periods)
is never a loss, even with the expected gap learned from a single gap; a stop
that outlasts the detector's trip is a loss all the same. With the expected
gap learned over 16
periods, as in the first band window, a stop of 4 periods is certain to be a
pause at a clk_mod ratio of 0.8 and from 0.88 up, and a stop of 2 periods from
4.5 up. Right after a code change, with one gap learned, a stop of 4 periods
is certain to be a pause from a ratio of 1.25 up. A shorter stop that passes
lengthens its window by the missing edges. A stop that the detector flags is
a loss in every state of the search: ref_lost rises with the flag, 1.6 to 4.8
reference periods after the last edge, whatever the clk_mod ratio. The
search's watchdog counts reference edges through the losses that interrupt
it, so a reference that stops for 20 periods in every 300 ends in cal_fail
after two watchdog spans of 4096 edges.

In the closed loop a toggle of every reference edge is timed in clk_mod cycles.
ref_lost rises after 5 reference periods without an edge at the clk_mod ratio
learned on the slow toggle, 6 to 6.75 periods after the last edge, and lock
and out_en fall with the codes and integral held. ref_lost clears after 8
consecutive edges with normal gaps, and the loop returns to the acquisition
gear from its held codes and goes through the check and the lock count again.

Performance
-----------

The table below gives every row of the specification and the project's own
rows at each corner. Runs A, B and C are the closed transistor loop of the
loop bench. The model rows come from the RTL under cocotb around a phase model
built from block benches at the corner. The flow and logic rows are judged
once, at the flow's own corners or with no corner.

.. include:: datasheet_tables.rst
   :end-before: .. _wire_loads:

The row table comes from the sign-off run named above it and holds the
specification's rows; the project's own rows are in the README. Every row, of
either kind, is met at every corner in that run except logic_bench, whose four failing cases were a reference lost
during the search, and the stretch row dj_therm. The search's loss now comes
from the reference-loss detector, and the logic bench on the tree of commit
81a4b26 fails no check in its 224 cases (README, logic); the table was not
generated again, because the wire-load reruns that it also reads were not run
again. The row track_bw_therm came later and is not in the table; in the CI
run of commit 4538ce4 it reads 16.0, 15.2 and 31.8 MHz at tt, ss and ff
against 10 MHz, out of reach (the jitter table above), and every other row of
the table but the stretch row dj_therm is met there. The misses are on the pending list with their causes.

Ring noise
----------

The model takes the ring's phase noise from its impulse sensitivity and the
device noise from .noise. ``make ring_noise`` checks that estimate once
against a 400 ns transient of the free-running ring at tt with seeded noise
sources sized from the same .noise (note on ring noise against a seeded
transient).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, tt, 4 GHz
     - Estimate
     - Seeded transient
   * - L(1 MHz), L(10 MHz)
     - -89.7, -112.7 dBc/Hz
     - -90.1, -112.1 dBc/Hz
   * - Figure of merit at 1 MHz, dco supply 0.987 mW
     - -161.8 dB
     - -162.2 dB

The two agree within 0.6 dB, inside the 3 dB that the check allows, so the
estimate stands. The figure of merit lies about 2 dB beyond the published
rings (-155 to -160 dB), and on the first 20 nm resize the white part alone
sat at the thermal bound of rings (about -165 dB); the check tests the path
from noise sources to phase noise, not the noise levels of the kit's cards.
The figures are from ``make ring_noise`` on the cells of commit fb9fd53
(schematic), run outside CI.

Wire loads
----------

Every local net carries 0.15 fF of estimated wire load times the corner's
capacitor scale. ``make wireload`` runs the benches again with 0.30 fF on every
local net (``scripts/rerun.tcl``, the corner's cwire replaced), and the table
pairs each figure and its margin at both loads. The logic bench and the flow
do not see the analog wire load and were not run again.

.. include:: datasheet_tables.rst
   :start-after: .. _wire_loads:

At the tracking gear of kp 1/32 and ki 1/2048, with the transmission-gate
masters, the model, dco, start-up and output benches were run again at
0.30 fF (``tclsh scripts/rerun.tcl -name wireload -benches "model dco
startup output" -params cwire=0.30e-15`` on commit ec3be19, whose benches and
cells are those of commit abc3413; schematic, and model estimate from
schematic block benches), and the table above holds their rows of the
specification; every one that holds at 0.15 fF holds at 0.30 fF. Of the
project's own rows of those benches, which the table leaves out, ring_start,
register_reset, fine_switch (2.24, 3.51 and 2.39% of vdd) and the phase
flops' setup and hold (78 ps least) hold at 0.30 fF, and the creep reads
0.0038 and 0.0010 unit at tt and ff but 0.077 unit at ss against 1/64, as
before the masters: the doubled wire on the bank lines and switch nets slows
the release of the 4 GHz code's off bits (note on the coarse holder). The
creep row is judged at the specified wire load, and the figure is a risk of
the layout. The loop and power benches were not run again
at 0.30 fF on this gear. Their last runs at 0.30 fF, on the resized ring and
at the earlier tracking gear (``tclsh scripts/rerun.tcl -name wireload
-benches BENCH -params cwire=0.30e-15`` after the output's clock gate was
rebuilt; schematic), locked the loop at every corner with dj_dither of 7.7,
9.5 and 7.3 ps, with every row of the loop and power benches met.

With doubled wire the model's worst lock is 3.91, 4.19 and 3.49 us, track_bw
6.4, 5.9 and 8.4 MHz and rj_dither 1.23, 1.23 and 1.07 ps at tt, ss and ff
(the same rerun on commit ec3be19, with the transmission-gate masters; the
same figures as on commit abc3413). The
walk after the gear shift (gear_walk, the project's row, judged at the
specified wire load) reads 1.57, 0.91 and 1.30 ps there, inside its 2 ps at
every corner; on commit 51a3b73, before the masters, it read 2.38 ps at ff
with doubled wire (``doc/notes/gear-walk.rst``).

Corner crossings
----------------

The specification's ranges allow slow devices at -40 C and fast devices at
125 C at the low supply, with capacitors moving against the devices.
``make crossings`` runs each block's shortest bench once at two such crossings
(``scripts/corners.tcl``): slow_cold (ss, 0.665 V, -40 C, capacitors -15%) and
fast_hot (ff, 0.665 V, 125 C, capacitors +15%).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bench and figure
     - slow_cold
     - fast_hot
   * - dco bench: range, band overlap, fine span
     - 1.65 to 9.70 GHz, 0.388, 1.634 steps
     - 1.78 to 11.57 GHz, 0.358, 1.557 steps
   * - dco bench: 4 GHz at band, coarse code; step and unit there
     - band 2, code 90; 0.585% and 0.089%
     - band 1, code 49; 0.844% and 0.120%
   * - dco bench: fine plates settled, lowest plate voltage
     - 0.27 ns, -0.005 V
     - 0.26 ns, -0.001 V
   * - start-up bench: ring started, slowest first edge, reset code through the register
     - 1, 0.364 ns, 1
     - 1, 0.334 ns, 1
   * - output bench: shortest pulse, duty of 20 seeds
     - 49.8%, 49.4 to 51.1%
     - 49.7%, 49.3 to 51.0%
   * - detector deck (``tb/cells/bbpd_sweep.sp``): offset, slowest resolve
     - 0.82 ps, 95.5 ps
     - -0.60 ps, 83.7 ps
   * - divider deck (``tb/cells/div.sp``): divides by 8 and 16
     - yes, at 4.31 GHz
     - yes, at 5.03 GHz
   * - register deck (``tb/cells/retime.sp``): reset, hold and capture errors
     - 0
     - 0

Every block works at both crossings and every row that these benches print is
met. With junctions on every device the register deck now finds its operating
point at slow_cold without the 10 Gohm shunt that the earlier cells needed.
All figures are from ``make crossings`` on the resized ring, schematic, the
output bench's from its rerun with the rebuilt clock gate (``tclsh
scripts/rerun.tcl -name crossings -benches output -corners CORNER``) and the
detector deck's from its rerun on the centred detector (``tclsh
scripts/rerun.tcl -name det_final -corners "tt ss ff slow_cold fast_hot"
-benches deck:tb/cells/bbpd_sweep.sp``, at the loop's 2 ps step).

Clocked cells under mismatch
----------------------------

The mismatch bench (``scripts/mismatch_bench.tcl``) runs every cell that
passes or holds a level through a single device, 200 samples of each with
their own clock drivers and data stage, every device's threshold offset drawn
at 20 mV over the root of its fin count (seeds 1 to 5, one a cell). A sample's
margin is the least distance of a held node from its reader's trip point over
the hold, read against a pair of trip devices that carry the reader's
offsets, and a cell's figure is the mean of the margins over their spread, at
its worst capture. The phase flop and the clock gate run at 4.8 GHz, from
trapezoid ring phases with the edges of the ring near that frequency, the TSPC
stage at the fastest ring of the search and the retiming flops at that ring
divided by 8.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Cell: margin in standard deviations
     - tt
     - ss
     - ff
     - slow_cold
     - fast_hot
   * - phase_ff
     - 25.1
     - 21.2
     - 25.8
     - 10.5
     - 21.7
   * - retime_ff
     - 8.2
     - 9.7
     - 7.9
     - 5.4
     - 10.8
   * - retime_ff_set
     - 7.8
     - 9.3
     - 7.5
     - 5.2
     - 10.4
   * - tspc_div2
     - 10.3
     - 9.8
     - 10.9
     - 12.0
     - 12.8
   * - clk_gate latch
     - 34.6
     - 32.1
     - 38.1
     - 34.2
     - 30.5

No sample failed at any point, and the rows mismatch_failures and
mismatch_margin (at least 4.5) are met (the mismatch bench in the CI run of
commit 31686c1, schematic, as in that of commit abc3413).
The retiming flop's slave, a single nmos, gives the least margin, at
slow_cold.

Power
-----

The power bench (``scripts/power_bench.tcl``) runs the whole transistor analog
top in lock at 4 GHz in the tracking gear, dithered, with every group of blocks
on its own supply source, and averages each source over 4 reference cycles. The
logic's power comes from OpenSTA on the flow's synthesised netlist at the
typical corner, without wire parasitics, with the switching activity of the
RTL in lock under the phase-domain model (a VCD of 200 reference cycles).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Plan's allocation
     - 0.15 fF wire
     - Share
   * - ring (four stages and the start cell)
     - 8 mW
     - 0.9869 mW
     - 76%
   * - band, bank and unit drivers and the fine bank
     - 4 mW with the register
     - 0.0016 mW
     - 0.1%
   * - retiming register
     - (above)
     - 0.0037 mW
     - 0.3%
   * - divider
     - 2 mW
     - 0.0054 mW
     - 0.4%
   * - reference buffer and detector
     - 1 mW
     - 0.0008 mW
     - 0.1%
   * - output path into the 20 fF spine
     - 4 mW
     - 0.0852 mW
     - 6.6%
   * - logic, synthesised netlist at tt
     - 6 mW
     - 0.2118 mW
     - 16%
   * - total (power, at most 32 mW)
     - 25 mW and 7 mW of margin
     - 1.2954 mW
     - 

The transistor figures are from the schematic, from the power bench at tt in
CI on the resized ring at 2 ps with KLU. The ring takes twice its earlier
0.50 mW, because its fins and capacitors were doubled. The power bench was not
run again at 0.30 fF on the resized ring. The logic's figure leaves out the
wires, which the synthesised netlist does not have, and annotates only the 55
ports from the VCD, since synthesis renames the internal nets, so OpenSTA
propagates the activity inside from them. The plan's allocation of 25 mW is about 19 times what the
whole PLL takes, so the row's margin is large.

Plots
-----

.. figure:: tuning.png

   Tuning curves of the dco bench at tt, every band at fine codes 1 and 13
   (drawn by ``tb/plot_tuning.py`` from the CI run of commit 2d15bc1,
   schematic).

.. figure:: lock_tt.png

   Detector phase error of loop run A at tt, from a 40 ps placed error in the
   acquisition gear (loop bench at tt in the CI run of commit e7658a9,
   schematic).

.. figure:: phase_noise.png

   Phase noise at 4 GHz by source, dithered, from the model bench at tt in the
   CI run of commit e7658a9 (model estimate).

.. figure:: logic_layout.png

   Routed layout of pll_ctrl from the stock OpenROAD flow on ASAP7
   (``tclsh flow/run.tcl`` in the CI run of commit e7658a9, drawn by
   ``flow/plot_layout.py``, layout).

Verification
------------

``signoff run signoff/bbpll.toml`` runs every bench at tt, ss and ff and holds
each figure to its row. Five slips are planted in copies of the project, each
by a patch in ``tests/faults``, and each must turn a passing row into a failing
one.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - fine_unit_small
     - the fine unit capacitor typed as 0.07 fF for 0.17 fF and copied to all
       16 units, so each unit switches about a fifth less load
     - aimed at lock_time, which it does not break: 4.69, 4.87 and 3.69 us
       worst of 8 at tt, ss and ff against 4.49, 4.18 and 3.80 us without it
       (faults phase of the CI run of commit 31686c1), a listed miss
   * - fine_unit_digit
     - the same capacitor typed as 0.017 fF, a dropped digit
     - lock_time at tt and ff, 7.04 and 7.61 us in the same run (4.54 us at
       ss)
   * - register_msb_clears
     - the coarse MSB flop of the retiming register copied from the clearing
       bit 5, so reset loads coarse code 0
     - register_reset: the start-up bench reads the wrong reset code
   * - integral_unconfirmed
     - the filter integrates at every update, also when no reference edge
       confirmed the decision
     - ref_loss_freeze: 405504 LSB of drift after the reference stops
   * - outputs_full_period
     - the outputs to the retiming register timed to the rising clk_mod edge,
       a whole period, in the flow's constraints
     - ``tests/test_constraints.py``, which requires the falling edge

The first three are circuit slips, and the second moves a row of the model.
The figures of register_msb_clears and integral_unconfirmed come from runs of
the patched copies at tt before the sign-off run. In the CI run of commit
abc3413 four of the five were caught; fine_unit_small stays on the pending
list as a miss, since smaller units lower the jitter figures instead of
slowing the lock past its row (note on the model fault).
