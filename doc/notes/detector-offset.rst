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

After that fix the offset still read -1.15 ps at ff. A change of the first
inverter's strength moves the offset in proportion to the corner's delays,
so it shifts ss about 1.5 times as far as ff, and ss and ff lay 1.86 ps
apart. The latch's tail moves the offset the other way and shifts ss about
2.7 times as far as ff, so a stronger tail both lowers the offset and narrows
the spread. The two knobs together centre it. Every sizing below was run with
``tclsh scripts/rerun.tcl -name NAME -corners "ss ff" -benches
deck:tb/cells/bbpd_sweep.sp`` (schematic, 2 ps), the last four at all five
points.

.. list-table::
   :header-rows: 1

   * - Tail fins
     - Series pull-down fins (upper, lower)
     - tt (ps)
     - ss (ps)
     - ff (ps)
     - slow_cold (ps)
     - fast_hot (ps)
   * - 4
     - 1, 1
     - -0.34
     - 0.71
     - -1.15
     - 0.45
     - -0.95
   * - 4
     - 1, 2
     -
     - 2.22
     - -0.14
     -
     -
   * - 3
     - 1, 1
     -
     - 2.28
     - -0.56
     -
     -
   * - 6
     - 1, 1
     -
     - -0.43
     - -1.78
     -
     -
   * - 8
     - 1, 1
     -
     - -1.32
     - -1.87
     -
     -
   * - 6
     - 1, 2
     -
     - 1.08
     - -0.70
     -
     -
   * - 8
     - 1, 2
     - -0.05
     - 0.44
     - -0.79
     - 0.24
     - -1.16
   * - 11
     - 2, 2
     - 0.32
     - 0.98
     - -0.46
     - 1.09
     - -0.32
   * - 12
     - 2, 2
     - 0.27
     - 0.67
     - -0.50
     - 1.04
     - -0.38
   * - 14
     - 2, 2
     - 0.17
     - 0.53
     - -0.58
     - 0.93
     - -0.49
   * - 16
     - 2, 2
     - 0.08
     - 0.40
     - -0.66
     - 0.82
     - -0.60

A 2-fin dummy inverter on fbd with the lower pull-down at 2 fins read the same
as without it (2.22 and -0.14 ps at ss and ff). The design keeps the 16-fin
tail with both series pull-down devices at 2 fins. Its offset lies within 1 ps
at all five points, slow_cold with the least margin (0.18 ps), and the slowest
resolve fell to 84.3, 128.1 and 58.2 ps at tt, ss and ff and 95.5 and 83.7 ps
at the crossings (hold droop 5.4 to 29.6 mV).
