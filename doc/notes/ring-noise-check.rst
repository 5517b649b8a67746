Ring noise against a seeded transient
=====================================

The phase-domain model takes the ring's time noise from an impulse sensitivity
and the device noise. Sixteen charge kicks of 0.3 fC on p1 and on p2 give the
ISF, and .noise with every ring node held at 16 bias points of the cycle gives
the short-circuit noise current of each node, fitted as a white level and a 1/f
part. The cycle averages give c_white and c_flicker of the excess time,
``S_x(f) = c_white/f^2 + c_flicker/f^3``. The estimate was checked once against
a transient of the same free-running ring with seeded noise sources sized from
the same .noise.

The check
---------

``make ring_noise`` runs the estimate at tt at the point that the model bench
picks for 4 GHz (band 1, coarse 53, fine 9) and then one transient of the same
ring deck, with its drivers, banks and output loads and the dco's supply on a
source of its own. Every ring node takes three current sources, each a seeded
waveform multiplied by a table over the cycle. The white source is a Gaussian
sequence 5 ps apart, scaled so that its density equals the node's white level
at each phase. The flicker sources are two random-phase sums of sines with a
density of exactly 1/f from 2.5 MHz up to f0/8, one for the half cycle around
the node's rising crossing and one for the other half. They stand for the
pull-up and pull-down devices, which the estimate takes as independent through
its two ISF lobes. The phase of the cycle is read from the differential pairs
p1-n1 and p3-n3. The six nodes without a .noise of their own take the noise of
the node that stands for them in the estimate, one lag later.

Every source is a B source of time. A trrandom source or a pwl source sets a
breakpoint at each step, and where two of them nearly met, ngspice stopped with
timestep too small at the 100 ps points of the flicker waveform or at the run's
end. They cost nothing over the ring itself: the seeded run took 4.4 ms of CPU
a simulated picosecond, and the noiseless 13.8 ns run of the same 293 devices
in the same bench 5.4 ms.

That cost sets the length. 400 ns took 29 minutes of CPU, and 38 minutes in an
earlier run of the same deck on a busier machine, under the hour that one run
may take. Its 1581 rising edges after a 5 ns settling time resolve the period
deviations from 7.6 MHz to 2 GHz, where white noise gives a flat density of ``4
pi^2 c_white/f0^2``. At its own level the flicker would stand out of that only
below about 1.2 MHz, so its sources are scaled by 10 in amplitude, which moves
its corner to about 120 MHz, and the fit divides c_flicker by 100 again. Even
scaled, the flicker moves about 0.06 fC in a half cycle, below the 0.3 fC kicks
whose response the estimate found linear. The fit weights each band of the
periodogram by its count of bins and gives the standard deviation of both
coefficients. L(f) at 1 and 10 MHz follows from them, and the figure of merit
takes the dco's supply power from the same transient.

Results
-------

Both columns are from the schematic, from ``make ring_noise`` at commit
3d6a91f, whose ring was the first 20 nm resize, before the ring and its banks
were doubled and the fine units put behind transmission gates. The check has
not yet been run on the present ring.

.. list-table::
   :header-rows: 1

   * - Figure
     - ISF estimate
     - Seeded transient
   * - Frequency
     - 4.0028 GHz
     - 4.0040 GHz
   * - c_white
     - 3.07e-18
     - 3.73e-18, sigma 0.20e-18
   * - c_flicker
     - 3.83e-12
     - 2.07e-12, sigma 0.75e-12
   * - L(1 MHz)
     - -86.61 dBc/Hz
     - -87.36 dBc/Hz, sigma 0.54 dB
   * - L(10 MHz)
     - -109.61 dBc/Hz
     - -109.04 dBc/Hz, sigma 0.21 dB
   * - Figure of merit at 1 MHz
     - -161.72 dB
     - -162.47 dB
   * - ngspice CPU
     - 274 s, and 294 s for the tuning table and detector that place the point
     - 1758 s

The dco draws 0.494 mW from its supply in the transient. The estimate lies 0.75
dB above the transient at 1 MHz and 0.57 dB below it at 10 MHz, within the 3 dB
that the check allows. Taken apart, the transient has 21% more white noise and
46% less flicker than the estimate, each 2.3 to 3.3 standard deviations of the
fit away, and the two shifts cancel near the corner.

The estimate's ring decks were run twice more outside the bench, on the same
start record (schematic). With 48 kicks a node instead of 16, c_white rises by
5% and c_flicker by 7% (L(1 MHz) -86.35 dBc/Hz), since the ISF peaks fall
between the 16 kick phases. With kicks and .noise at p1, p2, p3 and outp, each
standing for its own pair, c_white falls by 2% and c_flicker by 6%, so the
start devices on p2 and the output loads on outp change little. The simulator's
own floor is 0.5 fs of period deviation in the noiseless run, against 123 fs
from the white noise. The transient's flicker realises the estimate's two
independent lobes by construction, and the half cycles around the rising
crossings differ from the lobes by less than 1% in c_flicker. One source a node
for both edges would give less than a hundredth of that flicker, so c_flicker
rests on the assumption that the pull-up and pull-down devices are independent,
which no source sized from the nodes' .noise can test.

On the present ring
-------------------

``make ring_noise`` was run again on the cells of commit fb9fd53, the ring
and banks doubled with the fine units behind transmission gates (tt, band 1,
coarse 49, fine 8, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - ISF estimate
     - Seeded transient
   * - Frequency
     - 4.0023 GHz
     - 4.0037 GHz
   * - c_white
     - 1.53e-18
     - 1.82e-18, sigma 0.10e-18
   * - c_flicker
     - 1.86e-12
     - 1.27e-12, sigma 0.41e-12
   * - L(1 MHz)
     - -89.70 dBc/Hz
     - -90.09 dBc/Hz, sigma 0.55 dB
   * - L(10 MHz)
     - -112.66 dBc/Hz
     - -112.10 dBc/Hz, sigma 0.21 dB
   * - Figure of merit at 1 MHz, dco supply 0.987 mW
     - -161.81 dB
     - -162.20 dB
   * - ngspice CPU
     - 212 s, and 268 s for the point
     - 1689 s

The two agree within 0.4 dB at 1 MHz and 0.6 dB at 10 MHz. The doubled ring
lowers the phase noise by about 3 dB at twice the power, so its figure of merit
is that of the first resize within 0.1 dB (estimate). The white and flicker
parts shift apart as before, by +19% and -32%.

Against other rings
-------------------

On the first resize, the figure of merit of -161.7 dB (estimate) and -162.5 dB
(transient) at 1 MHz lies 2 dB beyond the -155 to -160 dB that published rings reach. The white part
alone gives -165.2 dB (estimate) and -164.4 dB (transient), at the thermal
bound of rings near -165 dB. The check confirms the arithmetic from noise
sources to phase noise, not the levels of those sources, which come from the
kit's noise parameters through .noise, so a ring this close to the bound points
at those levels rather than at the ISF.

Not run
-------

The transient ran with one seed, at tt and at one fine code of each ring. The estimate with
48 kicks was not taken into the model bench. No transient carried noise from
the devices themselves, so the independence of the pull-up and pull-down
flicker and the device noise levels are unchecked.
