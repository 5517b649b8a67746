Reference-loss detector
=======================

The specification's ref_loss row asks for a loss flagged within 8 reference
periods of the last edge in every state. The logic's monitor is timed in
clk_mod, and in the search, where clk_mod can run at 0.45 of the reference,
its synchroniser and flag alone take 4.4 to 6.7 reference periods
(``doc/notes/search-loss.rst``). The analog top therefore carries a
missing-edge detector on ref_b, whose delay is set by a ramp and not by any
clock (``cells/ref_loss.sch``, port ref_stop of the analog top).

Design
------

Two ramps, each a 430 fF plate recharged by a 12-fin pmos while the
reference holds one level and discharged by three one-fin nmos in series
while it holds the other. Ramp a falls while ref_b is low and ramp b while it
is high, so a stop at either level leaves one ramp falling. A one-fin NAND
raises the flag once either ramp has fallen past its trip point, and two
one-fin inverters sharpen its slow edge and drive one logic input. The kit
has one gate length (20 nm), so the weak discharge is a stack of three
one-fin devices rather than a long device. A two-fin input inverter adds
four fins of load to ref_b beside the phase detector's clock and drives ramp
a's pmos; a second two-fin inverter drives ramp b.

The trip time must lie between two figures at every corner and sample:

- above the longest level of a running reference, 0.52 of 5 ns (2.6 ns) at
  200 MHz with a duty of 0.48 to 0.52, so that a running reference never
  flags;
- below 8 periods at 300 MHz from the last rising edge (26.7 ns, or 25.0 ns
  from the last falling edge after a high of 0.52 periods).

At about 9 ns nominal the trip sits near the geometric middle of that range,
so a factor of about three either way is left for the corner and mismatch.
A recharge of 0.4 to 0.5 ns after the reference returns clears the flag
before the next edge.

What was run
------------

The refloss bench (``tclsh scripts/refloss_bench.tcl -corner C``, schematic,
ref_buf driven through 50 ohm, the phase detector's clock and one logic input
beside the detector, the reference at 200 and 300 MHz with duties of 0.48 and
0.52, stopping low and then high for 30 ns):

.. list-table::
   :header-rows: 1

   * - Point
     - Periods from the last rising edge to the flag, worst stop, 200 / 300 MHz
     - Trip low / high from the last edge
     - Flags while running
     - Clear
   * - tt
     - 2.30 / 3.20
     - 8.92 / 9.27 ns
     - 0
     - 0.42 ns
   * - ss
     - 3.35 / 4.76
     - 14.12 / 14.83 ns
     - 0
     - 0.58 ns
   * - ff
     - 1.63 / 2.18
     - 5.54 / 5.75 ns
     - 0
     - 0.25 ns
   * - slow_cold
     - 2.42 / 3.37
     - 9.49 / 9.72 ns
     - 0
     - 0.45 ns
   * - fast_hot
     - 2.38 / 3.32
     - 9.32 / 9.85 ns
     - 0
     - 0.42 ns

Every point is from a run of the bench on the committed sheet (commit
a33fefb's cell, each run in its own folder under build/refloss). The least
trip, 5.54 ns at ff, is 2.1 times the longest running level; the latest flag,
4.76 periods at 300 MHz at ss, is 3.2 periods inside the deadline. Sign-off
runs the bench at tt, ss and ff (rows ref_loss_false_trips and
ref_loss_detector_periods). The model bench runs the same deck at 300 MHz at
its corner and hands the trip and clear times to the model
(``ref_loss.json``), from which ``scripts/logic_cases.sh`` carries them into
the logic bench's parameter sets.

Under mismatch, the mismatch bench runs 200 samples of the detector at each
corner and its crossing, every device's threshold drawn, with each level of a
200 MHz reference held for 2.6 ns before the stops; a sample fails if it
flags while the reference runs, does not clear, or flags later than the
300 MHz deadline. Its margins in standard deviations join mismatch_margin.
The loss sample runs at a 20 ps step against the clocked cells' 5 ps, since
its ramps take nanoseconds; its trip times at 20 ps stayed within 0.1 ps of a
2 ps run at tt (the mismatch bench's own comment gives that comparison; the
2 ps run's folder was not kept).

Failures met
------------

- The first deck of the bench started from an operating point, which ngspice
  did not find at slow_cold with the phase detector's latch and a held fb.
  The deck now starts from rest (uic), with both ramps discharged, so the flag
  is high until the first edges; the measurement counts flags only from the
  first clear after the reference starts, and a flag that never clears fails
  the run.
- With the detector on ref_b in the reference path's decks, the model bench
  at ff stopped: the trip points' DC sweep found no operating point on the
  phase detector's fb stage ("timestep too small" at ``ref_trip.sp``). The
  detector loads ref_b with gate capacitance alone, which moves no DC trip
  point, so only the noise deck of that path carries it now, and the model
  bench at ff then ran through (``scripts/model_noise.tcl``).
- The settling comparison of the loop bench (``model/bench.py settle``) wrote
  a parameter set without the detector's times, which the model now requires,
  so its cocotb run stopped (two tests of ``tests/test_model.py`` failed). It
  now carries the detector's tt times from the refloss bench; its reference
  never stops, so they only have to be the detector's own.
