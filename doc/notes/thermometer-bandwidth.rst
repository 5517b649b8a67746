Thermometer mode's jitter transfer
==================================

Thermometer mode's bandwidth (model.track_bw_therm_mhz, row track_bw_therm at
10 MHz) is the higher of two figures: the linearised bandwidth from the
detector gain of the error histogram, and the -3 dB frequency of the model
loop's jitter transfer. The model bench measures the transfer in the tracking
gear with the corner's device noise. The reference's phase is moved by a 1 ps
sine at 1 to 62.5 MHz, and the sine's component in fb's edges against the
unmoved reference grid is fitted over the last 4608 of 6144 reference cycles
(``bench.transfer_response``, ``model/transfer.py``).

The row is missed at every corner. On the parameters that ``tclsh
scripts/model_bench.tcl`` wrote at tt, ss and ff on commit 1361c7f, ``python3
model/bench.py run`` read 16.0, 15.2 and 31.8 MHz (model estimate from
schematic block benches). The linearised figures were 5.4, 5.7 and 31.8 MHz,
and the transfer peaked at 19.9, 21.2 and 12.8 dB at 10, 10 and 20 MHz.
Before this, only the linearised figure was printed, and no row judged it.

Cause
-----

In thermometer mode the applied code is the rounded sum, so the ring runs a
whole unit fast or slow of the needed frequency, about 4.8 ps of phase a
reference cycle at 4 GHz. The loop limit-cycles between the two codes around
the needed one. In the steady state the integral rests at the rounding point,
where every decision moves the code after the loop's delay of 2.25 reference
periods. The phase runs out and back at the two codes' slopes, (1 - f) and f
units a cycle for a needed fraction f. After each crossing of the detector's
zero the code turns only a delay later, so on each side the phase overshoots
for the delay and takes as long again, at f = 1/2, to come back. The cycle is
therefore shortest near f = 1/2, about four delays or 12 reference periods
with the decision's own cycle, a tone near 20 MHz at 250 MHz. A reference jitter near the tone entrains the
cycle, so a 1 ps sine comes out several times larger. At ff the needed code is
5.55 and the tone sits at 20 MHz; at tt and ss (9.79 and 5.93) the cycle's
longer leg moves it to about 10 MHz. The linearised figure misses this,
because a detector gain averages the cycle away.

The gains hardly enter. A smaller kp moves the point where the integral rests
but not the cycle around it, and a ki large enough to carry the integral
across the rounding band within the delay leaves a relay around two
integrators, which slips. The fraction that a part needs is set by its
process and target frequency, so some part lands near f = 1/2 at any corner.

Attempts
--------

Each figure below is from ``python3 model/bench.py transfer --params
build/model/CORNER/params.json --work DIR --rtl THERM_KP_SHIFT=S --rtl
TRK_KI_SHIFT=T`` on commit 17e48b8, on the parameters named above (model
estimate). The runs are in thermometer mode alone, so TRK_KI_SHIFT sets that
mode's ki. kp 1/64 also needs TRK_KP_SHIFT=6, since THERM_KP_SHIFT is a floor
on kp. dj_therm is the noiseless deterministic jitter over the last 32 of 4096
cycles.

1. Inside the logic bench's dead-zone bound of 3/8 unit (kp 1/2 to 1/8).
2. A stronger proportional step (kp 1, a swing of two units) and a loop
   without an integral (ki 2^-15).
3. Beyond the bound (kp 1/16 to 1/64) with the tracking ki and with a quarter
   of it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - kp, ki
     - -3 dB at tt, ss, ff
     - dj_therm at tt, ss, ff
   * - present
     - 1/2, 1/2048
     - 16.0, 15.2, 31.6 MHz
     - 30.4, 24.7, 13.5 ps
   * - 1
     - 1/2, 1/256
     - 16.0, 14.8, 30.3 MHz
     - 31.1, 26.0, 14.3 ps
   * - 1
     - 1/4, 1/32
     - 20.4, 15.9, 30.1 MHz
     - 22.8, 27.2, 14.3 ps
   * - 1
     - 1/4, 1/256
     - 21.4, 5.2, 30.3 MHz
     - 19.5, 8.7, 14.3 ps
   * - 1
     - 1/4, 1/2048
     - 18.5, 7.0, 30.9 MHz
     - 22.8, 19.5, 14.8 ps
   * - 1
     - 1/8, 1/32
     - 21.9, 11.5, 30.8 MHz
     - 19.5, 25.4, 14.8 ps
   * - 1
     - 1/8, 1/256
     - 15.1, 5.3, 30.1 MHz
     - 22.8, 23.3, 14.3 ps
   * - 1
     - 1/8, 1/2048
     - 20.3, 6.5, 29.8 MHz
     - 22.8, 8.7, 14.8 ps
   * - 2
     - 1, 1/256
     - 25.0, 29.8, 43.3 MHz
     - 31.4, 24.9, 40.6 ps
   * - 2
     - 1, 1/2048
     - 19.4, 31.1, 40.7 MHz
     - 31.4, 24.9, 40.8 ps
   * - 2
     - 1/2, 2^-15
     - 35.7, 14.1, 31.6 MHz
     - 11.4, 24.7, 13.5 ps
   * - 3
     - 1/16, 1/2048
     - 18.1, 7.4, 30.6 MHz
     - 19.5, 8.7, 15.4 ps
   * - 3
     - 1/32, 1/2048
     - 22.5, 4.7, 30.1 MHz
     - 19.5, 22.4, 14.8 ps
   * - 3
     - 1/64, 1/2048
     - 17.7, 4.7, 29.7 MHz
     - 19.0, 8.7, 14.8 ps
   * - 3
     - 1/32, 1/8192
     - none at tt, 14.0, 30.4 MHz
     - none at tt, 8.7, 14.3 ps
   * - 3
     - 1/64, 1/8192
     - none at tt, 14.7, 29.0 MHz
     - none at tt, 23.3, 14.3 ps

At ki 1/8192 the loop at tt is still pulling in through its dead zone from the
start, so the transfer stays above -3 dB up to 62.5 MHz and the command gives
no figure. At ff every setting peaks by 12 to 13 dB at 20 MHz (22 dB at 14 MHz
with kp 1), and no setting reads under 29 MHz there.

kp 1/8 with ki 1/2048 is the best setting inside the bound, 29.8 MHz at ff
against the present 31.6 MHz, and it lowers dj_therm at tt and ss. With it
the logic bench's switch case fails at tt (``python3 tb/logic/bench.py --only
switch`` on a copy of commit 17e48b8 with THERM_KP_SHIFT set to 3): after 128
cycles in thermometer mode the phase stood 94.5 ps off, and the switch back to
dithered mode left a peak of 218.4 ps against its bound of 24.8 ps. A switch
loads the integral with the mean code, and with kp 1/8 that load can leave it
inside the rounding's dead zone of 3/8 unit, where the code sticks while the
tracking ki walks the integral out.

Result
------

No setting of thermometer mode's gains meets 10 MHz at ff, and the best one
that keeps the dead zone inside its bound is 6% under the present figure and
fails the logic bench. Thermometer mode keeps kp 1/2 and the tracking ki, and
track_bw_therm stays on the pending list as out of reach with its figure.
Under 10 MHz at f = 1/2 the tone would have to sit near 5 MHz, which needs a
loop delay about four times longer and a limit cycle four times larger, or a
step finer than a unit, which is what dithered mode gives.
