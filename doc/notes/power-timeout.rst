The power bench starved in CI
=============================

The landing CI of commit e750423 failed after 4472 s. Every row met before was
met again, but sign-off stopped the power bench at tt after its 55-minute
time-out, so ``power.total_mw`` gave no value and the spec phase ended in
ERROR.

Cause: CI starts every bench command at once (``signoff run -j 18``), and the
power bench ran at ``nice -n 10`` beside the loop bench's nine runs, the flow
and the dco bench's runs at higher priorities. It needs only about 10 CPU
minutes (synthesis, two characterisation runs and 6 reference cycles in lock),
but at the low priority it was given a small share of the cores for the whole
run. In the CI run of commit b7f1ae0 it already took 2662 s of wall time for
that work, and the landing machine was about 18% slower than this one (spec
phase 3945 s against 3339 s for the same commit).

Fix: the power bench runs at the normal priority, and so does the dco bench,
whose creep run was the last to finish in the runs of commits b7f1ae0 and
1d98e45 and so set the end of the spec phase.

The CI run of commit b9ea796 on a fresh clone then stopped the logic bench
after its 30-minute time-out in the same way: with 134 cases it needs about 4
CPU minutes, but at ``nice -n 10`` beside the loop runs it did not finish, and
logic_bench, logic_reset, ref_loss and ref_loss_freeze gave no value. The
logic bench now runs at the normal priority with a 60-minute time-out. No CI
run was made after that change.
