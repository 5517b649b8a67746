Model against loop run A
========================

The loop bench runs the model on run A's start (its codes, its step and the
fine gain that its characterisation measured) and compares the settling time
to within 10 ps.

Attempt 1 (1 ps, static characterisation). In separate runs of the loop bench with the final logic
(``tclsh scripts/loop_bench.tcl -corner ss -runs a``, and ff alike) the model
settled in 85 ns against the transistor loop's 49 ns at ss (73%), and in 53 ns
against 61 ns at ff (13%). At tt a run with the kp boost after 4 rather than
16 equal decisions gave 57 ns for both, and the last CI, with the final logic,
gave 49, 85 and 53 ns against 49, 49 and 61 ns at tt, ss and ff.

Cause: the two trajectories agree within about 2 ps for the first 16 cycles,
but the model undershoots to -10.7 ps where the transistor loop reaches
-8.0 ps, so the model's error leaves and re-enters the 10 ps band seven cycles
later. The model takes the characterisation's frequency at the preset code as
exact and its detector as ideal. At tt the dithered loop applies a code 0.15
to 0.2 unit below the characterisation's preset (run A's last 20 to 40
clk_mod cycles), so the transistor ring runs slower than the model's by about
0.7 ps a cycle, which lifts its undershoot. A settling time read against a band
close to the limit cycle's swing turns such a few-ps difference into several
cycles.

Attempt 2 (this bench at 2 ps, ``tclsh scripts/loop_bench.tcl -corner C``
at tt, ss and ff). Every deck runs at 2 ps with KLU, the runs are preset at the
dithered code (note on presets at the run's own step), and the reference is
placed against the runs' own first fb edge, so run A starts from 39.95 to
39.99 ps. The model takes the fine gain of the two dithered runs and is placed
again so that its first error equals run A's, and the bench prints both
undershoots.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run A settling and undershoot
     - Model settling and undershoot
     - settle_error_pct
   * - tt
     - 53 ns, 9.53 ps
     - 45 ns, 9.40 ps
     - 15.1
   * - ss
     - 53 ns, 9.99 ps
     - 77 ns, 10.99 ps
     - 45.3
   * - ff
     - 93 ns, 11.83 ps
     - 57 ns, 7.69 ps
     - 38.7

The two trajectories stay within about 3 ps of each other through the slew
at every corner, and the settling times still differ, because each loop's
undershoot lies within 2 ps of the 10 ps band. At ss the model's undershoot
reaches 10.99 ps and holds near -9 ps for four cycles, so it leaves the band
and settles six cycles after the transistor loop, which peaks at 9.99 ps. At
ff the transistor loop undershoots to 11.83 ps and recovers from about -9 ps
at 0.5 ps a cycle, while the model peaks at 7.69 ps and recovers at about
1 ps a cycle. In the first two cycles the transistor ring also runs slower
than the model's (its error grows by 1.7 ps at ss in cycle 2, the model's by
0.3 ps), which the model has no part for. A run of the model placed at run
A's error in cycle 2 at ss (41.67 ps) settles in 53 ns with a 9.27 ps
undershoot, which shows how far a 1.7 ps change of start moves a settling
time read against this band.

Not fixed. model_agreement is met at tt and stays on the pending list for ss
and ff with the figures above.

On the resized ring
-------------------

On the ring resized at 20 nm with junctions (CI on the resized ring, loop
bench at 2 ps, schematic) the comparison reads 7.5% at tt and 7.0% at ss, both
met, and 35.1% at ff. At ff run A undershoots by 9.60 ps and settles in 57 ns,
while the model undershoots by 10.20 ps and settles in 77 ns, so the two again
sit on either side of the 10 ps band. The model was not changed for these
runs, and the row stays on the pending list for ff.

With the output's clock gate rebuilt (CI run of commit 2d15bc1, schematic) the
loop at ss reads a settling time of 49 ns and an undershoot of 4.65 ps, and the
model 53 ns, so the comparison at ss is 8.2%; tt and ff are unchanged (7.5%
and 35.1%).

Attempt 3: a comparison about the detector's zero
-------------------------------------------------

The comparison now gives the model the offset and window that the loop
bench's own detector sweep measures at the loop's step, and reads both errors
about the detector's zero (``tb/settle.py``). The settling time is the
interpolated last exit from a 15 ps band, the same at every corner, counted
from the step with its first error included. The band lies above both
trajectories' limit-cycle peaks, and the bench prints the nearest later
peak's distance from it; under 2 ps the comparison fails.

On the records of a loop bench run at tt with the detector before its
rebalancing (offset 3.16 ps) this comparison read 12.1%, 33.3 against
37.9 ns, with a margin of 4.7 ps. With the rebalanced detector (offset
-0.34 ps, window under 0.01 ps) the loop bench at tt
(``tclsh scripts/loop_bench.tcl -corner tt``, schematic, commit f44c84b)
reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run A
     - Model
   * - Settling time to within 15 ps
     - 42.1 ns
     - 38.0 ns
   * - Undershoot and its cycle
     - 7.26 ps, cycle 34
     - 10.22 ps, cycle 18

The nearest later peak stands 4.79 ps below the band, and settle_error_pct is
9.7%. Run A's undershoot is read as the largest error on the far side of the
detector's zero, which for the transistor loop is a late limit-cycle swing
rather than the first overshoot.

In the CI run of commit 1d98e45 (``.ci/run`` on a fresh clone) (schematic), with the detector centred by its
16-fin tail, the comparison reads as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run A settling, largest error past zero
     - Model settling, largest error past zero
     - Nearest later peak below the band
     - settle_error_pct
   * - tt
     - 42.1 ns, 11.14 ps
     - 37.4 ns, 11.67 ps
     - 3.33 ps
     - 11.2
   * - ss
     - 45.3 ns, 9.31 ps
     - 42.1 ns, 9.79 ps
     - 5.21 ps
     - 7.0
   * - ff
     - 41.7 ns, 6.00 ps
     - 42.8 ns, 7.82 ps
     - 7.18 ps
     - 2.6

The CI run of commit b7f1ae0, with the detector before its tail was
widened, read 9.7, 10.8 and 3.5%.
