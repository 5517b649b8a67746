Tracking bandwidth of a quiet bang-bang loop
============================================

The model put the first-cut tracking gear (kp 1/8, ki 1/512) at a bandwidth
of 35 to 45 MHz, against the specification's limit of 10 MHz.

Cause: the detector gain of a bang-bang loop is sqrt(2/pi) over the rms
timing error at its input, and the model finds only 0.6 to 1.4 ps there in
the dithered tracking gear (the modulator's dither, device noise and the limit
cycle together). A proportional step of 1/8 unit moves the phase by 0.58 ps a
reference cycle, so the linearised loop gain per cycle is about 0.2.

Fix: the tracking gear uses kp 1/64 and ki 1/4096 (register 6 resets to 0xC6),
which puts the bandwidth at 2 to 5 MHz. Such a weak proportional term cannot
hold the phase against the error of the mean code that the gear shift loads
(a tenth of a unit drifts the phase by 0.46 ps a cycle against 0.07 ps of
correction), so the tracking gear starts with settling gains of kp 1/8 and
ki 1/512 for its first 256 updates. In thermometer mode the rounded code moves
only when the sum crosses a half unit, so there kp is never below 1/2.

Loop run B starts in lock in the tracking gear from the characterisation's
code, whose error is a few hundredths of a unit, and from a reference placed at
zero error, while the detector balances a few ps away from it. The run
therefore starts with 8 updates of the settling gains (SETTLE_START) and runs
40 reference cycles, so that its last 32 are in the tracking gear's own gains.
In the model a preset error of 0.1 unit with the tracking gains from the first
update gave 12 to 14 ps of deterministic jitter, and 8 settling updates do not
remove an error of that size, so run B's figure depends on the
characterisation's accuracy.
