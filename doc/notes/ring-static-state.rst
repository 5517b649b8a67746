Static state of the ring
========================

Started from the state in which both outputs of each stage are equal and the
stages alternate high and low, the four-stage ring stayed stopped at tt, ss and
ff, with under 1 mV of swing on outp, decaying (``tb/cells/dco_static.sp``).

Cause: with the crossing that makes four stages oscillate, the ring is a loop
of eight inverters, and this state is a stable solution that only the latches
oppose. At a latch ratio of 0.4 they are too weak to make it unstable.

Fix: the cell ``dco_start`` pulls p2 high and n2 low while rst_n is low. A
4-fin first version could not hold the stage apart, and 16 fins stopped being
enough once the drive legs of band 3 were added, so the pulls became 40 fins
(see the note on the drive bands). With rst_n released at 0.5 ns the ring
started from both static polarities at all three corners within 0.15 to
0.40 ns (``tb/cells/dco_start.sp``, ``tb/cells/dco_start_flip.sp``).

The ring at 20 nm and twice the size
------------------------------------

With every ring device at 20 nm and twice its fins, the 40-fin pulls left the
ring in its static state in band 3 at ff (start-up bench, start_b3_0 and
start_b3_1: no edge, 25 uV of swing). The band 3 drive of stage 2 is now 58
fins at the shorter length. Pulls of 120 fins started every band at ss and ff,
and 80 fins start them too, with less junction load on p2 and n2, so the pulls
are 80 fins and the fixed load on p2 and n2 is smaller by their junctions.
At ff the ring now starts within 0.09 to 0.22 ns (start-up bench at ff, schematic).
