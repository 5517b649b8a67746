Holding the fine plates
=======================

Each fine unit was a capacitor switched to vss at its bottom plate. Off, that
plate floated: it started from the operating point at 0 V, settled over
nanoseconds, and a unit switched off while its node was high was pushed to
-0.49 V and turned its own switch on. The dither switches 4 to 7 units in every
clk_mod period, so the dithered loop applied a code 0.085 unit away from the
static characterisation at tt (loop bench, CI of commit 19cd3eb).

Cause: a switched capacitor whose plate has no DC path when off.

Alternatives
------------

A holder of 0.2 to 0.44 Mohm to vdd needs a resistance that a single 20 nm
device cannot hold across the corners. A MOS capacitor driven at its source
and drain has no floating node, but its switched charge does not follow the
capacitors: one-device charge sweeps at each corner (a throwaway deck, not
kept) gave -12% at ss and +28% at ff against tt for a pmos with its gate on the
node, while the coarse capacitors scale by 1.15 and 0.85. The ratio of unit to
coarse step would then spread from 0.76 to 1.5, and no unit size meets
fine_span at ss and the thermometer jitter at ff together.

Design
------

Each unit is now a capacitor behind a transmission gate on its ring node, and
a one-fin device holds the plate while the unit is off (``unit_drv`` gives the
gate and its complement). No node floats in either state. The plate's own wire, junctions and gate overlaps are part of the unit,
and at the ring's first size they were as large as the unit it needed, so the
ring and both banks were doubled.

+----------------------------------------+---------+---------+---------+------------------+
| Unit (dco bench, schematic)            | span tt | span ss | span ff | unit at tt       |
+========================================+=========+=========+=========+==================+
| 0.20 fF, one-fin gate, 2.28 fF cells   | 1.54    | 1.34    | 1.75    | 0.125%           |
+----------------------------------------+---------+---------+---------+------------------+
| 0.10 fF, two-fin gate, 2.28 fF cells   | 1.86    | 1.48    | 2.14    | 0.143%           |
+----------------------------------------+---------+---------+---------+------------------+
| 0.20 fF, one-fin gate, 2.1 fF cells    | 1.67    | 1.53    | 1.89    | 0.126%           |
+----------------------------------------+---------+---------+---------+------------------+
| 0.17 fF, one-fin gate, 2.1 fF cells    | 1.60    | 1.46    | 1.81    | 0.119%           |
+----------------------------------------+---------+---------+---------+------------------+

The span still moves with the corner, less at the smaller gate: the gate's
channel and junctions do not follow cap_scale, and they switch less at ss. The
last row is built. It keeps the unit at 4 GHz near the earlier 0.116% at tt,
because the thermometer jitter grows with it.

A static run of 60 ns in the dco bench at band 1, coarse 64 and fine 7 finds
the plates settled after 0.25, 0.40 and 0.16 ns at tt, ss and ff, inside the
0.72 ns dwell after each code step, and no plate below -0.006 V. At switch-off
the hold turns on one inverter before the gate's nmos turns off, so for a few
picoseconds the node sees the hold through the gate.

The dithered code
-----------------

With the plates held at vss and the bank on p1 and n1, the loop bench's
dithered runs at tt applied a code 0.375 unit away from the static preset
(loop bench at tt, schematic). The register switches units 0.96 of a period
after an outp rise and releases them at 0.02 (a 16 ns probe of the dithered
deck), when p1 is about to fall, so a unit switched on pulled its high node
towards its plate. The bank therefore moved to p2 and n2, which stand at vdd
and vss, a quarter period from either edge, at that instant, and each plate is
now held at its node's level then: a pmos to vdd on p2's units, an nmos to vss
on n2's. The probe shows unit 0's plate at 0.698 V and p2 at 0.683 V when the
unit turns on.

The bench still printed a dithered code 0.269 unit away from the static
preset. The static pair runs 9.5 ns and is read from 2 ns, the dithered pair
is read from 12 to 72 ns, and in between the coarse plates creep (note on the
drift of the coarse plates). The same static decks run for 72 ns and read over
the dithered runs' window give 8.4801 against the dithered 8.4807, 0.0006 unit
apart (``char_b1_c49_u8.sp`` and ``u9.sp`` of the loop bench at tt run to
72 ns, schematic). The fine bank itself therefore leaves the dithered code
within 1/64 unit of the static one, and the figure measured the coarse creep
between the windows.

``loop.dither_offset_units`` is now read over one window. One static run of
the characterisation deck at the static pair's lower fine code is started with
the dithered pair, runs for 72 ns like them, and is read by the same rate
measurement over the clk_mod periods from 12 ns to the end (``static_long``).
The offset is that code minus the dithered code interpolated in period at the
static run's frequency. The bench also prints the static run's code, frequency
and CPU, and the rate measurement prints its frequencies to ten digits, since
six resolve only about 1/500 unit.

.. list-table::
   :header-rows: 1

   * - Figure at tt (schematic)
     - Value
   * - Static preset, pair read from 2 to 9.5 ns
     - 8.2120
   * - Dithered code for 4 GHz (``fine_preset``)
     - 8.4802
   * - Static run at fine 8, 12 to 72 ns (``static_long_ghz``)
     - 4.002287 GHz
   * - Dithered code at that frequency
     - 8.0008
   * - ``loop.dither_offset_units``
     - -0.0008
   * - Static preset minus dithered code, as printed before
     - -0.2682

The figures come from ``tclsh scripts/loop_bench.tcl -corner tt -runs ''
-jobs 3 -dir build/loop_char/tt`` on commit bf6d567, which runs the
characterisation and the first-edge run but not runs A, B and C. Its decks
took 180 s of CPU for the static pairs (four decks), 749 s for the dithered
pair, 359 s for the static run and 51 s for the first-edge run, and the bench
took 565 s of wall time. The static run ends before the dithered pair, so the
chain of characterisation and run B does not grow. Between the two halves of
the window the static run rises by 0.42 MHz and the dithered runs by 0.46 and
0.47 MHz, 0.09 to 0.10 unit, so the coarse creep goes on inside the window and
cancels in the offset (``tb/measure.py rate`` on the three records). The
static run at fine 8 reads 1.28 MHz above the pair's fine 8 read from 2 ns,
which is the 0.27 unit of the earlier figure. Only tt was run. At ss and ff
the units switch far from their holders' levels (review item DR-38), so the
offset there is expected to hold that switching error.
