Loop runs A, B and C
====================

The loop bench (``scripts/loop_bench.tcl``) characterises the ring once at
the corner and then starts three closed-loop runs of the whole transistor
analog top side by side, one ngspice thread each, with the logic in d_cosim.
Every run starts from the characterised band, coarse code and integral, with
the logic's outputs, the retiming register, the ring and the divider preset
by .ic.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Length and step
     - Figure
   * - A
     - acquisition gear, dithered with DWA, 40 ps phase error
     - 28 reference cycles, 1 ps
     - ``locked``, ``settle_ns``, ``err_last_max_ps``, ``setup_margin_ns``
   * - B
     - locked in the tracking gear, dithered, zero phase error
     - 36 reference cycles, 1.25 ps
     - ``dj_dither_ps`` over the last 32 cycles
   * - C
     - one steady update short of lock, acquisition gear, dithered, a
       register write of thermometer mode pending
     - 12 reference cycles, the step of run A
     - ``min_pulse_pct`` at clk_out from the gate opening on, and the
       cycles of lock, gate opening and mode switch

The jitter of run B is the peak-to-peak time-interval error of 512
consecutive rising edges of the DCO's outp, starting at the reference edge
32 cycles before the last one, against an ideal clock of exactly 16 times
the reference whose phase is fitted to the mean. The mode switch of run C is
taken as the first capture edge after which the unit word stays in
thermometer form.

Operating point
---------------

The dynamic nodes of the TSPC stages and retiming flops have no DC path, so
a full operating point needs a shunt, and a shunt in the transient leaks from
every such node (10 Gohm droops a 0.5 fF node by 0.3 V in a clk_mod period).
Each deck is therefore solved twice. A zero-length transient of the deck with
its own .ic and a 10 Gohm shunt gives every node a value, and the real
transient then carries no shunt and sets every node of the analog top to that
value by .ic. Its operating point converges at once, because every node is
forced. A floating node takes whatever value the shunted solution left on
it, which is a valid stored charge.

Reset of the analog top
-----------------------

The retiming register resets asynchronously to band 0, coarse 64 and fine
code 7, which would override the preset codes. The analog top's rst_n is
therefore held high from time zero, and the register's outputs and the nodes
that hold its state are preset by .ic. Only the logic is reset, through its
own input bridge, and its reset values are the preset codes.
