Tracking bandwidth of a quiet bang-bang loop
============================================

The tracking gear is kp 1/32 and ki 1/2048 unit. The model puts its bandwidth
at 5.7 MHz at tt on the parameters of the model bench at tt on the tree of
commit 12a054d (``make model``), and the CI run named in the README gives the
figure at every corner.

Cause of the earlier miss
-------------------------

With kp 1/8 and ki 1/512 the model bench read 31.0, 28.2 and 28.1 MHz at tt,
ss and ff (CI run of commit e7658a9) against the specification's limit of
10 MHz. The detector gain of a bang-bang loop is twice the density of the
timing error at the detector's threshold, and the model took that density
from a Gaussian of the rms error, which includes the error's mean. Once the
detector's offset was centred within 1 ps, the rms error at the detector fell
to about 1.4 ps, the Gaussian gain rose with it, and a proportional step of
1/8 unit (0.58 ps a reference cycle) put the loop far over the limit.

Fix
---

The model now reads the gain from the histogram of the phase error at the
detector in its tracking run with device noise (4096 reference cycles, the
first quarter left out): twice the share of errors within 0.125 ps of the
detector's offset over the 0.25 ps bin (``noise.histogram_gain``). The
linearised loop takes that gain directly. With device noise the histogram's
gain is within 5% of the Gaussian one in dithered mode at tt (0.954), because
the ring's noise fills in the limit cycle; without noise it is 6 to 10% lower,
and in thermometer mode, where the loop limit-cycles across a whole unit, it
is about a third lower. The bench prints both, so the difference stays
visible.

The gear was set in the model with these gains. Each case below was run with
the same noise and 4000 reference cycles, on the model bench's parameters at
tt and, for ss and ff, on the logic bench's parameter sets with tt's noise
(model estimate):

.. list-table::
   :header-rows: 1

   * - kp, ki
     - tt
     - ss
     - ff
   * - 1/8, 1/512
     - 31.5 MHz
     -
     -
   * - 1/32, 1/2048
     - 6.2 MHz
     - 6.0 MHz
     - 6.3 MHz
   * - 1/64, 1/8192
     - 2.4 MHz
     -
     -

kp 1/32 and ki 1/2048 lands inside the plan's 3 to 7 MHz at each corner, so
no third tracking gear is needed.

Earlier attempts
----------------

Three attempts on the earlier ring, with the Gaussian gain, are kept for the
record. Attempt 1 (model, noiseless): kp 1/32 and ki 1/2048 gave 13.8 MHz, kp
1/64 and ki 1/4096 gave 5.5 MHz, kp 1/128 and ki 1/16384 gave 2.3 MHz.
Attempt 2 (model): kp 1/64 from the first update and a start 0.1 unit from
the needed code gave 12 to 14 ps of deterministic jitter over the last 32 of
36 cycles. Attempt 3 (transistors at tt): kp 1/64 with 256 settling updates at
kp 1/8, and run B 40 cycles long, read 21.7 ps, because the characterisation's
static preset lay 0.15 to 0.2 unit above the dithered loop's code. Run B now
starts from a dithered characterisation at its own step and at the detector's
offset, within a hundredth of a unit of the loop's code word, which is what a
weak gear needs.
