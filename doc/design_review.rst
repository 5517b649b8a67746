Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it, and a second review of the plan and the specification followed. The table
keeps each failing case, its severity, the fix, and the test or run that covers
it now. "Not yet covered" names the bench that will cover it; each such item is
also a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - A fine unit of 0.07% gave 12 units of only 1.12 to 1.22 coarse steps,
       below the fine-span and overlap rows.
     - high
     - Fine unit 0.11 to 0.13% at 4 GHz, designed for 1.54 steps.
     - The dco bench (``scripts/dco_bench.tcl``) prints fine_span_steps and
       band_overlap at every corner: 1.56, 1.55 and 1.56 steps and an overlap
       of 0.359, 0.353 and 0.360 at tt, ss and ff (schematic). The fine unit
       at 4 GHz is 0.116, 0.110 and 0.089%.
   * - DR-02
     - A raw range of 2.6 to 6.0 GHz at tt misses 3.2 to 4.8 GHz at ss and ff.
     - high
     - Raw range about 2.3 to 6.6 GHz at tt, set from the ss and ff runs.
     - The raw range alone could not cover the corners (R-01), and the drive
       bands of DR-15 replaced it. The dco bench measures 1.01 to 7.29 GHz at
       ss and 2.81 to 15.4 GHz at ff (range_low and range_high met at every
       corner), and ``tb/cells/div.sp`` shows the divider dividing by exactly
       16 at the highest frequency each corner's search can visit (9.17 GHz at
       tt, 7.21 GHz at ss, 8.81 GHz at ff).
   * - DR-03
     - A successive-approximation search with short early windows ends 10 to
       16 codes off.
     - high
     - Redundant signed search with windows growing from 6 to 300 cycles.
     - ``tests/rtl/tb_search.sv`` with a behavioural ring: the search ends in
       the right band and within 0.72 of a coarse step of the target at 200,
       250 and 300 MHz and at clk_mod/ref ratios from 0.45 to 5. A count
       within one of the target leaves the code unchanged. The logic bench
       (``scripts/logic_bench.tcl``, RTL under cocotb around the model) adds a
       count error of +1 and -1 at every search decision at 200, 250 and
       300 MHz with the tt, ss and ff parameter sets (``count_plus_*`` and
       ``count_minus_*``): 14 of the 18 cases lock within the bench's 2000
       reference cycles at a code that reaches the target, three at ff never
       lock and one at ff locks after 2552 cycles (listed misses, see the note
       on acquisition).
   * - DR-04
     - clk_mod sampling the reference aliases the window counts and loses the
       toggle in lock.
     - high
     - A reference-clocked toggle crosses into clk_mod as a level through two
       flip-flops.
     - The reference-clocked window counter and toggles cross as levels
       through two flip-flops (``rtl/ref_window.sv``). ``tests/rtl/tb_search.sv``
       runs the search at ratios from 0.45 to 5 and ``tests/rtl/tb_sequence.sv``
       counts exactly 2 clk_mod cycles per reference cycle after lock
       (999 in 500). The logic bench runs ratios of 0.45, 1.08, 2 and 5 with
       48 and 52% reference duty and both power-up phases of the update at
       every corner (``ratio_*``): every window count matches the model's
       within one and the ratio-2 cases lock.
   * - DR-05
     - Thermometer mode parks the integral up to a unit off, so a mode switch
       or gear shift leaves a frequency step.
     - high
     - Dithered from acquisition on, and the integral loaded with the
       64-cycle mean code at every switch.
     - The loading is checked by ``tests/rtl/tb_switch.sv`` (six switches in
       a behavioural closed loop, mean code within a quarter unit of the
       needed code over the next 64 cycles; the check fails with the loading
       removed). Loop run B starts dithered in the tracking gear from a preset
       integral (dj_dither met at every corner), and loop run C crosses the
       lock, the gear shift and a switch to thermometer mode (pulse_loop met
       at every corner). After the switch at tt the detector phase error
       drifts by about 1.1 ps a cycle until run C ends, because the rounded
       code leaves part of a unit of frequency error that the tracking gear
       removes slowly; the 12-cycle run does not show where it settles. The
       logic bench writes the gear and the mode in lock at every corner
       (``switch_*``), and each write loads exactly the mean and keeps the
       phase within its bound.
   * - DR-06
     - Splitting the integral before adding the proportional term made the
       modulator diverge and the fine code wrap.
     - high
     - Input fed forward to the quantiser and the integer part held at 1 to
       13. The second review moved the split after the sum (case 3 below).
     - ``tests/rtl/tb_fine_range.sv`` (fine code within 0 to 15 at integral
       codes near 1 and 13, both gears), ``tests/rtl/tb_dsm3.sv``, and the
       logic bench, which checks the fine code at every clk_mod edge of every
       case.
   * - DR-07
     - A loss threshold of 16 clk_mod cycles flags the loss after 8.5 to 9.5
       reference periods.
     - high
     - Flag after 6 expected periods in lock, scaled outside lock.
     - ``tests/rtl/tb_monitor.sv``: ref_lost rises 6.06 to 6.5 reference
       periods after the last edge at three phases, the integral stays frozen,
       and on the reference's return the flag clears and the loop re-acquires,
       is checked and locks again. The logic bench stops the reference in lock
       and in acquisition (``loss_*_tt``): ref_lost after 6.75 periods at most
       and the integral held within 0 LSB from three periods after the last
       edge (logic.ref_loss_periods, logic.freeze_drift_lsb), after the fix
       of R-08.
   * - DR-08
     - The 1 ns default output delay of d_cosim lets new codes reach the
       retiming register on its own edge.
     - high
     - d_cosim delay set to the routed clock-to-output, 15 ps bridge edges,
       retiming on the falling edge.
     - Loop run A sets the d_cosim delay to 200 ps, 10 ps input bridges and
       15 ps output edges, and prints the retiming setup margin
       (``loop.setup_margin_ns``: 0.79, 0.79 and 0.78 ns at tt, ss and ff).
       The flow constrains the outputs to the falling clk_mod edge
       (``flow/pll_ctrl.sdc``), ``tests/test_constraints.py`` requires it,
       and the planted fault ``outputs_full_period`` must fail that test.
   * - DR-09
     - Waiting for the 64-cycle lock count makes run A too long.
     - medium
     - Run A judges the settled phase error over 28 cycles; run C crosses the
       gear shift with a preset counter.
     - Loop run A, 28 reference cycles, with its CPU time printed
       (``loop.run_a_cpu_s``). Loop run C starts one update short of the lock
       count and sees the lock and gate opening in its first cycle and the
       mode switch in its fifth or sixth of 12.
   * - DR-10
     - A 256-point sweep with full loads exceeds the CI time.
     - medium
     - The dco bench loads the ring with drivers and the first divider stage
       and steps codes by PWL.
     - The dco bench loads the ring with its drivers, the divider's input
       stage and the output pre-buffers, steps codes by PWL at fine codes 1
       and 13 in every band, and takes 517 to 618 s of CPU a corner. CI wall
       time is recorded in the README.
   * - DR-11
     - Binary weights corrected at tt drift at ss, where junctions do not
       scale with cap_scale.
     - medium
     - Weights sized against every corner.
     - The weights moved with the band more than with the corner (within
       0.04 of a step across corners). Switch fins now follow each bit's
       capacitance, and every carry lies within 0.81 to 1.07 bit-0 steps in
       every band at tt, ss and ff. The dco bench judges band_overlap at
       every major carry and corner.
   * - DR-12
     - Without a divided-clock input the logic's update edge was undefined.
     - medium
     - fb enters the logic and sets the update phase.
     - ``tests/rtl/tb_update.sv`` (one update every two clk_mod periods,
       exactly two periods after the rising fb edge), loop run A, where fb
       comes from the transistor divider, and the logic bench's ``ratio_*``
       cases with both power-up phases of fb.

