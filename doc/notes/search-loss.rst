Reference loss in the search
============================

Outside the closed loop the reference monitor sees only a toggle of every
fourth reference edge, taken into clk_mod through two flops. At a clk_mod
ratio of 0.45 (band 0 at ss with a 300 MHz reference) the synchroniser and the
flag alone take 2 to 3 clk_mod periods, 4.4 to 6.7 reference periods, so no
monitor timed in clk_mod can flag a loss within 8 periods of the last edge.
The logic bench's four search-loss cases read 9.16 to 13.32 periods
(``doc/notes/monitor-ratio.rst``).

Design
------

The analog top carries a missing-edge detector on the buffered reference
(``cells/ref_loss.sch``, ``doc/notes/ref-loss-detector.rst``), whose flag
(ref_stop) rises once the reference has held one level for its trip time and
falls within a fraction of a nanosecond after the next edge. In the logic
the flag clocks a hold flop, which is or'ed straight into ref_lost, so the
output follows the flag with no clk_mod delay. The hold and the flag are also
taken into clk_mod through two-flop synchronisers, and the synchronised loss
then holds ref_lost, clears the hold and restarts the search from band 0 as
before. The loss clears after eight normal toggles once the flag is low. A
hold that the flag sets is never lost, even when the flag is shorter than the
synchroniser.

The flag is watched only outside the closed loop and only once a reference
has been seen since reset, so a part powered up with no reference does not
flag a loss, and the closed loop keeps the monitor of every edge with its 6.06
to 6.75 periods. A stop that the detector does not call a loss is a pause, and
the monitor's pause rule still discards a window that it sees one in. With a
trip time of about 2 to 3 reference periods, no stop that the slow monitor can
see is shorter than the trip, so in the search every stop long enough to be
seen is a loss.

Every band or coarse code change now clears the monitor's expected gap and
its limits with what it learned. Until one whole gap has been timed at the new
code, the slow monitor has no pause and no loss of its own (the detector still
flags a loss), and the closed loop takes the limits of a ratio of 2. The old
code's gap can therefore never turn a pause into a loss after a band step, nor
move a loss later after a large coarse step.

The search's watchdog counts the toggles seen in the search and in the losses
that interrupt it, and only its own restart, a commanded restart, a bypass,
reset or a closed loop clears it. A reference that stops for 20 periods in
every 300 is then lost and the search restarted at every stop, but the
watchdog restarts the search once after 4096 reference edges of search and
raises cal_fail 4096 edges after that.

Failures met
------------

- The first hold flop had both an asynchronous reset and an asynchronous set,
  which Yosys's SystemVerilog front end does not map ("multiple asynchronous
  loads unsupported"). The flag now clocks the hold with its data tied high,
  and reset or the synchronised loss clears it asynchronously.
- With the hold cleared by the synchronised loss, the loss itself cleared two
  cycles later in the logic bench, because the count of normal toggles that
  ends a loss had stayed at its maximum from before the stop: the slow
  monitor's own loss had kept it reset until then. Every setting of the loss,
  from the monitor, the hold or the synchronised flag, now resets that count,
  and the synchronised flag keeps the loss set while the reference is away.
- The logic bench sampled ref_lost on falling clk_mod edges, 5 to 11 ns apart
  at the lowest ratios, so a flag that rose between two samples was read
  after the reference had returned, 0.34 periods after an edge. The bench now
  times every rise of ref_lost on the output itself.
