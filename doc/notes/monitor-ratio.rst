Reference monitor at high clk_mod ratios
========================================

With the loop closed at a clk_mod to reference ratio of 5 (a ring far from the
target), the logic bench saw every check window thrown away as a pause, so the
sequence stalled in the check instead of reaching cal_fail.

Cause: in the closed loop the monitor timed the reference toggle against fixed
limits of 4 and 10 clk_mod cycles, which assume a ratio of 2.

Fix: the closed-loop limits are 2 and 5 reference periods at the ratio
measured on the slow toggle, never below the fixed limits, so lock (ratio 2)
keeps its 6.06 to 6.75 periods from the last edge to ref_lost.

Still open: during the band search a window right after a band step can be
thrown away as a pause, because the expected gap still comes from the slower
band. It costs one repeated window, and the logic bench lists it as a miss
(count_plus_tt_250 and count_minus_tt_250).
