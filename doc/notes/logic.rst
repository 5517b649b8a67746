Logic build failures
====================

- The port name ``ref`` is a SystemVerilog keyword and Icarus rejected it. The
  port is ``ref_clk`` in the logic, and the d_cosim wrapper maps it.
- With reset held low from time zero the registers saw no negative edge, and
  the outputs were unknown for the first clk_mod period. The benches now drive
  reset from an unknown value to 0 at time zero, as a power-on reset does.
- The first modulator took 1714 cells because its quantiser input was formed
  at full precision with a multiplier. The quantiser input was then truncated
  to 10 fraction bits with 0.4 coded in shifts (about 1100 cells). It is now
  held in a register of 8 fraction bits, formed from the states alone, so that
  the quantiser loop closes in one cycle (note on logic timing). The
  truncation sits inside the loop, so it is noise-shaped.
- With START_STATE 1 the loop counted as closed while the internal reset was
  still held, so the fine code moved while the DWA was in reset. The loop now
  closes one clk_mod cycle after release.
- The coarse search stepped on counts within one of the target, whose sign it
  cannot know, and ended 1.0 to 1.3 steps off, beyond the one code of reach
  left after the step of 2. A count within one of the target now leaves the
  code where it is.
- Two bands can count equally near the target, so quantisation picks either.
  ``tests/rtl/tb_search.sv`` accepts either band and checks the code in the
  band chosen.
- With lock and out_en first registered from the state alone, they stayed high
  for one clk_mod cycle after the state left LOCKED, and the logic bench's
  loss case in lock saw them high with ref_lost for a whole reference period.
  They now enter a cycle after the state and drop on the state's own edge when
  a command or a lost reference ends it.
- The sequence bench counted clk_mod edges over 500 reference periods from an
  arbitrary instant, and the extra cycle before lock moved that instant past a
  clk_mod edge, so a locked loop read 998 edges. It now counts from a
  reference edge.
