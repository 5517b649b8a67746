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
left CI: ``make loop_therm CORNER=...`` runs it alone. Its figures in the
README come from that CI run's logs at ss and ff, and at tt from ``make
loop_therm CORNER=tt`` on commit ec3be19, where the target took 183 s of
CPU for the static pairs, 1374 s for the dithered pair, 76 s for the
detector sweep, 62 s for the first fb edge and 1193 s for run D, whose run
took 1206 s of wall time beside ``make loop_fine``.

Wall time of earlier CI runs
----------------------------

The README gives the last CI run's times. The earlier runs, each ``.ci/run``
on a fresh clone with 8 cores, were these:

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Commit
     - Wall time
     - What the run showed
   * - 31686c1
     - 4469 s
     - 3536 s on the benches and 931 s on the faults, SIGNOFF OPEN with 36 of
       37 rows and 4 of 5 faults, every figure the same as in the run of
       abc3413 on the same benches and cells; the ngspice processes took
       25078 s of CPU on the benches and 6378 s on the faults (runs A and B
       1050 to 1159 s each, the dithered pair 1331 to 1428 s a corner), and
       the tests 2327 s of wall time at the lower priority; the last run, in
       the README.
   * - abc3413
     - 5126 s
     - 4026 s on the benches and 1098 s on the faults, SIGNOFF OPEN with 36 of
       37 rows and 4 of 5 faults, every figure the same as in the run of
       731f18d; each ngspice process took 20 to 30% more CPU for the same deck
       (run A at tt 1456 s against 1158 s, the dithered pair 1430 s against
       1167 s).
   * - 731f18d
     - 4174 s
     - an earlier state of the change that brought the mismatch bench and the
       transmission-gate masters, which did not land (its commits were not
       kept); 3384 s on the benches and 788 s on the faults, SIGNOFF OPEN with
       36 of 37 rows and 4 of 5 faults, with the mismatch bench (about 22 CPU
       minutes over its three corners) and the 43 devices of the masters in
       every ring and loop deck.
   * - 51a3b73
     - 4136 s
     - 3097 s on the benches and 1037 s on the planted faults, with the tests
       beside them (614 passed), SIGNOFF OPEN with 34 of 35 rows and 4 of 5
       faults. The loop runs took 1100 to 1220 s of CPU each where the same
       decks took 825 to 902 s in the run of commit e7658a9, run A giving the
       same figures to every digit, so most of the added time was the
       machine's. The tests took 2044 s of wall time at ``nice -n 10`` beside
       the benches; alone they take about 2 minutes (``pytest --durations``
       on commit c0e92c3: 119 s, the slowest test 14.6 s).
   * - 3004c87
     - stopped
     - run D still in the loop bench and other runs sharing the machine; the
       benches alone took 5184 s, which is why run D left CI (above).
   * - e7658a9
     - 3218 s
     - 2483 s on the benches and 733 s on the faults.
   * - b9ea796
     - 3250 s on the benches
     - the loop bench's static run beside the dithered pair then left CI
       (``make dither_offset``, about 500 s of CPU a corner), and the routed
       flow now closes timing in 1390 s in CI where it had spent 2315 s
       repairing the modulator's path.
   * - 2d4d0fd
     - 4547 s
     - the landing CI passed on the landing machine in about 76 minutes, over
       the 75 allowed, which is why that time was cut; the flow then started
       with every other bench and ended after 23 minutes.
   * - 1d98e45
     - 3883 s
     - with one fault fewer.
   * - b7f1ae0
     - 3367 s
     - in a later run every ngspice process took 10 to 30% more CPU for the
       same decks, so the wall time moves with the machine by about that much.
   * - 8465f76
     - stopped
     - ``signoff run`` starts as many commands as it is given cores, so with
       the default of 8 the flow began only after 38 minutes, and the run was
       on course for about 80 minutes. CI has since called ``signoff run`` with
       as many slots as there are bench commands, and the priorities decide
       the cores.
   * - e750423
     - failed after 4472 s
     - the power bench, then at ``nice -n 10``, was starved past its
       55-minute time-out (note on the power bench's time-out).
   * - 9ae2fd8
     - over 7200 s
     - its spec phase alone took 6116 s; its logs were not kept, so the cause
       is not known beyond the flow's late start.

CPU under a loaded machine
--------------------------

The detector's sweep deck of the loop bench took 64.5 s of CPU alone, 63 to
68 s with six copies running beside two other ngspice processes, and 68.9 s
on average with fourteen copies beside those two (twice as many processes as
cores), so running more processes than cores costs about 7% more CPU for the
same deck (deck from the CI run of commit 51a3b73 at tt, run on this machine
while writing this note). The same deck took 95.7 s in the CI run of commit
3004c87, which shared the machine with other runs, so the larger swings come
from the machine rather than from the number of processes.

What CI time can be cut
-----------------------

The tests took 36 minutes of wall time in CI only because they run at the
lower priority beside the benches; alone they take about 2 minutes and run
no ngspice, so no bench work can be moved out of them. The loop bench's
dithered pair, 72 ns each and about 1100 s of CPU a corner, was cut in length
on the records of the CI run of commit 51a3b73 and measured again: ending at
36, 42, 48, 54 and 60 ns instead of 72 ns, the preset moved by 14 to 17, 3 to
23, 3 to 8, 3 to 10 and 3 to 6 thousandths of a unit at tt, ss and ff, where
preset_error had 0.0017 to 0.0031 unit left of its 1/128, and starting the
fit at 2 to 8 ns instead of 12 ns moved it by up to 0.014 unit, so the pair
keeps its length. On the same records run A settles inside the 10 ps lock
band from cycle 22, 27 and 13 at tt, ss and ff, so ss needs 35 of the 36
cycles for its last 8 to hold lock, and the 36 stay. Run C's pulses lay
between 49.25% and 49.92% throughout, and none of the last three of its 12
cycles was shorter than before, so run C now runs 9 cycles, 3 after the mode
switch (about 100 s of CPU a corner). CI therefore stays over the 60 minutes
aimed at, and the item is on the pending list.

Where the CPU goes, and what the solver can do
----------------------------------------------

Measured on this change's tree while it was written, each run alone unless
it says otherwise:

- A 2 ns copy of the loop bench's characterisation deck at tt (the analog top,
  846 devices, 2 ps, KLU) spent 13.3 of its 14.5 s of analysis loading the
  devices, took 3.2 Newton iterations a time point, and took every point at
  the maximum step (1014 points). reltol at 2e-3 and 3e-3, vntol at 1e-5 and
  abstol at 1e-10 each left the iterations within 2.6% of the defaults', with
  no less CPU, and the kit's BSIM-CMG compiled again by OpenVAF for this
  machine's processor ran 2.6% slower than the kit's own. No solver setting
  shortens a bench; only fewer simulated device-picoseconds do.