Second review
-------------

The second review worked cases through the plan and the specification by
reading. Each case was checked with the shortest simulation that shows it
where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The four-stage ring with latches at a ratio of 0.4 has a stable static
       state (both outputs of a stage equal, stages alternating), and nothing
       forces it out.
     - high
     - Confirmed at tt, ss and ff (``tb/cells/dco_static.sp``: the ring
       stayed stopped with under 1 mV of swing). The cell ``dco_start`` holds
       stage 2 apart while rst_n is low, with 40-fin pulls since the drive
       bands, and the ring starts after release from both static polarities
       in band 0 and band 3.
     - The start-up bench (``scripts/startup_bench.tcl``) releases the ring
       from both static polarities in band 0 and band 3 at every corner in CI
       and holds the project's own row ring_start (first edge at most 0.35,
       0.57 and 0.22 ns after release at tt, ss and ff). Removing
       ``dco_start`` made the first version print ``started = 0`` at tt (run
       on a copy, not repeated with the bands).
   * - 2
     - Cycle slips keep the saturation hop from firing after a search that
       ends two codes off, and a large error can declare lock at the wrong
       frequency.
     - high
     - The coarse code never moves on saturation alone. A check after
       acquisition (64 reference cycles, the count within one of twice the
       reference count and the integer code off 1 and 13) moves the coarse
       code one step on a miss, restarts the search once after two moves and
       then raises cal_fail with the codes held and the output gated. Lock
       needs a passing check and 64 steady updates (DR-13).
     - ``tests/rtl/tb_sequence.sv``: lock only after a passing check, and the
       miss, move, restart and cal_fail path on an unreachable ring with the
       output gated and the codes held. ``test_check_moves_the_coarse_code``
       starts two steps off either way, moves twice and locks at the ideal
       code since the slip detector and the check on the integral's rest and
       the mean code (R-06 and the note on the slipping loop).
   * - 3
     - With kp of one unit in the dithered acquisition gear the modulator
       input spans -1 to 2, so the quantiser clips and the integrators wind
       up.
     - high
     - The integral and proportional terms are added first, the integer part
       of the sum held at 1 to 13, and only its fraction (0 to 1) drives the
       modulator, in both gears.
     - ``tests/rtl/tb_loop_filter.sv`` and ``tests/rtl/tb_fine_range.sv``;
       run A runs the acquisition gear dithered.
   * - 4
     - The detector decision is unsynchronised; during acquisition the
       reference can meet the falling fb edge, which is also the filter's
       update edge, so many flip-flops capture a changing decision.
     - high
     - The decision is captured by one flip-flop one clk_mod period after the
       rising fb edge, and the filter updates one period later from that flop
       alone, so a changing decision has a whole clk_mod period to resolve
       before any filter flip-flop sees it. The added period of latency is in
       the loop runs; the model will carry it.
     - ``tests/rtl/tb_update.sv`` (early is driven unknown except near the
       capture edge, and no output turns unknown) and loop run A.

Review of the range bands and the count check
---------------------------------------------

