Holding the coarse switch nets
==============================

Every row of the coarse bank has a diode-connected nmos of two fins a cell on
its switch net (gate and drain on the net, source at vss), and bits 0 and 1
one of two fins. An off row's net is then clamped at its tops by the holder
and at its dips by its own switch, so it returns to its level within a cycle
or two of its release, from either side. The bank drivers of bits 5 and 6 are
repeated two and four times, so that every bit's step settles within the
tuning decks' dwell at ss. The creep over the 150 ns after the 4 GHz code's
off bits switch off is now under 1/64 unit at tt, ss and ff.

Cause
-----

An off coarse row leaves its switch net with no DC path but its own switch.
When the row turns off, the net keeps the 0 V it had while on, whatever the
level of its ring node at that instant, so the mean of the net starts up to
about 0.23 V (the cell's share of half the node's swing at tt) from where it
will settle. A net released while its node is high dips below vss on the next
fall and is pumped up within a cycle through its own switch, which conducts
while the net is below its gate. A net released while its node is low has no
path down at all. The pumping then falls exponentially as the dips shrink, so
the ring creeps for as long as a run lasts. The frequency follows the switch's
conduction at the dips, which is exponential in the net's level, so a few
millivolts left on the nets move the ring by a tenth of a fine unit.

Measurement
-----------

