Detector offset
===============

The detector is a StrongARM latch clocked by the reference. It compares fb,
delayed by two inverters, with its complement taken after the first inverter.
The offset is the phase error at the pins (t(fb) - t(clk)) at which the
decision flips, as ``tb/cells/bbpd_sweep.sp`` measures it. It must stay within
1 ps of zero at every corner and crossing.

Mid-rail reference
------------------

A latch comparing fb with a self-biased mid-rail level flipped its decision at
+12 ps at tt. The latch decides about 12 ps after the clock crossing, while fb
is still swinging, so the decision followed the level fb had reached by then.
Comparing fb with its own delayed complement fixed this, because the crossing
of the two inputs then lags fb by about the latch's sampling delay. The
decision flipped within 0.4 ps of zero at tt, ss and ff.

Unequal input loads
-------------------

Once every device carried its junction areas, the two latch inputs were seen
to carry unequal loads. fbb drove its 4-fin input device and the second
inverter's 2 fins, while fbd drove only its 4-fin input device, both from
1-fin inverters whose delay the junctions now set. The decision flipped at
+3.2 ps at tt, and the offset scaled with the corner's speed.

The fix has two parts. A 1-fin dummy inverter on fbd gives it the same gate
load that the second inverter places on fbb. The first inverter is two 1-fin
gates in series, like the latch's tail and input pair, so its delay moves with
the corners much as the latch's sampling delay does. The decision is set
mostly by when fbb falls, and fbd's delay moves it little.

The figures below are schematic simulations at a maximum step of 2 ps, made by
``tclsh scripts/rerun.tcl -name detector_h -corners "tt ss ff slow_cold
fast_hot" -benches deck:tb/cells/bbpd_sweep.sp`` before and after the fix.

.. list-table::
   :header-rows: 1

   * - Point
     - Offset before (ps)
     - Offset after (ps)
     - Slowest resolve before (ps)
     - Slowest resolve after (ps)
   * - tt
     - 3.16
     - -0.34
     - 91.5
     - 93.0
   * - ss
     - 4.95
     - 0.71
     - 146.0
     - 144.1
   * - ff
     - 1.85
     - -1.15
     - 60.7
     - 64.2
   * - slow_cold
     - 3.94
     - 0.45
     - 104.6
     - 110.2
   * - fast_hot
     - 2.79
     - -0.95
     - 97.1
     - 91.7

The hold droop is unchanged (22.7 to 31.3 mV). The sweep counts one or two
points at which the decision follows the latch's old state, against one before.
At ff the offset still exceeds 1 ps, so the requirement is not yet met there.

Remaining offset at ff
----------------------

Every change of the first inverter's strength moves the offset in proportion
to the corner's delays, so it shifts ss about 1.5 times as far as ff. A 2-fin
lower device in the series pull-down (schematic, ``tclsh scripts/rerun.tcl
-name det_v9 -corners "ss ff" -benches deck:tb/cells/bbpd_sweep.sp``) moved
the offset to -0.14 ps at ff but to 2.22 ps at ss, and the slowest resolve
read 64.6 and 138.5 ps. Since ss and ff lie 1.86 ps apart on the present
sizing, a shift of this kind meets both limits only if it moves ff by 0.15 to
0.19 ps, which is finer than one fin gives. The present sizing is kept, and the
row stays open at ff. The earlier sizings tried while the dummy inverter and
the series gates were chosen were not recorded with their figures.