The drive bands, the count check after acquisition and the CPU plan for loop
runs A, B and C were reviewed in the same way before they were built.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The signed search always takes its last step of 1 and can end 0.95
       step slow. The integral rails, the loop slips by 0.16%, the count
       check passes with probability 0.8, and lock is declared 6.4 MHz low.
     - high
     - The search keeps the better of its last two codes, a check fails when
       the integer code touches 1 or 13, and moves the coarse code toward
       that limit, and the next check waits for re-acquisition.
     - ``tests/rtl/tb_search.sv`` (the last 200 cycles count both codes for
       100 cycles each and keep the nearer, ending within 0.72 of a step) and
       ``tests/rtl/tb_sequence.sv``. The check now fails on an integral at its
       limit or a mean code below 2 or at 13 and above, and the lock count
       sends a loop without that room back to the check (R-06). The logic
       bench starts 0.95 of a step slow and fast at every corner
       (``step_*``): each moves the coarse code and locks at a code that
       reaches the target.
   * - DR-14
     - The retiming flops have no reset and the ring is held still during
       reset, so the codes at release are whatever the flops powered up with,
       up to 5 to 8% of states above 10 GHz at ff.
     - high
     - The retiming flops reset or set asynchronously to band 0, coarse 64
       and fine code 7.
     - The 7-device flops (``retime_ff``, ``retime_ff_set``) reset with no
       clock. The start-up bench powers the register up at band 3 with coarse
       0, band 0 with coarse 127 and band 3 with coarse 127, and sees band 0,
       coarse 64 and fine 7 before release and clk_mod at the ring divided by
       8 after it, at every corner in CI (``startup.reset_code_ok``).
       ``tb/cells/div.sp`` divides by 16 at the highest frequency each
       corner's search can visit.
   * - DR-15
     - Bands 1.2 apart leave ss in band 3 near its top, with a fine unit of
       0.15 to 0.165% and dithered deterministic jitter of 11.3 to 13.3 ps.
     - high
     - Band span about 2.5, so that 4 GHz lands near the same code at every
       corner.
     - The dco bench prints the coarse step and fine unit at 4 GHz in the
       band the search picks: 0.835 and 0.116% at tt (band 1, code 41), 0.801
       and 0.110% at ss (band 3, code 57), 0.635 and 0.089% at ff (band 0,
       code 61). Loop run B judges dj_dither at every corner: 9.58, 6.12 and 9.78 ps at
       tt, ss and ff against 12 ps.
   * - DR-16
     - Separate jitter and pulse benches each characterise the ring, the
       legs add 94 devices, and CI would run 60 to 70 minutes.
     - medium
     - One loop bench characterises once and runs A, B and C side by side,
       and a smaller retiming flop wins the devices back.
     - The register has 183 devices against 255 (7 a flop), so the analog
       top stays at 583 devices with the legs. The README records the CPU
       of each run at every corner and CI's wall time.
   * - DR-17
     - A 4-period dropout in the first coarse window at ss makes the search
       step the wrong way and end 20 codes off, and in band 0 at ss clk_mod
       is too slow to sample a reference toggle divided by 2.
     - medium
     - Windows with a pause over 1.5 expected periods are repeated, a loss
       during the search restarts it from band 0, a third miss restarts the
       search once, and the crossing outside lock uses the reference divided
       by 8.
     - ``tests/rtl/tb_search.sv``: a 4-period pause in the last band window
       and in the first two coarse windows is repeated, and a 40-period loss
       raises ref_lost and restarts the search from band 0. At a ratio of 0.8
       a 4-period pause in the first band window is repeated too
       (``test_search_repeats_a_paused_window_at_low_ratio``). The logic bench drops 4 and
       40 reference periods in the band window and in a coarse window with
       the ss parameters (``drop_*_ss``): each window is repeated or the
       search restarted, and the loop locks at the right code.

Review of the bands, the model and the flow
-------------------------------------------

