Integral step after the reference stops
=======================================

The logic bench stopped the reference in lock and in acquisition and found the
integral one ki step (2048 LSB in acquisition) away from its value after the
last edge's update.

Cause: a decision's reference toggle crosses into clk_mod in two to three
clk_mod cycles, which at a ratio of 2 is after that decision's own update. The
update gated by the toggle of an edge therefore integrated the decision of the
next edge, and the first update after the last edge integrated the detector's
held decision once more.

Fix: the integral takes the decision captured at the previous update, gated by
the toggles seen since then, so every integrated decision has had its own edge
confirmed. The integral path gains one reference period of latency, which the
model shows moves run A's settling by less than one cycle. The logic bench now
reads the held value three reference periods after the last edge and prints a
drift of 0 LSB.
