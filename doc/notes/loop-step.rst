Presets at the run's own step
=============================

Loop run B was preset from a characterisation at 1 ps while it ran at
1.25 ps, and the 2 ps trial of run A was preset from the same 1 ps
characterisation. A simulated ring runs faster at a larger maximum step
(trap's error grows with the square of the step), so both runs started off
the code that their own ring needed. The characterisation deck at tt (band 1,
coarse 41, fine 10, 9.5 ns) now gives 4.0002 GHz at 2 ps and 4.0012 GHz at
1.25 ps, about 0.22 unit apart, and the static preset for 4 GHz is 10.041 and
10.264 (``build/loop/tt`` and ``build/loop_fine/tt`` of the runs below).

Fix: the loop bench runs every deck at one maximum step (``-step``, 2 ps in
CI), the characterisation included, so each run is preset at its own step.
``make loop_fine`` runs the same bench at tt at 1.25 ps.

The dithered code
-----------------

The static characterisation holds the fine bank at a thermometer code, while
the loop applies a dithered code through the retiming register. The bench
therefore runs two more decks after the static pair: the whole analog top
with the logic in d_cosim in the tracking gear at gains of 2^-15 unit, so the
loop is open and the modulator and DWA run at a fixed code through the
register, half a unit either side of the static preset, for 72 ns. The
frequency is taken over the clk_mod periods from 12 ns to the end, and the
code over the same periods is the mean count of units that the register
captured, since over 30 captures the modulator's output mean differs from its
input by up to 0.036 unit. The dithered preset is interpolated in period
between the two.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Static preset
     - Dithered code for 4 GHz
     - Static minus dithered
   * - 2 ps, KLU (``tclsh scripts/loop_bench.tcl -corner tt``)
     - 10.041
     - 9.957
     - 0.085
   * - 1.25 ps, KLU (``make loop_fine``)
     - 10.264
     - 10.182
     - 0.082

The same bench at 2 ps put the static preset 0.047 unit below the dithered
code at ss (4.151 and 4.198) and 0.091 unit above it at ff (6.389 and 6.299).
At tt the static preset lies 0.08 unit above the dithered code at both steps, five
times the 1/64 unit (half the planned tracking kp of 1/32) within which a
static characterisation could serve, and so do ss and ff. So the loop bench
characterises dithered at every corner in CI. The two halves of each dithered record (12 to 42 ns and
42 to 72 ns) agree within 0.00006 GHz, about 0.013 unit, so the off units'
plates have settled by 12 ns. The offset measures the floating plates of
review item DR-20 as far as these runs can: an off unit's plate rests
wherever the last switching left it, so a unit switched every few clk_mod
periods loads the node differently from one held off. No run without floating
plates was made to separate it from other dynamic effects of the switching.
The 0.15 to 0.2 unit once estimated from run A held the step's share too.
The first runs of the bench interpolated against the modulator's input code
and put the preset 0.007 unit lower at 2 ps at tt, a share of the 0.064 unit
by which run B's mean applied code then missed its preset.

The first fb edge
-----------------

The runs' reference was first placed against an fb edge extrapolated from the
characterisation runs' first edge and their mean frequency, and at 2 ps run A
then started from 33.6 ps instead of its placed 40 ps, and run B from -6.4 ps
instead of zero. Until the first update the modulator has not moved the units,
so every run's ring runs at the integer part of its preset, exactly as the
dithered run of the same integer part (their fb edges agree within 0.02 ps),
and neither the extrapolation nor the interpolation between two codes sees
it. Run B then spent its first 16 cycles pulling the phase back, which the
deterministic jitter over its last 32 cycles counted (10.45 ps at tt).

Fix: a short run of the runs' own deck with the reference held low (9 ns)
gives the first fb edge after 4.5 ns, and the reference of runs A, B and C is
placed against it.

With the reference placed against that edge, run A starts from 39.95 to
39.99 ps at tt, ss and ff, and run B's preset lies 0.003, 0.010 and 0.002
unit from the mean code it applies over its last 32 cycles (2 ps, separate
runs of the bench at each corner).

2 ps against 1.25 ps
--------------------

``make loop_fine`` runs the bench at tt at 1.25 ps from its own
characterisation at 1.25 ps. The table sets it against the bench at 2 ps at tt
(``tclsh scripts/loop_bench.tcl -corner tt``), both with KLU and both run
before run A was lengthened to 36 cycles, so run A ran 28 cycles in each.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1.25 ps
     - Change
   * - static preset, dithered preset
     - 10.041, 9.957
     - 10.264, 10.182
     - 0.22 unit, the ring's own shift with the step
   * - run A locked, settling, worst of the last 8 cycles
     - 1, 53 ns, 7.83 ps
     - 1, 53 ns, 7.72 ps
     - 0, 0%, 1.4%
   * - run A first error, undershoot
     - 39.96 ps, 9.53 ps
     - 39.98 ps, 7.72 ps
     - 0.1%, 19%
   * - the model on run A: settling, settle_error_pct
     - 45 ns, 15.1%
     - 77 ns, 45.3%
     - 71%, 30 points
   * - run B dj_dither, preset error
     - 5.77 ps, 0.0034 unit
     - 6.17 ps, 0.0104 unit
     - 6.5%, 0.007 unit
   * - run C min_pulse_pct, cycle of the mode switch
     - 49.27%, 6
     - 49.28%, 5
     - 0%, one cycle
   * - CPU: static pair, dithered pair, first edge, A, B, C
     - 140, 1039, 70, 893, 1159, 406 s
     - 218, 1618, 89, 1188, 1561, 515 s
     - 1.27 to 1.56 times

Every row figure of the transistor runs moves by less than 10%: lock,
settling time, the worst error of the last 8 cycles, dj_dither and the pulse
row. Two figures move by more. Run A's undershoot falls from 9.53 to 7.72 ps,
and the model's settling time, with it the model comparison, moves from
45 ns to 77 ns, because the model's undershoot at the 1.25 ps run's gain and
code is 10.49 ps and crosses the 10 ps band (note on model agreement). CI still
runs every loop deck at 2 ps, because run B at 1.25 ps alone takes 26
minutes of CPU and the chain of characterisation and run B at 1.25 ps would
take CI past its 75 minutes (review item DR-33). The undershoot and the model
comparison are written down as moving with the step, and model_agreement is on
the pending list.

Length of run A
---------------

Run A's old starts lay 2.7 to 5.4 ps short of the placed 40 ps, and 28
cycles were enough. From a true 40 ps step at ff the transistor loop
undershoots to -11.8 ps and recovers at about 0.5 ps a cycle, so it settles
only after 93 ns, and over 28 cycles its last 8 cycles reached 10.42 ps
(locked 0). Run A now runs 36 cycles, as long as run B, since the
specification asks for a run that lasts until the error has settled. The lock
window is still the last 8 cycles within 10 ps. At ff run A then ends locked
with 6.09 ps at most over its last 8 cycles, in 1013 s of CPU alone
(``tclsh scripts/loop_bench.tcl -corner ff -runs a``) and 1282 s in the CI
run of commit 19cd3eb, where tt and ss end at 5.05 and 5.23 ps.

On the resized ring
-------------------

``make loop_fine`` (1.25 ps, tt) on the ring resized at 20 nm with junctions
and the rebuilt output gate, against ``make loop CORNER=tt`` (2 ps) on the same
commit, both schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1.25 ps
     - Moved
   * - static preset, dithered preset
     - 8.212, 8.481
     - 8.416, 8.679
     - 0.20 unit
   * - run A: largest error of the last 8 cycles (lock_tt)
     - 8.52 ps
     - 6.76 ps
     - -21%
   * - run A: undershoot, settling time
     - 9.44 ps, 53 ns
     - 5.20 ps, 49 ns
     - -45%, -8%
   * - model against run A (model_agreement)
     - 7.5%
     - 8.2%
     - 0.7 points
   * - run B: deterministic jitter (dj_dither), preset error
     - 7.31 ps, -0.066
     - 7.48 ps, -0.056
     - +2.3%
   * - run C: shortest pulse (pulse_loop)
     - 49.88%
     - 49.88%
     - 0

Every row is met at both steps. The plan's 10% rule holds for dj_dither,
pulse_loop and the settling time, and not for run A's last error, which moves
by 21%, nor for its undershoot. Run A's last cycles hold the error of a
bang-bang limit cycle, whose largest value over 8 cycles moves with where the
edges fall, so the step moves it more than the loop's averages. CI keeps 2 ps,
since the 1.25 ps chain takes about 19 minutes of wall time for runs A, B
and C alone.

At the tracking gear of kp 1/32 and ki 1/2048
---------------------------------------------

``make loop_fine`` (1.25 ps, tt, runs A, B and C) against ``make loop
CORNER=tt`` (2 ps), both on the tree of commit ab4e170 with the new tracking
gear and settling step, run side by side on one machine (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1.25 ps
     - Moved
   * - static preset, dithered preset
     - 9.779, 9.772
     - 9.986, 9.986
     - 0.21 unit
   * - run A: largest error of the last 8 cycles (lock_tt)
     - 5.92 ps
     - 7.24 ps
     - +22%
   * - run A: undershoot, settling time to 15 ps
     - 12.29 ps, 43.7 ns
     - 11.06 ps, 43.9 ns
     - -10%, +0.5%
   * - model against run A (model_agreement)
     - 10.3%
     - 14.2%
     - 3.9 points
   * - run B: deterministic jitter (dj_dither)
     - 6.28 ps
     - 4.76 ps
     - -24%
   * - run B: preset error, share of early decisions, time-interval slope
     - -0.0047 unit, 0.625, 0.046 ps a cycle
     - -0.0043 unit, 0.531, 0.062 ps a cycle
     -
   * - run C: shortest pulse (pulse_loop)
     - 49.91%
     - 49.90%
     - 0
   * - CPU: dithered pair, A, B, C
     - 1221, 1263, 1311, 470 s
     - 1785, 1912, 1901, 679 s
     - 1.45 times

Every row is met at both steps. The settling time, the pulse row and the
preset error hold within 10%. Run A's last error moves by 22% again, and at
this gear dj_dither moves by 24%: with kp 1/32 the limit cycle is a small part
of run B's jitter, which the modulator's sequence over 32 cycles sets, and
that sequence starts from a preset code 0.21 unit apart at the two steps. CI
keeps 2 ps, where dj_dither is the larger figure.

With the transmission-gate masters
----------------------------------

``make loop_fine`` (1.25 ps, tt, runs A, B and C) on commit ec3be19, against
the loop bench at tt at 2 ps in the CI run of commit abc3413, both with the
transmission-gate masters of the phase and retiming flops (schematic). The
1.25 ps run shared the machine with ``make loop_therm CORNER=tt`` and, for
its last 20 minutes, with a doubled-wire-load rerun at a lower priority, so
its CPU reads high:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1.25 ps
     - Moved
   * - static preset, dithered preset
     - 9.790, 9.776
     - 9.996, 9.987
     - 0.21 unit
   * - run A: largest error of the last 8 cycles (lock_tt)
     - 6.40 ps
     - 8.04 ps
     - +26%
   * - run A: settling time to 15 ps, undershoot and its cycle
     - 43.3 ns, 12.16 ps, 19
     - 42.9 ns, 13.66 ps, 18
     - -0.9%, +12%
   * - model against run A (model_agreement)
     - 9.3%, peak margin 2.84 ps
     - no figure, peak margin 1.34 ps
     -
   * - run B: deterministic jitter (dj_dither)
     - 5.16 ps
     - 3.38 ps
     - -35%
   * - run B: preset error, share of early decisions, time-interval slope
     - -0.0062 unit, 0.75, 0.054 ps a cycle
     - -0.0056 unit, 0.75, 0.051 ps a cycle
     - -10%
   * - run C: shortest pulse (pulse_loop)
     - 49.9%
     - 49.90%
     - 0
   * - CPU: dithered pair, A, B, C
     - 1430, 1456, 1493, 374 s
     - 1925, 1738, 1769, 491 s
     - 1.2 to 1.35 times

At 1.25 ps the loop locks, run A stays within 8.04 ps over its last 8
cycles, dj_dither, the preset error and the pulse row are met, and the
settling time moves by 0.9%. The comparison with the model gives no figure:
run A's undershoot of 13.66 ps at cycle 18 lies 1.34 ps inside the 15 ps
band, under the 2 ps that the comparison needs to tell a settled loop from
one still ringing (note on model agreement, attempt 3), so at this step
model_agreement would read as a failure at tt. The model's own settling time
from the same first error is 38.2 ns, 10.9% from run A's 42.9 ns, but the
bench does not print it as the row's figure. Run A's last error moves by 26%
and dj_dither by 35%, again past the plan's 10% rule, and the undershoot by
12%. CI keeps 2 ps; the row loop_step_figures stays on the pending list.