The built design was then read by reviewers with no part in it: the leaf
cells and SPICE levels, the logic with its timing, and the loop benches with
the model, by reading the files, the kit's design rule manual and model cards,
and small Python models, with no circuit simulation. A second reading of the
revised plan added DR-31 to DR-35. Items still open name the bench or run that
will cover them.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - The ring's main, latch and leg devices are l=40n, but ASAP7's gate
       width rule is exactly 20 nm, so the simulated ring cannot be built.
     - high
     - Every gate at 20 nm, a longer channel as two gates in series.
     - Every device in cells/ and spice/ is at 20 nm, none in series. The dco,
       start-up and loop benches judge the resized ring at every corner in
       CI (note on the ring at the kit's gate length).
   * - DR-19
     - No device carries a junction, because the symbols pass only nfin and
       l and the ASAP7 cards set no junction parameters.
     - high
     - Per-fin junction area and perimeter on every device.
     - Both device symbols and every hand-written netlist pass ASEJ, ADEJ,
       PSEJ and PDEJ per fin, so every bench sees them; the datasheet gives
       the 0.037 to 0.044 fF a fin that they add.
   * - DR-20
     - An off fine unit's plate floats, so the dithered loop applies a code
       away from the static characterisation, and the dco bench reads its
       steps inside the plates' settling.
     - high
     - No floating node in an off unit, steps read after the plates settle,
       and the loop preset from a characterisation that matches the dithered
       code.
     - The loop preset is covered: the loop bench characterises with the
       modulator and DWA running through the register and prints run B's
       ``loop.preset_error_units`` at every corner, and ``make dither_offset``
       prints the static preset's offset from the dithered code
       (``loop.dither_offset_units``; 0.0018, 0.0214 and 0.0028 unit at tt,
       ss and ff in the CI run of commit b9ea796, the last to run it). Each fine
       unit now sits behind a transmission gate with its plate held, when
       off, at the level its node has when the register switches units, and
       the dco bench's 60 ns static run prints the plates' settling (0.16 to
       0.40 ns) and lowest voltage and fails if they settle after the 0.72 ns
       dwell. The bench now reads a static run over the dithered runs' window,
       and with the coarse holders the two codes lie 0.003 unit apart at tt
       (the earlier quarter unit was the off coarse nets' creep between two
       windows, notes on holding the fine plates and the coarse switch nets).
   * - DR-21
     - Run B at 1.25 ps was preset from a 1 ps characterisation, and the
       2 ps trial of run A too, so neither started at its own ring's code.
     - high
     - Every run preset from a characterisation at its own step.
     - The loop bench runs the characterisation, the dithered runs and runs
       A, B and C at one step, 2 ps with KLU in CI, and prints
       ``loop.preset_error_units`` (run B's preset minus its mean applied
       code over the last 32 cycles) at every corner. ``make loop_fine``
       repeats it at 1.25 ps at tt (note on presets at the run's own step).
   * - DR-22
     - The search moves a code only on a miss of two counts, so 20% of ff
       starts end outside the check's reach, and a count error of one at
       every decision ends up to 4.6 steps off.
     - high
     - A count resolving a quarter clk_mod period, a one-LSB threshold and
       windows of 4 to 96 cycles.
     - The model's lock_us, worst of 8 starts: 4.44, 4.57 and 3.73 us at
       tt, ss and ff with no coarse move (``tclsh scripts/model_bench.tcl``
       on the merged search, schematic tables). The logic bench's
       ``count_plus_*`` and ``count_minus_*`` cases, one quarter wrong at
       every decision at each corner and reference, all lock. The count is
       tested in Icarus across a whole divider cycle (``tests/rtl/tb_count.sv``)
       and the transistor divider's reading by the divider bench.
   * - DR-23
     - After a band step the monitor's expected gap is the old band's, so at
       tt and 250 MHz every gap can read as a pause and the search repeats a
       window forever.
     - high
     - The gap learned again after every code change, and a watchdog over
       the whole search.
     - The logic bench's ``band_*`` cases search up to bands 1, 2 and 3 at
       200, 250 and 300 MHz with each corner's table and check that no
       window is thrown away and that every window opens a whole toggle gap
       after the last code change. ``watchdog_tt`` pauses the reference in
       every search window: the search restarts once after 4096 reference
       cycles and raises cal_fail 4096 cycles later
       (``test_watchdog_restarts_a_held_search_once_then_fails`` in Icarus).
   * - DR-24
     - One 0.8 ns clock for the whole logic puts the integral, the modulator
       and the DWA in one cycle, and three outputs leave through gates.
     - high
     - Search logic at 0.8 ns, loop registers at two periods, every output
       to the register from a flip-flop, the held sum registered.
     - The flow bench (flow.setup_slack_ns, flow.hold_slack_ns) at the slow
       and fast corners; the logic bench's check in every case that the loop
       registers hold and the unit word shows the preset's code through the
       search; ``tests/test_constraints.py`` for the exceptions;
       ``tests/test_rtl.py`` for the outputs to the retiming register, each
       driven by a flop in the synthesised netlist; ``tests/rtl/tb_latency.sv``
       for the added period; runs A, B and C with the added register (note
       on logic timing).
   * - DR-25
     - The bandwidth is computed from a Gaussian detector gain that
       overstates it, and each gear shift loads a mean that kp 1/64 walks by
       2 to 11 ps.
     - medium
     - Detector gain from the histogram of the error at the detector, a
       tracking gear of kp 1/32 and ki 1/2048, and a settling step of 256
       updates at four times those gains after every load of the integral.
     - The model bench (``tclsh scripts/model_bench.tcl``) prints
       track_bw_mhz from the histogram's gain and gear_walk_ps, the walk
       after the gear shift at lock and after the settling step, a row of the
       project's own at 2 ps (``doc/notes/tracking-bandwidth.rst``,
       ``doc/notes/gear-walk.rst``); tests ``test_histogram_gain_*`` and
       ``test_gear_walk_*``. The loop bench's run B runs at the new gear.
   * - DR-26
     - The ring's noise estimate implies a figure of merit of -166 dB,
       beyond the thermal bound of rings.
     - medium
     - The estimate checked once against a transient with seeded noise
       sources, and random jitter reported at the gear that meets track_bw.
     - ``make ring_noise`` runs the estimate and one 400 ns transient of the
       ring with seeded sources sized from the same .noise at tt (schematic,
       cells of commit fb9fd53): L(1 MHz) -89.7 and -90.1 dBc/Hz, L(10 MHz)
       -112.7 and -112.1 dBc/Hz, a figure of merit of -161.8 and -162.2 dB
       (note on ring noise against a seeded transient). The noise levels of
       the kit's cards and the random jitter at the gear that meets track_bw
       are not yet covered.
   * - DR-27
     - The model is started at the placed 40 ps while run A starts from its
       own measured error, and at ss the 73% disagreement is a few ps of
       undershoot.
     - medium
     - The model started from run A's measured first error, both undershoots
       printed.
     - The loop bench places the model's step again so that its first error
       equals run A's (``loop.err_first_ps`` and ``loop.model_err_first_ps``)
       and prints ``loop.undershoot_ps`` and ``loop.model_undershoot_ps``
       with ``loop.settle_error_pct`` at every corner
       (``test_model_starts_from_the_measured_first_error``).
   * - DR-28
     - With one switch net a bit, the coarse bank's carries step 3 to 4 LSBs
       at twice the wire load, failing band_overlap and fine_span.
     - medium
     - A bit structure whose wire load grows with its weight, a large least
       bit or redundant weights.
     - Each coarse bit is built of unit cells with their own switch net, so
       its wire grows with its weight. The dco bench at 0.30 fF
       (``make wireload``) meets band_overlap and fine_span at tt, ss and ff
       (note on wire load).
   * - DR-29
     - CI took 100 minutes, ngspice's analysis time was read as CPU, and the
       fine-unit fault reruns the whole model bench at three corners.
     - medium
     - Runs at 2 ps where the 10% rule holds, the model bench's decks as a
       pool, the longest chain first, CPU read from the process.
     - Every ngspice run is timed by ``/usr/bin/time`` and the benches print
       that CPU. The model bench runs its decks in four waves of a pool, and
       every bench but the loop bench runs at lower priority in sign-off.
       CI on a fresh clone took 2663 s (44 minutes, under the 60 aimed at)
       on the resized ring, with run A at 631 to 658 s of CPU a corner. The
       README gives each run's CPU.
   * - DR-30
     - The expected gap is measured in whole clk_mod periods, so some pauses
       are missed and ref_lost in the search comes up to 11.25 periods late.
     - medium
     - The gap learned over 16 periods with two fraction bits, a pause at
       1.375 times it plus one period.
     - ``test_monitor_learns_the_gap_and_times_pauses_and_losses``: known
       gaps give the expected gap to a quarter cycle, a gap one cycle under
       and over the threshold, and relearning after a code change. The
       logic bench stops the reference for 2 and 4 periods in the first band
       window at ratios of 0.8, 2 and 5 (``pause_*_tt``), and
       ``test_search_repeats_a_paused_window_at_low_ratio`` passes.
   * - DR-31
     - A separate noise bench would print the random-jitter figures under
       another bench's name, so the locked rows would find no figure.
     - high
     - The noise decks stay in the model bench, which runs its decks as a
       pool.
     - rj_dither, rj_stretch and rj_therm are printed by the model bench in
       every CI.
   * - DR-32
     - The code mean takes the unregistered applied code, whose path shares
       the worst path, so timing the loop registers at 1.6 ns alone still
       misses 0.8 ns.
     - high
     - The code mean joins the loop registers and takes the registered code.
     - The flow bench (flow.setup_slack_ns); ``tests/test_constraints.py``
       checks that the exceptions name the code mean and the DWA's applied
       code and not the unit word.
   * - DR-33
     - A dithered characterisation and run B at 1.25 ps make a chain of 65
       to 70 minutes, so CI passes 75.
     - high
     - Everything at 2 ps from one characterisation in CI, the 1.25 ps
       comparison a recorded make target.
     - The loop bench at 2 ps with KLU in CI and ``make loop_fine`` at
       1.25 ps, compared in the note on the loop step: with the
       transmission-gate masters the loop locks and lock_tt, dj_dither,
       preset_error and pulse_loop are met at both steps, run A's last error
       and dj_dither move by more than 10%, and at 1.25 ps the model
       comparison gives no figure, since run A's undershoot comes within
       2 ps of its band (pending row ``loop_step_figures``). The chain of characterisation,
       dithered runs and run B took about 37 minutes of wall time in CI.
   * - DR-34
     - ref_lost within 8 periods cannot hold in the search, where a loss
       shows after 4 + 4/ratio periods.
     - medium
     - 8 periods with the loop closed, 4 + 4/ratio periods in the search.
     - ref_loss in lock and acquisition is met by the logic bench (6.75
       periods). In the search (``loss_search_*_tt``) ref_lost comes 9.16 to
       13.32 periods after the last edge against 5.79 to 7.11, because a
       4-period stop must stay a pause, so a loss needs a gap over two
       expected gaps (note on the monitor at high ratios). These four cases
       are counted as misses.
   * - DR-35
     - A floating plate is pulled to -0.42 to -0.49 V on the node's next
       fall, and a holder weak enough for fine_span still leaves it below
       -0.25 V.
     - medium
     - The plate held at vdd through 0.2 to 0.44 Mohm at every corner and
       crossing, or a unit with no floating node.
     - The fine unit has no floating node. The dco bench's static run at
       every corner, and at the crossings in ``make crossings``, prints the
       lowest plate voltage, -0.006 V or above at tt, ss and ff.

Review of the device basis
--------------------------

A reviewer with no part in the work read the redrawn ring with junctions, the
fine bank behind transmission gates, the coarse unit cells, the rebuilt clock
gate and the 2 ps loop bench with the figures of the CI run of commit 2d15bc1,
and probed the dithered decks of that run. A second reader checked the
findings and the revised plan. Items still open name the bench or run that
will cover them.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-36
     - model_agreement misses at ff (35.1%): the comparison's model has an
       ideal detector while the transistor detector sits 3.2 ps off, and a
       settling time read at the first cycle inside 10 ps jumps by 20 ns for
       an undershoot 0.6 ps closer to the band.
     - high
     - The model takes the corner's measured detector offset and window, both
       errors are read about the detector's zero, and settling is the
       interpolated last exit from one band fixed for every corner, at least
       3 ps above both trajectories' limit-cycle peaks.
     - The loop bench's comparison (``tb/settle.py`` and
       ``python3 model/bench.py settle``) gives the model the offset and
       window of the bench's own detector sweep, reads both errors about the
       detector's zero and settles on the interpolated last exit from a 15 ps
       band at every corner. Its tests in ``tests/test_settle.py`` cover
       peaks within 0.2 ps of the band on either side, a slew twice as fast,
       a mirrored trajectory and missing or garbled records. The figures are
       11.2, 7.0 and 2.6% at tt, ss and ff in the CI run of commit 1d98e45 (``.ci/run`` on a fresh clone) (schematic), with
       the nearest later peak 3.3 to 7.2 ps below the band, so
       model_agreement is met.
   * - DR-37
     - Run B is not started in lock: its preset misses the applied code by
       0.066 unit at tt, because the off coarse switch nets creep between the
       characterisation and the run, and its reference is placed at zero at
       the pins, 3.2 ps from the detector's zero.
     - high
     - Off coarse switch nets held, run B's reference placed at the
       detector's measured offset, and the preset error read from the loop's
       own code word within a quarter of the tracking kp.
     - The dco bench's creep run at the 4 GHz code, 150 ns after the
       code's off bits switch off through the drivers, reads 0.0029, 0.0053
       and 0.0017 fine unit at tt, ss and ff against 1/64 (project row
       coarse_creep), with a diode-connected holder on every row and the
       drivers of bits 5 and 6 repeated (note on holding the coarse switch
       nets). The loop bench at tt on that design reads the static and
       dithered codes over one window, 0.003 unit apart
       (``loop.dither_offset_units``), and run B's preset error fell from
       0.066 to 0.025 unit. Run B's reference is now placed at the offset
       that the loop bench's own detector sweep measures, and
       ``loop.preset_error_units`` is the preset minus the loop filter's
       integral logged by the d_cosim wrapper, printed with the window's
       share of early decisions and the time-interval slope (tests in
       ``tests/test_measure.py`` on known code logs). In the CI run of commit 1d98e45 (``.ci/run`` on a fresh clone) (schematic) the preset lies -0.0029, -0.0016 and
       -0.0094 unit from the code word at tt, ss and ff, with 0.44 to 0.53
       of the decisions early and slopes of -0.022 to 0.031 ps a cycle, and
       dj_dither reads 6.62, 5.54 and 5.20 ps.
   * - DR-38
     - The fine units switch at a ring phase that moves with the corner,
       0.36 to 0.49 of the period after p2 rises at ss and 0.06 to 0.13 at
       ff, so a switching unit's node stands up to 56.7% of vdd from its
       holder's level and every dither step pushes charge through the gates.
     - high
     - Unit enables timed from a ring phase by flops that pass the reset
       code, so that each unit switches while its node stands within 10% of
       vdd of its holder's level at every corner and crossing.
     - Sixteen phase flops between the register and the unit drivers
       (``cells/phase_ff.sch``) take the enables on a pulse of p3 and p1 and
       release them on n3's fall, and pass the register's reset code while
       rst_n is low. The dco bench switches the units every clk_mod period
       through the register and the flops at the 4 GHz point and prints the
       largest distance of a switching unit's node from its holder's level,
       within 10% of vdd (project row fine_switch), and the flops' setup and
       hold (phase_setup, phase_hold): 3.19, 2.83 and 2.99% of vdd with
       setup and hold of 184 and 53, 143 and 90, and 214 and 27 ps at tt, ss
       and ff, and 1.03 and 5.08% with 164 and 63, and 188 and 52 ps at
       slow_cold and fast_hot (schematic, commit 742b791). The loop bench at tt
       reads loop.dither_offset_units at 0.003 unit, within 1/64.
   * - DR-39
     - The detector's latch inputs carry unequal loads, so it flips 3.2 ps
       from zero at tt and 2.6 to 4.0 ps at the crossings.
     - medium
     - A matching dummy gate and inverter sizes that track the latch, under
       1 ps at every corner and crossing.
     - A 1-fin dummy inverter on fbd, a first inverter of two gates in series
       with 2-fin pull-down devices, and a 16-fin tail (note on the detector
       offset). The sweep at 2 ps (schematic, ``tclsh scripts/rerun.tcl -name
       det_final -corners "tt ss ff slow_cold fast_hot" -benches
       deck:tb/cells/bbpd_sweep.sp``) reads 0.08, 0.40 and -0.66 ps at tt, ss
       and ff, and 0.82 and -0.60 ps at slow_cold and fast_hot, and the loop
       bench's own sweep reads 0.08, 0.40 and -0.66 ps in
       the CI run of commit 1d98e45 (``.ci/run`` on a fresh clone).
   * - DR-40
     - An envelope through the error's peaks still jumps by 13 ns for a
       0.1 ps change of one peak.
     - high
     - One band fixed for every corner, the last exit interpolated, the
       nearest later peak's distance printed and under 2 ps failing.
     - The same comparison and tests as DR-36. The bench prints
       settle_peak_margin_ps and leaves settle_error_pct out below 2 ps, so
       model_agreement then fails (``test_settle_command_omits_the_error_near_the_band``).
   * - DR-41
     - A 64-sample mean of the dithered units is 0.010 unit rms off, against
       a preset limit of 1/64 unit at kp 1/32.
     - high
     - The preset error read from the loop's own code word averaged over the
       window, with the share of early decisions printed.
     - ``loop.preset_error_units`` is read from the logged integral over
       run B's last 32 cycles, with run_b_early_share beside it, against
       1/128 unit, a quarter of the tracking kp of 1/32 in use. In the CI
       run of commit 3004c87 (``.ci/run`` on a fresh clone, schematic) it
       reads -0.0047, -0.0048 and -0.0061 unit at tt, ss and ff, with 0.63
       to 0.69 of the decisions early and time-interval slopes of 0.02 to
       0.07 ps a cycle.
   * - DR-42
     - Settled levels taken from the end of the dithered characterisation
       keep the coarse creep, so runs measured 92 to 217 ns later drift.
     - high
     - Off coarse switch nets held at a defined level, so that no run depends
       on a creep.
     - The dco bench's creep run at the 4 GHz code, 150 ns after the
       code's off bits switch off through the drivers, reads 0.0029, 0.0053
       and 0.0017 fine unit at tt, ss and ff against 1/64 (project row
       coarse_creep), with a diode-connected holder on every row and the
       drivers of bits 5 and 6 repeated (note on holding the coarse switch
       nets). The loop bench at tt on that design reads the static and
       dithered codes over one window, 0.003 unit apart
       (``loop.dither_offset_units``), and run B's preset error fell from
       0.066 to 0.025 unit.
   * - DR-43
     - Aiming the fine-unit fault at fine_span would leave no circuit fault
       on a model row.
     - medium
     - The fault stays aimed at lock_time, with a further circuit slip
       planted if the smaller units do not break it once lock_time passes.
     - With lock_time met, the model bench on a copy with the 0.07 fF units
       locks in 4.63, 4.83 and 4.35 us at tt, ss and ff, so
       ``fine_unit_small`` stays a listed miss. A dropped digit in the same
       capacitor (``fine_unit_digit``, 0.017 fF) breaks lock_time at tt
       (6.91 us) and is planted beside it; sign-off's fault count covers it
       (note on the model fault).
   * - DR-44
     - The drafted work was far over three hours an item.
     - medium
     - Five items in order: banks by hand with held coarse nets and the fine
       switching phase, then the detector, run B and the comparison, then
       the search and monitor, then the logic's timing, then the tracking
       gear and sign-off.
     - This work is the first of the five.
   * - DR-45
     - A reference loss in the search is flagged 9.16 to 13.32 reference
       periods after the last edge, against the specification's 8 in every
       state; a clk_mod monitor cannot meet 8 periods below a clk_mod ratio
       of about 1.
     - high
     - A loss detector for the search whose delay does not follow clk_mod.
     - The missing-edge detector on ref_b (note on the reference-loss
       detector), whose flag the logic takes straight into ref_lost (note on
       the reference loss in the search); the refloss bench (rows
       ref_loss_false_trips and ref_loss_detector_periods) at tt, ss and ff,
       the detector's mismatch samples (mismatch_failures, mismatch_margin),
       and the logic bench's loss cases at clk_mod ratios of 0.45 to 5 at
       200, 250 and 300 MHz at every corner (loss_ratio_*), in the search
       (loss_coarse_early_*, loss_coarse_late_*, loss_between_*,
       loss_search_*_tt), each judged against 8 periods in ref_loss.
   * - DR-46
     - The phase flop's master was a one-fin nmos pass whose weak high at
       slow_cold lies about 60 mV over the next trip point; 3 of 300 samples
       failed under the specified mismatch, and no clocked cell but the output
       buffer had been run under mismatch.
     - high
     - Every cell that passes or holds a level through one device run under
       mismatch at tt, ss, ff, slow_cold and fast_hot at its hardest
       condition; the phase flop's master passes a full level.
     - The mismatch bench (``scripts/mismatch_bench.tcl``, rows
       mismatch_failures and mismatch_margin) runs phase_ff, retime_ff,
       retime_ff_set, tspc_div2 and the clock gate's latch, 200 samples each
       with their clock and data drivers (note on the phase flop master, note
       on the retiming flop master).
   * - DR-47
     - A few hundred samples with no failure cannot see a 0.2% failure rate,
       clock drivers shared by 16 flops are drawn only about 19 times, and a
       d held over several openings hides a flop that needs two.
     - high
     - Each sample draws its own clock drivers; each change of d is taken in
       the first opening after it moves; each cell's margin in standard
       deviations must be at least 4.5 beside no failing sample.
     - The mismatch bench: every sample has its own clock gates and data
       stage, d changes once before the opening that must take it, and
       mismatch.margin_sigma is the least mean over spread of a held node's
       margin over its reader's trip point.
   * - DR-48
     - A level restorer on the phase flop's master must be overwritten
       through two one-fin nmos in series on every write of a 0, and a bench
       that drives d from a source tests the pass alone.
     - medium
     - The master a transmission gate with its complement clock from
       clk_master; the bench drives d through the register's real output
       stage and its wire.
     - The mismatch bench drives the phase flop's d through a retime_ff and
       the logic's output resistance; the dco bench's fine_switch,
       phase_setup and phase_hold on the transmission-gate master.
   * - DR-49
     - The reference monitor keeps the old code's expected gap and limits
       through its relearning after a code change.
     - medium
     - Every code change clears the limits with what was learned.
     - The RTL test of the monitor (tests/rtl/tb_ref_monitor.sv: the gap and
       limits cleared, a pause after a band step) and the logic bench's
       loss_after_band, loss_after_coarse and loss_one_gap.
   * - DR-50
     - A reference that stops for 20 periods every 300 holds the search
       forever, since each loss restart clears the watchdog.
     - medium
     - The watchdog runs over the whole search through loss restarts.
     - The RTL test test_watchdog_runs_through_loss_restarts and the logic
       bench's comes_and_goes_tt, _ss and _ff, a reference stopping for 20
       periods in every 300, which end in cal_fail.
   * - S-01
     - The fine bank, coarse bank, coarse cell, unit driver and clock gate
       were sheets written by a script, every device in a grid of labels.
     - style
     - Unit cells drawn by hand with the reasons for their sizes and placed
       as instance arrays, and the script removed.
     - The sheets in cells/ are drawn; the flattened dco netlist and the dco
       bench at tt were unchanged by the redraw (note on the banks drawn by
       hand).

