Loop runs A, B and C
====================

The loop bench (``scripts/loop_bench.tcl``) characterises the ring once at
the corner, statically and then dithered, and then starts three closed-loop runs of the whole transistor
analog top side by side, one ngspice thread each, with the logic in d_cosim.
Every run starts from the characterised band, coarse code and integral, with
the logic's outputs, the retiming register, the ring and the divider preset
by .ic.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Length and step
     - Figure
   * - A
     - acquisition gear, dithered with DWA, 40 ps phase error
     - 36 reference cycles, 2 ps
     - ``locked``, ``settle_ns``, ``err_last_max_ps``, ``setup_margin_ns``
   * - B
     - locked in the tracking gear, dithered, zero phase error
     - 36 reference cycles, 2 ps
     - ``dj_dither_ps`` over the last 32 cycles
   * - C
     - one steady update short of lock, acquisition gear, dithered, a
       register write of thermometer mode pending
     - 9 reference cycles, 2 ps (12 until the mismatch bench came in)
     - ``min_pulse_pct`` at clk_out from the gate opening on, and the
       cycles of lock, gate opening and mode switch

The jitter of run B is the peak-to-peak time-interval error of 512
consecutive rising edges of the DCO's outp, starting at the reference edge
32 cycles before the last one, against an ideal clock of exactly 16 times
the reference whose phase is fitted to the mean. The mode switch of run C is
taken as the first capture edge after which the unit word stays in
thermometer form.

Operating point
---------------

The dynamic nodes of the TSPC stages and retiming flops have no DC path, so
a full operating point needs a shunt, and a shunt in the transient leaks from
every such node (10 Gohm droops a 0.5 fF node by 0.3 V in a clk_mod period).
Each deck is therefore solved twice. A zero-length transient of the deck with
its own .ic and a 10 Gohm shunt gives every node a value, and the real
transient then carries no shunt and sets every node of the analog top to that
value by .ic. Its operating point converges at once, because every node is
forced. A floating node takes whatever value the shunted solution left on
it, which is a valid stored charge.

Reset of the analog top
-----------------------

The retiming register resets asynchronously to band 0, coarse 64 and fine
code 7, which would override the preset codes. The analog top's rst_n is
therefore held high from time zero, and the register's outputs and the nodes
that hold its state are preset by .ic. Only the logic is reset, through its
own input bridge, and its reset values are the preset codes.

The transient operating point with every node forced converges at once at tt,
ss and ff. The shunted run takes 5 to 11 s, and it needs its shunt at every
corner: without one it fails at tt as well ("Transient op failed, timestep
too small" after gmin and source stepping, 54 s).

Results at tt (1 ps, first cut)
-------------------------------

One run of the first cut of the bench (``-compare_step 2e-12``, an option
since removed) with 583 devices in the analog top. The preset is band 1, coarse 41 and fine
code 10.32, found in two characterisation passes.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Result
     - CPU
   * - characterisation
     - preset codes
     - band 1, coarse 41, fine 10.32
     - 670 s (four decks)
   * - A, 1 ps
     - locked, settling, worst of the last 8 cycles, setup margin
     - 1, 49 ns from 37.3 ps, 5.98 ps, 0.79 ns
     - 2248 s
   * - A, 2 ps
     - the same
     - 0, 85 ns from 39.8 ps, 10.5 ps, 0.79 ns
     - 1168 s
   * - B
     - ``dj_dither_ps`` (limit 12 ps)
     - 9.58 ps
     - 2320 s
   * - C
     - ``min_pulse_pct`` (limit 40%), cycles of lock, gate and mode switch
     - 49.3%, 1, 1, 5
     - 973 s

The four runs took 39 minutes side by side. The CPU column is ngspice's
"Total analysis time", which follows the wall clock; the bench now reads CPU
from the process through ``/usr/bin/time``.

Maximum step of runs A and C
----------------------------

At a 2 ps maximum step run A did not lock: it settled only after 85 ns and
reached 10.5 ps over the last 8 cycles, against 49 ns and 5.98 ps at 1 ps.
The characterisation ran at 1 ps, and at 2 ps the ring runs at another
frequency, so the error first grew from 40 ps to 46 ps before it fell. This
trial never tested 2 ps, and every deck now runs at the runs' own step (note
on presets at the run's own step, which gives the runs at 2 and 1.25 ps).

Start of run B
--------------

Run B started from the integral of the static characterisation, but the
dithered loop needs a slightly different mean code, so the detector phase
error walked from -2 ps to about +5 ps over the first eight cycles and then
stayed there. The first four cycles of the 32-cycle window still carried this
walk (the window's lowest time-interval error, -6.3 ps, lay in them). Run B
now starts from the dithered preset and against its own first fb edge, and
its preset lies within 0.011 unit of the code it applies (note on presets at
the run's own step).

Mode switch in run C
--------------------

After the switch to thermometer mode in the tracking gear (cycle 5), the
detector phase error drifts from -2.7 ps to -8.3 ps by the end of the run,
about 1.1 ps a cycle, because the rounded code leaves a fraction of a unit of
frequency error that the tracking gear removes only slowly. The run is too
short to show the drift end.

Characterisation search
-----------------------

The first characterisation search assumed one coarse step to be 7.5 fine
units and moved the coarse code by that rule. After the coarse bank was
retrimmed the rule no longer matched the ring, so
the search undershot and needed a pass for every halving of the error. It now
interpolates in period, takes the coarse step from the last two coarse codes
of the same band, and starts from the band and coarse code that the DCO
tuning runs give near 4 GHz at each corner.
