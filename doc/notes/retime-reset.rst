Reset of the retiming register
==============================

The retiming flops of the first cut had no reset. The ring is held still while
rst_n is low, so the register got no clock during reset and released whatever
code its flops powered up with. About 5 to 8% of those codes put the ring above
10 GHz at ff, beyond the divider, so clk_mod never ran and the logic, clocked
only by clk_mod, never left reset (DR-14).

Cause: the 11-device TSPC flop had no reset input, and its state nodes are
dynamic, so no level can be forced into it without a clock.

Fix: ``retime_ff`` (clears) and ``retime_ff_set`` (sets) are 7-device
master-slave flops. A one-fin nmos passes d into the master node m, an
inverter drives a second nmos pass into the slave node s, and an inverter on s
drives q, so q equals m and is always driven by a static gate. One device on m
clears or sets it. The register's clock nand holds clk low and clkb high while
rst_n is low, so the master is closed and the slave open. The reset device
then meets no fight, q follows m at once without a clock, and the release
itself never makes a capture edge. Seventeen flops clear and eight set, which
gives band 0, coarse 64 and units 0 to 6 (fine code 7).

The nmos passes deliver a high of about vdd minus vt, which the inverters
behind them still read correctly. A held q stays within 3 mV of its rail at
every corner.

If clk_mod is low at release, the master node is held only by its own
capacitance until clk_mod rises, but its pass device and its reset device both
leak towards the reset level, because the logic holds the reset code. With ``-param
stop=50n`` at ss, q moved by 0.13 mV over a 50 ns clock stop, no more than over
5 ns.

The register has 183 devices against 255 for the 23-bit register of 11-device
flops, and 277 that the same flop would need for 25 bits.

Results
-------

The register decks run as ``tclsh scripts/sim.tcl -corner CORNER -param
period=P tb/cells/retime.sp`` (and ``retime_window.sp``). The logic's data
moves 0.2 ns after the rising clk_mod edge. Setup and hold are measured with
5 ps resolution, and the margins are taken against that data timing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reset code before release, end of a 5 ns clock stop, capture errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - q drift during the clock stop
     - 0.04 mV
     - 0.13 mV
     - 0.04 mV
   * - clk_mod fall to q, rise and fall
     - 17 and 27 ps
     - 24 and 36 ps
     - 12 and 19 ps
   * - Setup, rising and falling data
     - 0.9 and -4.0 ps
     - 2.2 and -2.7 ps
     - -0.2 and -0.1 ps
   * - Hold, rising and falling data
     - 4.1 and 8.9 ps
     - 2.8 and 7.7 ps
     - 5.3 and 5.1 ps
   * - Setup margin at 1.25 GHz and 400 MHz
     - 192 and 1042 ps
     - 190 and 1040 ps
     - 193 and 1043 ps
   * - Hold margin at 1.25 GHz and 400 MHz
     - 599 and 1449 ps
     - 600 and 1450 ps
     - 602 and 1452 ps
   * - Largest droop of a held q while clocked
     - 1.4 mV
     - 2.8 mV
     - 1.6 mV

Start-up through the register
-----------------------------

``scripts/startup_bench.tcl`` releases rst_n at 0.5 ns. The first four cases
drive the codes from sources (band 0 and band 3 at coarse 64 and fine 7, both
static polarities of the ring). The other three power the flops up at band 3
and coarse 0, band 0 and coarse 127, and band 3 and coarse 127, with the
logic's outputs at the reset code and clk_mod taken from div16. They must show
the reset code on the register before release, the ring period of the band 0
source case within 2%, and exactly four ring periods in every half period of
clk_mod. The record of the register cases ends five ring periods after the
start, sized from the band 0 source case.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - First edge after release, band 0 and band 3 from sources
     - 0.34 and 0.13 ns
     - 0.56 and 0.21 ns
     - 0.22 and 0.08 ns
   * - Latest first edge after release, through the register
     - 0.35 ns
     - 0.57 ns
     - 0.22 ns
   * - Ring period through the register against the source case
     - 407.5 ps, 0.05%
     - 665.3 ps, 0.04%
     - 254.6 ps, 0.06%
   * - CPU time of the bench
     - 313 s
     - 341 s
     - 215 s

Most of the CPU time goes to the register cases, each of which simulates 517
devices for 3 to 5 ns.

Divider at the top of the search
--------------------------------

``tb/cells/div.sp`` clocks div16 from the ring itself at coarse 0 and fine 7
in the band given by ``-param band=N``. The band search stops at the first band
whose code 64 reaches 4.8 GHz, which is band 2 at tt, band 3 at ss and band 1
at ff. div16 divides by 16.00 there and in every band above it that was run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Ring at coarse 0, fine 7
     - div8 and div16 ratio
   * - tt
     - 2 (highest searched), 3
     - 9.17, 10.75 GHz
     - 8.000, 16.001 in both
   * - ss
     - 3 (highest searched)
     - 7.21 GHz
     - 8.000, 16.002
   * - ff
     - 1 (highest searched), 2, 3
     - 8.81, 13.11, 15.29 GHz
     - 8.000, 16.001 in all three

Operating point of the register decks
-------------------------------------

The setup and hold deck failed its operating point at ff ("Transient op
failed, timestep too small", trouble with node clkin) while the same register
passed in the functional deck.

Cause: the functional deck sets every master node by .ic, and the setup and
hold deck set none. At -40 C the master nodes are close to floating.

Fix: the setup and hold deck sets the master nodes to the reset code by .ic
and carries ``.option rshunt=1e11``. The divider deck and the start-up bench,
whose TSPC stages are more nearly floating, use a 10 Gohm shunt, which leaks
under 1 uV a picosecond from a 0.3 fF node.
