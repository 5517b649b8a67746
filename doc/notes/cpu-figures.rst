CPU figures of the benches
==========================

The benches printed ngspice's "Total analysis time" as their CPU. That figure
follows the wall clock, so a run that shared the cores in CI read up to twice
its CPU, and a deck that runs several analyses from its control section
printed only the last one: the model bench gave the detector sweep 2 to 7 s,
where the process takes 108 s (``tclsh scripts/model_bench.tcl -corner tt``,
``detector_cpu_s``).

Fix: every ngspice run of the benches is started under ``/usr/bin/time``, which
writes the process's user and system time to ``NAME.cpu`` beside its log
(``ngspice_command`` and ``process_cpu`` in ``scripts/corners.tcl``), and a
run without that file fails its bench. The CPU figures of the README come from
these files. The logic that d_cosim loads runs inside the ngspice process, so
its share is counted too.

KLU in the transient benches
----------------------------

Every transient deck of the benches now runs with ``.options klu``, the .noise
decks of the model bench excepted, since KLU breaks .noise. Each bench was run
once at tt with KLU and set against its last figures without it (the README's
figures before this change, from the sign-off run of commit 671fbc0):

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Without KLU
     - With KLU
   * - dco: f_low, f_high, band_overlap, fine_span, unit at 4 GHz
     - 1.69, 10.84 GHz, 0.359, 1.560, 0.116%
     - 1.691, 10.838 GHz, 0.358, 1.558, 0.116%
   * - start-up: started, slowest first edge, reset code
     - 1, 0.347 ns, 1
     - 1, 0.3473 ns, 1
   * - output: pulse_gate, duty_low, duty_high
     - 49.3, 48.99, 50.16%
     - 49.28, 48.99, 50.16%
   * - model: lock_us, rj_dither, track_bw, spur
     - 4.75 us, 0.90 ps, 38.4 MHz, -61.0 dBc
     - 4.747 us, 0.901 ps, 38.4 MHz, -60.97 dBc
   * - power (now at 2 ps, from 1.25 ps)
     - 0.7918 mW
     - 0.7920 mW

No figure moves by more than 0.3%, the dco bench's band overlap and fine span
by the most. With KLU the dco bench took 349 s of ngspice CPU and the start-up
bench 152 s (``tclsh scripts/dco_bench.tcl -corner tt`` and
``tclsh scripts/startup_bench.tcl -corner tt``, each run once beside the loop
bench's runs).

Run D in CI
-----------

Run D, run B's twin in thermometer mode, first ran inside the loop bench in
CI beside runs A, B and C. In the CI run of commit 3004c87 its three runs
took 1403, 1328 and 1445 s of ngspice CPU, about 70 CPU minutes in all, and
the spec phase took 5184 s. That run shared the machine with ``make
loop_fine`` for its first 20 minutes and with a doubled-wire-load rerun for
25 minutes near its end, so its wall time overstates a run alone, but the
added CPU alone puts a whole run at about 70 minutes on 8 cores, past the 60
aimed at and close to the 75 allowed. The run was stopped in its faults phase
once the spec phase had given every figure. Run D's figure has no row, so it
left CI: ``make loop_therm CORNER=...`` runs it alone, and its figures in the
README come from that CI run's logs.
