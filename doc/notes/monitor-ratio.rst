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

During the band search a window right after a band step could then be thrown
away as a pause, because the expected gap still came from the slower band
(count_plus_tt_250 and count_minus_tt_250 with the earlier parameter sets).
Every code change now restarts the monitor's learning, and the next window
waits for one whole gap at the new code. The expected gap keeps two fraction
bits from four gaps, and the pause threshold is 1.375 expected gaps plus one
cycle. The logic bench's band cases step through every band at 200, 250 and
300 MHz at each corner with no window thrown away.

The architecture asks for ref_lost within 4 + 4/ratio reference periods in the
search, with a loss only above the pause threshold. Both cannot hold while a
stop of 4 periods is a pause that repeats its window. Such a stop makes a gap
of 8 periods, so the loss limit must lie above 8 periods of gap, and a
reference that stops just after a toggle edge is flagged no earlier than 8
periods plus the synchroniser's and the flag's 3 to 4 clk_mod periods. The
limit is set at 2 expected gaps plus three cycles, which keeps a whole missing
gap a pause with the expected gap learned from one gap, and gives up to 8
periods plus 7 clk_mod periods. The four search-loss cases of the logic bench
read 9.16 to 13.32 periods at ratios of 2.24 down to 1.28, against 5.79 to
7.11, and stayed counted as misses. The architecture has since restored the
specification's 8 periods in every state, and the search's loss now comes from
a missing-edge detector whose delay does not follow clk_mod
(``doc/notes/search-loss.rst``).

With the search's first coarse windows at 4 reference cycles, a 4-period
pause near the end of a window was flagged only after the window's count had
been taken, so the window was not repeated
(``test_search_repeats_a_paused_window`` with the pause in the third window).
The monitor flags a pause while the gap grows, at 1.375 expected gaps, and a
gap that holds a window's last edge ends at the next reference toggle. The
count is therefore taken only at the first toggle after its window closes,
which adds up to one gap to each window and every paused window is then
repeated.
