Logic setup at the slow corner
==============================

The routed logic missed its 800 ps clk_mod period by 0.731 ns at the slow
corner (SS, 0.63 V, 100 C) and by 0.020 ns at the fast corner (FF, 0.77 V,
25 C), ``tclsh flow/run.tcl`` on the routed layout with extracted parasitics
and 5% derates. Hold, DRC and antennas were clean.

Cause: one clk_mod cycle held the whole control chain, timed at the search's
0.8 ns. The worst path started at an integral or modulator state register and
ran through the sum with the proportional term, its clamp, the modulator's
quantiser input (eight shifted terms), the quantiser's limits, the dither, the
code sum and the DWA rotation into ``u_dwa.unit``, ``u_dwa.pointer`` and
``u_mean.block_sum``, with every adder a ripple chain of about 37 ps a bit.
The modulator's own loop, from its states through the quantiser back into s1,
missed by 0.65 ns by itself, and out_en, lock and cal_fail left the sequencer
through gates. Low-threshold cells, adders left to ABC and the flow's prefix
adders were tried first, and none closed it.

Fix, in four parts.

- Two clocking conditions. The filter (integral, proportional term and the
  held sum), the modulator, the DWA pointer with the applied code it records,
  and the code mean capture only while the loop is closed, when the ring runs
  at 4.8 GHz plus the fine range or less and clk_mod at 0.61 GHz or less. They
  hold through the search, and the constraints time every path into them and
  from them to a register at two periods, 1.6 ns, with the reason beside the
  exception. While the loop is open the unit word, which leaves on every edge,
  shows the preset's code as a thermometer, so the search counts at a fixed
  code. The logic bench checks every search stretch of its 134 cases for a
  move of any loop register and for a unit word off the preset's code.
- A modulator whose quantiser loop closes in one loop cycle. The quantiser
  input less the input itself is held in a register p = 2 s1 + 1.5 s2 +
  0.4 s3, the output is the rounding of x + p, and p's next value is formed
  from the registers alone with the output entering only its integer bits.
  The states keep 16 fraction bits and +-4, p keeps 8 fraction bits. Synthesised
  alone at the slow corner the quantiser loop takes 0.55 ns, against 1.35 ns
  before, and the error spectrum against abs(NTF)^2/12 up to fs/64 reads
  -0.034 dB against -0.050 dB before (``tests/test_rtl.py``).
- The held sum is registered ahead of the modulator, and the code mean takes
  the applied code from the DWA's own register, so no path from the modulator
  reaches a register timed at 0.8 ns. The loop's latency grows by one clk_mod
  period (note on the model's latency).
- out_en, lock and cal_fail leave from flops, one cycle after the state on the
  way in and on the state's own edge when a command or a lost reference ends
  it.

Two ports then set the worst paths, both register writes. Their flops sit
beside the logic on the same clock tree, but the budgets counted from the
clock's source, so the flow inserted hold buffers on every write input, and a
write's path through the code compare into the monitor missed by 20 ps. The
budgets now count from the mean clock arrival at the registers, and any write
of a band or coarse code counts as a code change, without comparing it with
the held code.