- ``perf record`` on a 0.8 ns copy of the model bench's ring start deck
  at tt (the dco with its loads, 1 ps, run alone on commit ec3be19) put 67%
  of the samples in the kit's BSIM-CMG model (``bsimcmg.osdi``, 61% in its
  evaluation), 20% in the maths library's pow, log and exp that the model
  calls, and 11% in ngspice itself, so the device count and the simulated
  time set the CPU.
- The 2 ns characterisation deck took 14.5 s of CPU alone, 14.7 s each with three copies at
  once, 17.2 s with five, 19.3 s with eight, and 17.2 s each with sixteen
  (33.6 s of wall time) on the eight cores. Eight busy cores give about six to
  six and a half times one core alone, and running more processes than cores
  costs nothing more, so a CI run's wall time is about its whole CPU over six
  and a half, and neither the order nor the priority of the benches shortens
  it.
- CPU at tt: the loop bench's characterisation 1338 s (static pairs 127,
  dithered pair 1092, detector sweep 60, first fb edge 58), the dco bench
  1221 s (tuning decks 480, creep run 628, phase run 71, steps 31), the model
  bench 788 s (tuning 292, detector 63, noise 367, and 45 s of wall time for
  the model), the mismatch bench 269 s. The model bench runs nine times in a
  CI run, at the three corners and again at each for both fine-unit faults,
  whose row is the model's lock_time, so its 788 s weigh about a fifth of the
  whole run.