Found in this work
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-01
     - The ring's frequency moves by a factor of 1.54 to 1.72 between tt and
       the ss (125 C, 0.665 V) and ff (-40 C, 0.735 V) corners, against the
       1.3 the plan assumed. No first cut with 127 coarse steps of at most 1%
       covers 3.2 to 4.8 GHz at both ss and ff.
     - high
     - The plan added a 2-bit drive band (DR-13 to DR-17 below). Band 3 runs
       2.41 to 2.51 times as fast as band 0 at the same code.
     - The dco bench: range_low and range_high met at tt, ss and ff.
   * - R-02
     - The acquisition gains of the first cut (kp 1, ki 1/8) leave up to
       10.7 ps of error over the last 8 of 28 cycles and a steady limit cycle
       of 9.4 ps in a first behavioural loop in Python (since removed, because
       the model now runs the RTL itself), against the 10 ps lock window of
       run A. kp 1/2 and ki 1/32 give 7.0 and 4.6 ps there.
     - medium
     - Acquisition kp 1/2 and ki 1/32, with kp doubled in runs of 16 equal
       decisions (R-06).
     - Loop run A at every corner, and the model's run A start
       (loop.settle_error_pct).
   * - R-03
     - The first-cut analog top has 583 devices against the 480 the plan
       allowed for the transistor loop run (retiming register 255, bank
       drivers 92, coarse banks 56). Run A at tt then takes about 28 minutes
       of CPU against the 30 the plan allows.
     - medium
     - The retiming flop now has 7 devices (183 in the register against 255),
       which pays for the 72 devices of the drive legs and band drivers, so
       the top stays at 583. The first 2 ps trial of run A did not lock at tt
       because it was preset from a 1 ps characterisation (DR-21). Every deck
       of the loop bench now runs at 2 ps with KLU from a characterisation at
       2 ps, and run A over 36 cycles takes well under 30 minutes of CPU a
       corner (README), so the fallback pair is not needed.
     - The loop bench prints the device count and the CPU time of each run
       (``loop.devices``, ``loop.char_cpu_s``, ``loop.run_a_cpu_s`` to
       ``loop.run_c_cpu_s``).
   * - R-04
     - Because the ring's range moves so far between corners (R-01), 4 GHz
       sits near coarse code 2 at ss and 126 at ff, and the fine unit there
       is 0.20% and 0.068% of the frequency against 0.12% at tt (loop bench
       characterisation runs at ss and ff). The loop gain of a fine unit
       then varies by a factor of 3, and with it the bang-bang limit cycle.
     - medium
     - The drive bands put 4 GHz near the same code at every corner, and the
       fine unit there is now 0.116, 0.110 and 0.089% at tt, ss and ff (dco
       bench). The model will set the gains.
     - Loop run A at every corner (lock_all): at most 5.98, 5.33 and 7.18 ps
       over the last 8 cycles at tt, ss and ff.
   * - R-05
     - At ff (-40 C) the loop decks found no operating point with a 100 Gohm
       shunt on the TSPC stages' dynamic nodes.
     - low
     - The loop decks solve a zero-length transient with a 10 Gohm shunt and
       start the real run from that solution on every node by .ic with no
       shunt, so no run carries a shunt (``loop.op_shunt_ohm`` prints the
       first run's value). The start-up bench and
       ``tb/cells/div.sp`` keep 10 Gohm at every corner because ff needs it.
     - Loop bench at ff. For the start-up bench and the divider deck one run
       each way at tt moved no figure: start_ns 0.3473 ns with and without
       the shunt, and the divider at 9.1725 GHz divided by 16.0014 both ways
       (``tclsh scripts/sim.tcl -corner tt -param band=2 tb/cells/div.sp``,
       run on a copy without the option line).
   * - R-06
     - The phase-domain model started the first-cut logic from reset at
       250 MHz: cal_fail at tt, 6.1 us at 200 and 300 MHz. The search leaves
       up to five fine units of error and a random phase, and the bang-bang
       loop rings or slips for hundreds of updates; the check moved correct
       codes and passed slipping loops.
     - high
     - A slip detector on the reference edge's quadrant in the fb period, a
       check on the integral's rest and the mean code, a kp boost in runs of
       equal decisions, a lock count that needs the decision to turn and ends
       in a miss when it cannot finish, 96 acquisition updates and shorter
       last search windows (note on acquisition, with four attempts). The
       worst of eight starts is 4.75, 4.72 and 5.73 us at tt, ss and ff, so
       lock_time at ff is on the pending list.
     - The model bench's lock_us (worst of eight start phases) at tt, ss and
       ff, and the logic bench's cold starts.
   * - R-07
     - The model puts the tracking gear (kp 1/8, ki 1/512) at a bandwidth of
       27 to 38 MHz, because the detector sees only 1.1 to 1.5 ps rms.
     - high
     - None kept. kp 1/64 met the bandwidth in the model, but loop run B then
       read 21.7 ps of dj_dither at tt, because the characterisation's preset
       is 0.15 to 0.2 unit off and so weak a gear cannot hold it (note on the
       tracking bandwidth, three attempts). kp is at least 1/2 in thermometer
       mode. track_bw is on the pending list.
     - The model bench's track_bw_mhz at every corner, loop run B.
   * - R-08
     - After the reference stopped, the integral took one more step from the
       last decision (2048 LSB in acquisition).
     - high
     - The integral takes the previous update's decision, whose edge the
       toggle has confirmed (note on the integral step).
     - The logic bench's loss cases (logic.freeze_drift_lsb).
   * - R-09
     - With the loop closed at a clk_mod ratio of 5 the monitor's fixed
       limits threw every check window away, and the sequence stalled.
     - medium
     - Closed-loop pause and loss limits follow the measured ratio (note on
       the monitor).
     - The logic bench's ``ratio_*_5_*`` cases.

   * - R-10
     - The routed logic misses its 800 ps clk_mod period by 0.731 ns at the
       flow's slow corner: the integral, the modulator with its quantiser loop
       and the DWA lie in one cycle with ripple adders.
     - high
     - The loop registers are timed at two periods and hold through the
       search, the modulator's quantiser input is held in a register, the
       held sum is registered and the status outputs leave from flops (note
       on logic timing).
     - The flow bench (``flow.setup_slack_ns``).
   * - R-11
     - With the wire load of every local net doubled, the binary coarse
       bank's carries at codes 31 to 32 and 63 to 64 step three to four LSBs,
       the band overlap falls to -1.5 and the fine span to 0.4 steps at every
       corner, and run A at ff ends 0.4 ps outside its lock band.
     - medium
     - None in this design. The layout must hold the switch nets of coarse
       bits 0 to 4 near 0.15 fF, or the bank be trimmed again from the
       extracted layout (note on wire load). The datasheet lists it as a risk
       of the layout.
     - ``make wireload``, whose figures the datasheet's wire-load table gives.
   * - R-12
     - The plan allocated 32 mW at tt and 4 GHz, 8 mW of it to the ring. The
       transistor analog top takes about 0.58 mW in lock, 0.50 mW of it in
       the ring, so the allocation says nothing about the design's margin.
     - low
     - The datasheet gives the measured split by block against the plan.
     - The power bench (``power.total_mw`` and the split by block).
   * - R-13
     - Thermometer mode's limit cycle entrains reference jitter near its tone,
       so its bandwidth reads 15 to 32 MHz against 10.
     - medium
     - None by its gains (note on thermometer mode's jitter transfer).
     - Model bench, track_bw_therm, listed as out of reach.
