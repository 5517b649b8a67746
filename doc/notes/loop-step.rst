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
     - 9.958
     - 0.083
   * - 1.25 ps, KLU (``make loop_fine``)
     - 10.264
     - 10.182
     - 0.082

The static preset lies 0.08 unit above the dithered code at both steps, five
times the 1/64 unit (half the planned tracking kp of 1/32) within which a
static characterisation could serve. So the loop bench characterises dithered
at every corner in CI. The two halves of each dithered record (12 to 42 ns and
42 to 72 ns) agree within 0.00006 GHz, about 0.013 unit, so the off units'
plates have settled by 12 ns. The offset measures the floating plates of
review item DR-20 as far as these runs can: an off unit's plate rests
wherever the last switching left it, so a unit switched every few clk_mod
periods loads the node differently from one held off. No run without floating
plates was made to separate it from other dynamic effects of the switching.
The 0.15 to 0.2 unit once estimated from run A held the step's share too. The figures above are interpolated again from the
recorded runs against the applied code; the first runs interpolated against the
modulator's input code and put the preset 0.007 unit lower at 2 ps.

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
