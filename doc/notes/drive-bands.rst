Drive bands of the ring
=======================

Every inverter of the four ring stages has two switched drive legs. A leg is an
input device of 40 nm length in parallel with the main device, in series with a
minimum-length switch next to the rail, on both the pull-up and the pull-down
side. The b0 legs have 7 fins and the b1 legs 20, beside main inverters of 14
fins and a latch of 5. Band 0, with both legs idle, is the slowest. An idle leg
still loads the ring node with its drain and the previous node with its gate,
and that load is part of the fixed load. The band drivers (``band_drv``, two
inverters for each bit) give the switches both polarities. The legs and drivers
add 72 devices to the ring, which now has 272 with its banks and drivers.

What sized the legs
-------------------

The band must move the whole coarse range by the corner spread at a fixed code,
about 1.6 from tt to either extreme corner, so that 4 GHz falls near code 64 in
band 3 at ss, in band 0 at ff and in a middle band at tt. Two binary legs add
their currents, so the bands cannot be spaced by equal ratios, and the ratio
from band 2 to band 3 is the smallest. With 7 and 20 fins the ratios at code 64 are 1.37, 1.52 and 1.18
at tt (2.47 from band 0 to band 3), 2.51 overall at ss and 2.41 at ff.

Three limits then set the absolute level, which the fixed capacitance sets
(5.99 fF on each node, 5.21 fF on p1 and n1):

* At ff the band above band 0 must not exceed about 5.4 GHz at code 64, since
  the band search stops in it and code 0 of that band is at most 10 GHz, the
  divider's limit. This bounds the first ratio as well.
* At tt band 2 must reach 4.8 GHz at code 64, or the search would go on to
  band 3, whose code 0 is above 10 GHz.
* The coarse step at 4 GHz must stay within 0.6 to 0.9% in the band that the
  search picks at each corner. The step is proportional to the frequency within
  a band, so 4 GHz must fall within about 0.85 to 1.25 times the frequency at
  code 64 of the picked band.

The coarse bank was scaled to the new fixed load so that the range from code
127 to code 0 is about 2.65 at tt. Device capacitance does not follow the
corner's capacitor scale, so the range is 2.9 at ss and only 2.26 at ff in band
3, the least of any band and corner.

Start-up in band 3
------------------

With the legs in place the ring did not start from one of its two static
states in band 3 at any corner: the 16-fin pull devices of ``dco_start`` held
p2 at only 0.19 V against the stage 2 drive of 41 fins, and the ring rested.
Band 0 still started. The pull devices are now 40 fins and the reset inverter 2
fins. During reset p2 is now 0.3 V above n2 in band 3 and 0.55 V in band 0,
and the ring starts from both static states in both bands at tt, ss and ff
(``tb/cells/dco_start.sp`` and ``tb/cells/dco_start_flip.sp`` with
``-param band=3``), its first edge 0.1 to 0.25 ns after release in band 3.

Coarse weights across the bands
-------------------------------

The carries were measured as the step from code 2^j - 1 to 2^j in units of the
bit 0 step, through the bank drivers, in bands 0 and 3 at tt, ss and ff. The
corners moved them little (within 0.04 of a step), but the band did. With the
first switch sizes (one fin on bits 0 and 1) bit 1 lost 9% of its weight in
band 3 against band 0, and the carry at code 32 rose to 1.85 steps in band 3,
where the overlap would fall below zero. Bit 1 had the largest product of
switch resistance and capacitance, and a bit that cannot charge fully in a fast
edge switches less than its capacitor.

The switch fins now follow the capacitance (1, 2, 3, 6, 12, 23 and 45 fins),
which makes bits 1 to 6 lose the same share in a fast band. Bit 0 still loses
more than the others, about 3.5% from band 0 to band 3, because its wire and
junction load is the largest share of its capacitor. Bits 1 to 6 were trimmed to
be binary among themselves, and bit 0 was made about 8% heavier than half of bit
1. Every carry from code 2^j - 1 to 2^j then lies between 0.81 and 1.07 bit-0
steps in all four bands at tt, ss and ff, the lowest in band 0 at ff and the
highest in band 3 at ss. The fine unit has the same switch as bit 0 and a
similar capacitor, so the fine range follows bit 0 from band to band, and 12
units span about 1.55 of its steps.

Because bits 1 to 6 are a few percent light against bit 0, the mean coarse step
near 4 GHz is about 7% below the bit 0 step, and the fine unit comes to the
step divided by 7.2 rather than 7.8. A smaller unit would meet the 7.8 but take
the overlap at the carries of band 3 towards 0.28, so the margin on the overlap
was kept.

Settling after a code change
----------------------------

A coarse bit switched off leaves its switch node floating. The node starts at
ground and is pumped up by the ring through the off switch over several
nanoseconds, while the ring runs up to 0.25% fast and then slows. The tuning
bench therefore settles for 1.25 periods after every change, and visits the
codes from the top down, so that the lower code of each pair is reached by
switching its largest bit off and the overlap reads low rather than high.

Time step at ff
---------------

At ff, band 0 aborted with "timestep too small" at node b0 for maximum steps of
3 and 4 ps, and ran at 2 ps. The bench uses 2 ps in bands 0 to 2 and 1.5 ps in
band 3.

Results
-------

``scripts/dco_bench.tcl`` run by signoff, schematic, with the first divider
stage and the two output pre-buffers as load. The band and code are those that
the search picks for 4 GHz (the band whose code 64 lies nearest 4 GHz), and the
highest visited frequency is code 0 at fine code 7 in the first band whose code
64 reaches 4.8 GHz.

=============================  ======  ======  ======  =============
Figure                         tt      ss      ff      Target
=============================  ======  ======  ======  =============
f_low_ghz                      1.69    1.01    2.81    at most 3.05 at ff
f_high_ghz                     10.84   7.29    15.37   at least 5.04 at ss
band_overlap                   0.359   0.353   0.360   at least 0.25
fine_span_steps                1.560   1.546   1.562   at least 1.25
band and code for 4 GHz        1, 41   3, 57   0, 61
step_4g_pct                    0.835   0.801   0.635   0.6 to 0.9
unit_4g_pct                    0.116   0.110   0.089   0.08 to 0.115
highest visited (GHz)          9.16    7.22    8.80    at most 10
range, code 127 to 0, least    2.60    2.88    2.26    at least 2.2
=============================  ======  ======  ======  =============

The unit at tt is just over the plan's 0.115% for the reason given above. The
runs took 618, 547 and 571 s of CPU at tt, ss and ff, with a settle of 1.5
periods and a first settle of 3. Both were then shortened to 1.25 and 2 periods,
and a run at tt gave the same figures within 0.002 (overlap 0.358, span 1.558,
step 0.834%, unit 0.116%) in 517 s.

Frequency at fine code 7 in GHz, code 64 and code 0:

====  ============  ============  ============
Band  tt            ss            ff
====  ============  ============  ============
0     2.45, 4.47    1.50, 2.92    3.93, 6.51
1     3.37, 6.09    2.08, 4.02    5.34, 8.80
2     5.12, 9.16    3.19, 6.13    8.04, 13.07
3     6.05, 10.74   3.78, 7.22    9.47, 15.26
====  ============  ============  ============
