Reference path edges at the start from rest
===========================================

The model bench reads the slope of every edge of the reference path from a
250 MHz transient that starts from rest with ``uic``, because the stage decks'
operating point fails. With the rebalanced detector the first inverter's
series nets (pmid, nmid) and the dummy inverter start away from their
settled levels, and at ff fbb and fbd swing through mid-rail within the first
5 ps. ``model/ring_noise.py reference`` fitted those swings as edges, found
one with the wrong slope and stopped the model bench at ff
(``tclsh scripts/model_bench.tcl -corner ff``, schematic), so rj_dither,
lock_time and track_bw gave no value there in the landing run of commit
9ae2fd8.

Fix: the edges are read from 0.5 ns on, after the start from rest and before
the first stimulus edge at 1 ns (``--start`` of the reference command, set in
``scripts/model_noise.tcl``). A read that finds no edge after that time
fails. The model bench at ff then finishes, with lock_us 4.06 us, track_bw
25.2 MHz and rj_dither 0.75 ps (same command, commit 1c24e44).
