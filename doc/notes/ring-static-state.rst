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
enough once the drive legs of band 3 were added, so the pulls are now 40 fins
(see the note on the drive bands). With rst_n
released at 0.5 ns the ring starts from both static polarities at all three
corners within 0.15 to 0.40 ns (``tb/cells/dco_start.sp``,
``tb/cells/dco_start_flip.sp``).
