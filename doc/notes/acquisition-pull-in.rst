Acquisition from the search's residual error
============================================

The phase-domain model (``model/bench.py lock``, RTL under cocotb around the
ring table of the dco bench at tt, ss and ff) started the first-cut logic from
reset at 250 MHz. At tt it raised cal_fail, and where it locked it took 6.1 us
at 200 and 300 MHz, against a limit of 5 us at 250 MHz.

Cause: the search leaves the ring up to about 0.7 of a coarse step off, which
is up to 5 fine units, and the reference edge sits anywhere in the fb period
when the loop closes. A bang-bang loop then sees one decision sign for tens of
updates while the integral slews at 1/32 unit an update, and the phase runs
out to 1 to 2 ns before the frequency is right. Depending on the start phase
the loop either rings for several hundred updates or slips whole periods,
which the detector cannot tell apart from a phase error of the other sign. The
check after 256 updates then caught the ringing integral at 1 or 13 and moved a
correct coarse code, and a slipping loop that never reached a limit passed the
check and was declared locked.

Fixes, each judged by ``python3 model/gains.py`` (lock time over eight start
phases at each corner):

- The logic samples fb and a copy of fb half a clk_mod period later on the
  reference edge (``rtl/slip_detect.sv``). The four quadrants of the fb period
  advance in one direction while the loop slips, and each step outside the lock
  boundary moves the integral by one unit against the slip.
- A check fails when the integral rests on its limit, or when the mean applied
  code of the last 64-cycle block is below 2 or at 13 or above, instead of
  when the integer code touches 1 or 13 once.
- After 16 equal decisions in the acquisition gear kp is doubled until the
  decision turns. A threshold of 4 gave the same lock times in the model but
  left run A at tt 9.89 ps from its limit of 10 ps on transistors, while 16
  leaves run A's 40 ps step untouched (14 equal decisions).
- The lock count also ends in a missed check when the integral rests on a
  limit while the slip detector fires.
- The lock count also needs the decisions to turn within every 16 updates, so
  lock is declared only on a settled phase, and a lock count that does not end
  within 511 updates, or ends at a mean without a unit of room, counts as a
  missed check.
- Acquisition lasts 96 updates instead of 256, and the last two search windows
  are 96 and 100 reference cycles instead of 128 and 150.

Attempts, lock time at 250 MHz over 24 starts (8 at each of tt, ss and ff):

1. First-cut logic with the slip detector and the limit check on the integral:
   worst 4.63 us, but 44 of the logic bench's cases locked while the loop still
   slipped (phase error of 0.3 to 2 ns after lock).
2. Adding the phase condition to the lock count: worst 6.88 us, median 5.55 us,
   16 starts over 5 us. Acquisition gains of kp 1 and ki 1/32 gave a worst of
   5.21 us but a limit cycle of 12 ps in run A's start in the model.
3. Adding the kp boost in runs of equal decisions: worst 5.23 us, median
   4.56 us, 2 starts over 5 us.
4. Shortening the last search windows: worst 4.78 us, median 4.15 us, none over
   5 us with the dco bench's tables. With the model bench's own tables at ff
   one start of eight needs 5.7 us: the last comparison picks the wrong one of
   two adjacent codes, whose counts differ by only 1.3 over 100 cycles at ff's
   step of 0.635%. With a count error of one at every search decision the
   logic bench fails to lock in three cases at ff (cal_fail after two coarse
   moves and a restart) and locks late in one, where the longer windows failed
   in two. These cases are listed misses of the logic bench, and lock_time at
   ff is on the pending list with its figure.

The final logic gives a worst of 4.75, 4.72 and 5.73 us over eight start
phases at tt, ss and ff in the model bench.

Counting in quarters
--------------------

The search now counts clk_mod in quarters of its period, from the divider's
levels at the two reference edges of each window, with windows of 4 to 96
cycles that grow as the steps shrink and a one-quarter threshold. Lock time at
250 MHz, worst of 8 starts at tt, ss and ff, on the parameter files of the CI
run of commit b7f1ae0 (``python3 model/bench.py lock``, schematic tables):

5. The quarter count with the last comparison between the last two codes:
   3.86, 5.13 and 4.00 us. At ss two starts reached coarse 61 with 60.85 the
   best code, the 48-cycle window missed by one quarter and stepped by 2 to 59,
   the step of 1 came back only to 60, and the last comparison kept 60, 0.85 of
   a step off, so the check failed and a coarse move cost about 1.1 us. A
   one-quarter threshold steps away from a nearly right code about as often as
   the miss is large in quarters, and the last comparison can undo only the
   last step.
6. The last comparison among the last three codes, the 48-cycle window's miss
   doubled to compare with the 96-cycle ones: 3.83, 4.02 and 3.68 us.
7. With the monitor that relearns the gap after every code change merged in,
   and a count taken only at the reference toggle after its window: 4.44,
   4.57 and 3.73 us with no coarse move in any start, on the parameter files
   of the model bench run on the tree of commit e5d6cb2 (``tclsh
   scripts/model_bench.tcl``). The lock count, 300 to 400 reference cycles in
   the worst starts against the 75 that the plan allows it, is now the
   largest phase.

With a count error of one quarter at every search decision every case of the
logic bench locks at each corner and reference.
