Logic setup at the slow corner
==============================

The routed logic misses its 800 ps clk_mod period (``tclsh flow/run.tcl``,
routed layout with extracted parasitics and 5% derates). The worst setup slack
is -0.731 ns at the slow corner (SS, 0.63 V, 100 C) and -0.020 ns at the fast
corner (FF, 0.77 V, 25 C). Hold, DRC and antennas are clean.

Cause: one clk_mod cycle holds the whole control chain. The worst path starts
at an integral or modulator state register and runs through the sum with the
proportional term, its clamp, the modulator's quantiser input (eight shifted
terms), the quantiser's limits, the dither, the code sum and the DWA rotation
into ``u_dwa.unit``, ``u_dwa.pointer`` and ``u_mean.block_sum``. Synthesis gives
every adder as a ripple chain, about 37 ps a bit at the slow corner, so a
22-bit add alone takes about 0.8 ns there. Other misses at the slow corner in
the same run:

=====================================================  ==========
Path                                                   Slack (ns)
=====================================================  ==========
integral to dwa unit (worst)                           -0.731
modulator s3 to dwa unit                               -0.718
modulator state to s1 (the quantiser's own loop)       -0.654
integral update (add, then clamp)                      -0.243
modulator s3 accumulator                               -0.177
sequencer state to out_en (decode after the flops)     -0.037
reg_addr to reg_rdata                                  -0.004
=====================================================  ==========

No flow setting closes it. The low-threshold cells and leaving the adders to
ABC took the post-synthesis arrival of the worst path from 3.25 to 1.55 ns.
The flow's wrapped prefix adders give the s3 accumulator +0.37 ns of slack
before placement (against -0.12 ns) but lengthen the chain to 2.33 ns, because
ABC can no longer merge logic across them.

Fix (not made, the RTL is unchanged): the modulator's own loop, from its state
registers through the quantiser back into s1, misses by 0.65 ns by itself, so
registers around the modulator are not enough. The modulator must be
restructured so that its feedback fits one cycle, for example as a MASH of
first-order accumulators or with the quantiser input formed from registered
partial sums, and its noise transfer checked again in the model. The filter
output (code_integer, code_fraction, code_rounded) and the code ahead of the
DWA and the block mean need registers too, which adds loop delay for the
phase-domain model to confirm. The integral update and the 22-bit
accumulators need prefix adders or narrower words, and out_en, lock and
cal_fail should come straight from flops.
