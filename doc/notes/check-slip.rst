Slipping loop passing the check
===============================

A loop started two coarse steps off (``tests/rtl/tb_sequence.sv`` with
COARSE_RESET 62 and 66, behavioural ring and a sampling detector) slips by
0.25 to 1% and still passes the check after acquisition. Its decisions come in
long runs of either sign, so the integral swings by about one unit around its
start and never touches 1 or 13, and the 64-cycle count reads within one of
128. Lock is then declared at the wrong frequency (990 and 996 clk_mod cycles
in 500 reference cycles). The test stays in as a known miss
(``test_check_moves_the_coarse_code``, marked xfail) and the pending list
holds it.

Cause: the rule that a slipping loop is pinned at a limit for half of every
slip holds only when the slip is slow enough for the integral to reach the
limit. With the first-cut acquisition gain (ki 1/32 unit) a slip faster than
about 0.2% reverses the integral before it gets there, and a slip slower than
one count in the window is not seen by the count.

Attempt 1: the check also failed on a run of 16 equal decisions, in the run's
direction, and acquisition waited until 64 updates had passed without such a
run (at most 1024 updates). The slipping cases then moved the coarse code, but
the normal start of the same bench failed: with the first-cut gains the loop
still slews for about 100 updates in one direction after the 256-update
acquisition, so the check moved a correct coarse code, and after two moves and
a restart the loop locked 0.6% off in the tracking gear. The change was not
kept. The run limit depends on how fast acquisition settles, which the
phase-domain model will set together with the gains.

Attempt 2, kept: the slip detector of ``doc/notes/acquisition-pull-in.rst``
moves the integral against a slip, the check fails on an integral resting at
its limit or a mean code without a unit of room, and the lock count needs the
decisions to turn within every 16 updates and ends in a missed check when it
does not finish. Both cases now move the coarse code twice, toward the ideal
code 64, and lock there with exactly two clk_mod cycles a reference cycle, so
the test is no longer marked as a known miss.