- lock_time's figure is model.lock_us in the locked limits, so the model
  bench's acquisition part cannot become a shorter bench of its own for the
  faults to rerun.
- Attempt: the ring's 16 kicks 2 periods apart instead of 3 would shorten the
  model bench's three kick runs from 13.6 to 9.6 ns, about 90 s of CPU a run
  of the bench. At tt the bench's own check then stopped it: p1's edges still
  moved 7.9 fs rms before the next kick (``tclsh scripts/model_bench.tcl
  -corner tt`` on a copy with ``kick_spacing 2``), so the kicks stay 3
  periods apart.

Against the plan
----------------

The plan's budget for the whole of CI is about 6 CPU hours, with the loop
deck at 583 devices. The analog top now holds 846: the dco 500 (ring stages
96, phase flops 128, unit drivers 64, fine units 48, coarse bank and bit
drivers 136, band drivers and start 12, the master clock's inverter and the
rest 16), the retiming register 208, the divider 66, the detector 28, the
reference buffer 12, the clock gate 20 and the output buffer 12, counted from
the netlists of the loop bench's run folder. A loop deck's CPU follows its
device count, and the ngspice processes of the run of commit abc3413 took
36476 s of CPU, about 10 hours (28903 s on the benches, 7573 s on the
faults), and those of the run of commit 31686c1, on the same benches and
cells, 31456 s (25078 and 6378 s), summed from their ``.cpu`` files. CI
therefore stays over the 60 minutes aimed at while every row is run at every
corner in it: 74.5 minutes in the run of commit 31686c1, just inside the 75
allowed, and 85 minutes in the run of commit abc3413, when the machine ran each deck 15 to 30% slower; the CPU of
the same deck moves that much from run to run. The item is on the pending list, with three attempts: run C cut from 12
to 9 cycles (above), the solver's settings and the kick spacing (this
section).

With the reference-loss detector
--------------------------------

The CI run of commit b1c5439 (``.ci/run`` on a fresh clone, 8 cores, nothing
else running) took 6025 s, 100 minutes: 4651 s on the benches and 1372 s on
the faults. Its ngspice processes took 32785 s of CPU on the benches (loop
16695, dco 5084, model 3704, mismatch 3138, output 2256, start-up 897,
divider 487, power 457, refloss 66 s) and 9266 s on the faults, summed from
the ``.cpu`` files of its run folder, against 25078 and 6378 s in the run of
commit 31686c1. The detector adds a deck of 200 samples to the mismatch bench
at five points (271 to 295 s of CPU each), its own bench at three corners
(about 22 s each) and a 300 MHz deck to each of the nine model bench runs
(about 9 s each), about 1600 s in all, and its 20 devices raise the analog top
from 846 to 866 devices, about 2.4% of the loop bench's CPU. The dco bench's
decks, which the detector does not touch, took 5084 s against the 3600 to
4500 s of earlier runs, so most of the rise is the machine's, as in the run of
commit abc3413. CI is over the 75 minutes allowed in this run, and the item
stays on the pending list.

With thermometer mode's jitter transfer
---------------------------------------

The CI run of commit 4538ce4 (``.ci/run`` on a fresh clone, 8 cores, nothing
else running) took 5236 s, 87 minutes: 4122 s on the benches and 1112 s on the
faults. Its ngspice processes took 29096 s of CPU on the benches (loop 14470,
dco 4702, model 3273, mismatch 2792, output 2028, start-up 853, power 456,
divider 447, refloss 73 s) and 7136 s on the faults, summed from the ``.cpu``
files of its run folder, against 32785 and 9266 s on the same decks in the run
of commit b1c5439, so that run's rise was the machine's. The model bench now
measures thermometer mode's jitter transfer, eleven runs of the RTL around the
model of 6144 reference cycles each, and its runs around the RTL took 130 to
136 s of wall time a corner in CI. Outside CI, on one machine with little
else running, the same runs at tt took 52 s without the transfer (``tclsh
scripts/model_bench.tcl -corner tt`` on the tree of commit 1361c7f) and 106 s
with it (``python3 model/bench.py run`` on those parameters with the code of
commit a680976). CI is still over the 70 minutes allowed, and the item stays on the
pending list.