The dco bench's creep run starts at the band, coarse and fine code that its
own tuning table picks for 4 GHz, but at the nearest coarse code that has
every off bit of that code on (78 for code 49, 66 for code 61), and switches
to the code through the bank drivers after 3 ns. The frequency is read in
windows of the tuning decks' own length from their dwell after the step to
150 ns after it. ``creep_units`` is the largest move from the first window, in
the table's fine unit at that code, and the project row ``coarse_creep`` holds
it to 1/64. The nearest such code keeps the ring's own step small: a step
from code 0 to 63 at ss, which turns bits on and releases none, still read
0.046 unit off in the first window (a throwaway deck on the cells of commit
23ee8b3 with 50 kohm holders). The fine plates are judged
over the 3 ns before the step, from 0 V at the start, against the dwell that
the first code of every tuning deck is given from the start (2 periods of the
band's bound, 0.68 ns in band 3). Against the 1.25 periods of a later code
(0.42 ns in band 3) they failed at ss, 0.59 ns, because the enables now pass
the phase flops, which take their first codes from the ring's first cycles.

With no holder, ``tclsh scripts/dco_bench.tcl -corner tt`` on commit 7c2e9c1
gives 0.648 unit, still rising at 150 ns.

Attempts
--------

Each attempt is one commit, run as ``tclsh scripts/dco_bench.tcl -corner
CORNER`` (schematic). ss and ff were run only for the third, the first to meet
every row at tt.

+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+
| Holder (commit), corner                   | creep  | band        | fine span | coarse step | f_high    | CPU    |
|                                           | units  | overlap     |           | at 4 GHz    |           |        |
+===========================================+========+=============+===========+=============+===========+========+
| none (7c2e9c1), tt                        | 0.648  | 0.370       | 1.587     | 0.819%      | 11.29 GHz | 671 s  |
+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+
| 100 kohm a cell to vss (441ae12), tt      | 0.121  | 0.356       | 1.553     | 0.838%      | 11.52 GHz | 785 s  |
+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+
| diode, 1 fin a cell (1addc7b), tt         | 0.020  | 0.384       | 1.623     | 0.809%      | 11.01 GHz | 892 s  |
+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+
| diode, 2 fins a cell (b39b7ad), tt        | 0.0054 | 0.399       | 1.664     | 0.794%      | 10.67 GHz | 848 s  |
+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+
| diode, 2 fins a cell (b39b7ad), ss        | 1.103  | 0.294       | 1.416     | 0.767%      | 7.39 GHz  | 924 s  |
+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+
| diode, 2 fins a cell (b39b7ad), ff        | 0.0047 | 0.482       | 1.931     | 0.611%      | 15.11 GHz | 870 s  |
+-------------------------------------------+--------+-------------+-----------+-------------+-----------+--------+

range_low stayed at 1.80, 1.11 and 2.92 GHz at tt, ss and ff, since code 127
has no row off. The CPU moves with the machine's load as well as with the
deck. The wire-load reruns at 0.30 fF were not made, because no attempt met
every corner.

Resistor
~~~~~~~~

The first attempt put an ideal resistor (ASAP7 has no resistor device) of
100 kohm from the switch net to vss in the unit cell, so that parallel cells
scale it with the row. Holding at vss keeps the level that the net has while
its row is on. The nets settle within two cycles, mostly through their own
switches, but the first window still read 0.12 unit fast. Creep runs of 30 ns
at tt on copies of the netlist (throwaway, not kept) gave 0.113, 0.093 and
0.054 unit at 300, 100 and 50 kohm a cell, and by the estimate of
(16 kohm / R)^2 for the load that a holder adds to an off cell, 50 kohm takes
about a tenth off every bit's step. The resistor's loss also speeds the ring:
at 100 kohm the coarse step at the 4 GHz code grew by 2.3% and the top of the
range by 2%, so band_overlap and fine_span fell.

A holder at vdd removes the dips but moves the net by vdd at turn-off. On
throwaway decks of the cells of commit 23ee8b3 (coarse 127 to 49 at tt, 40 ns,
ideal resistors of 300 kohm a cell), the ring rose by 1.95 units from the first
window as the nets charged, against 0.13 unit with the same resistors to vss,
and at vdd every on cell draws 2.3 uA through its resistor.

Diode
~~~~~

The second and third attempts put a diode-connected nmos on every row's
switch net (gate and drain on the net, source at vss), sized with the row. It
clamps the net's tops as the row's switch clamps its dips, so a released net
returns from either side within a cycle or two, and both clamps are nmos at
the same corner. The 46 rows add 46 devices, 7.7% of the loop deck's 595. One
fin a cell left the first window 0.020 unit fast at tt, and two fins a cell
met every row at tt and ff. They took 3% off the coarse step at the 4 GHz
code at tt, which raised band_overlap and fine_span there.

The bank drivers at ss
----------------------

At ss the 4 GHz code is in band 3, whose dwell is 0.42 ns, about 1.7 ring
periods. The step from code 66 to 61 turns bits 1 and 6 off and bits 0 and 2
to 5 on, and one two-fin bank driver drives the gates of every row of a bit,
768 switch fins for bit 6. A probe of the creep deck at ss (throwaway) showed bit 6's control
line falling from 90% to 10% of vdd in 0.37 ns, so the first window opens while
bits 5 and 6 are still switching, and the ring still moved by 35 units in the
period that ended 0.6 ns after the step. The tuning decks read every carry of
bits 5 and 6 at ss within the same dwell. With the bank driver replaced by an
ideal follower in a copy of the netlist, the two-fin holder read 0.0195 unit at
ss at the same code (1.113 with the present driver, throwaway runs of 20 ns):
band 3's dwell leaves the held nets less than two periods.

The built design
----------------

The bank's drivers of bits 5 and 6 are now two and four ``bank_drv`` in
parallel, which puts bits 4 to 6 at one fanout, and the third holder stays.
``tclsh scripts/dco_bench.tcl -corner CORNER`` on commit 742b791 (schematic)
gives:

+---------------------------+---------+---------+---------+
| Figure                    | tt      | ss      | ff      |
+===========================+=========+=========+=========+
| creep_units (limit 1/64)  | 0.0029  | 0.0053  | 0.0017  |
+---------------------------+---------+---------+---------+
| band_overlap              | 0.403   | 0.353   | 0.485   |
+---------------------------+---------+---------+---------+
| fine_span_steps           | 1.674   | 1.546   | 1.943   |
+---------------------------+---------+---------+---------+
| f_low, f_high (GHz)       | 1.80,   | 1.11,   | 2.91,   |
|                           | 10.61   | 7.35    | 15.02   |
+---------------------------+---------+---------+---------+
| 4 GHz point, band, code   | 1, 45   | 3, 61   | 0, 66   |
+---------------------------+---------+---------+---------+
| ngspice CPU               | 1151 s  | 1508 s  | 1452 s  |
+---------------------------+---------+---------+---------+

band_overlap at ss rose from 0.294 to 0.353 with the faster drivers, because
the tuning decks no longer read the carries of bits 5 and 6 while those bits
are still switching. The holders and drivers add 62 devices to the analog
top.

With 0.30 fF on every local net (``tclsh scripts/rerun.tcl -name wireload
-benches dco -corners "tt ss ff" -params cwire=0.30e-15``, same commit) the
range rows hold at every corner: band_overlap 0.533, 0.488 and 0.587,
fine_span 2.141, 1.954 and 2.420, f_high 9.75, 6.65 and 14.02 GHz,
f_low 1.79, 1.10 and 2.90 GHz at tt, ss and ff. The creep reads 0.0039 and
0.0013 unit at tt and ff but 0.077 unit at ss, where the 4 GHz point moves to
code 56 and the doubled wire on the bank lines and switch nets slows the
release again. The row is judged at the specification's wire load, and the
datasheet gives the doubled-load figure as a risk of the layout. At the
crossings (``tclsh scripts/rerun.tcl -name crossings -benches dco -corners
"slow_cold fast_hot"``) the creep reads 0.0091 and 0.0008 unit, band_overlap
0.436 and 0.382 and fine_span 1.772 and 1.619 at slow_cold and fast_hot.
