.subckt dco b0 b1 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 rst_n outp outn vdd vss

* ring
xstage1 outn outp bd0 bd1 bd0_n bd1_n p1 n1 vdd vss dco_stage
xstage2 p1 n1 bd0 bd1 bd0_n bd1_n p2 n2 vdd vss dco_stage
xstage3 p2 n2 bd0 bd1 bd0_n bd1_n p3 n3 vdd vss dco_stage
xstage4 p3 n3 bd0 bd1 bd0_n bd1_n outp outn vdd vss dco_stage

* start-up
xstart p2 n2 rst_n vdd vss dco_start

* phase flops
* the register's unit bits move at a ring phase that shifts with the corner,
* from 0.04 of a period after p2 rises at ff to 0.39 at ss, so the master takes
* them in a quarter period clear of that spread and the slave passes them on
* n3's fall, a short path ahead of the middle of p2's high plateau. Both clocks
* are high while rst_n is low, so the flops pass the register's reset code.

* slave clock, high while n3 is low: four fins drive 16 gate nmos and the inverter
Nslave_pa clk_slave n3 vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nslave_pr clk_slave rst_n vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nslave_na clk_slave n3 slave_low vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nslave_nr slave_low rst_n vss vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
* four fins drive 16 gate pmos
Nslave_bp clk_slave_b clk_slave vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nslave_bn clk_slave_b clk_slave vss vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07

* master clock, high while p3 and p1 are both low, 5/8 to 7/8 of a period after
* p2 rises: four fins drive 16 pass gates, and each input loads its node as
* n3's input of the slave clock loads n3
Nmaster_pa master_high p1 vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nmaster_pb clk_master p3 master_high vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nmaster_pr clk_master rst_n vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nmaster_na clk_master p3 master_low vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nmaster_nb clk_master p1 master_low vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nmaster_nr master_low rst_n vss vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07

* complement of the master clock for the pass pmos, taken from clk_master so
* that p3 and p1 carry no more load: two fins drive 16 gate pmos, where four
* would add half again to the master clock's load and shorten its opening
Nmaster_bp clk_master_b clk_master vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nmaster_bn clk_master_b clk_master vss vss nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07

* n1 takes the load that the master clock puts on p1
Nbalance_p balance n1 vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nbalance_n balance n1 vss vss nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07

xphase0 u0 clk_master clk_master_b clk_slave clk_slave_b ut0 vdd vss phase_ff
xphase1 u1 clk_master clk_master_b clk_slave clk_slave_b ut1 vdd vss phase_ff
xphase2 u2 clk_master clk_master_b clk_slave clk_slave_b ut2 vdd vss phase_ff
xphase3 u3 clk_master clk_master_b clk_slave clk_slave_b ut3 vdd vss phase_ff
xphase4 u4 clk_master clk_master_b clk_slave clk_slave_b ut4 vdd vss phase_ff
xphase5 u5 clk_master clk_master_b clk_slave clk_slave_b ut5 vdd vss phase_ff
xphase6 u6 clk_master clk_master_b clk_slave clk_slave_b ut6 vdd vss phase_ff
xphase7 u7 clk_master clk_master_b clk_slave clk_slave_b ut7 vdd vss phase_ff
xphase8 u8 clk_master clk_master_b clk_slave clk_slave_b ut8 vdd vss phase_ff
xphase9 u9 clk_master clk_master_b clk_slave clk_slave_b ut9 vdd vss phase_ff
xphase10 u10 clk_master clk_master_b clk_slave clk_slave_b ut10 vdd vss phase_ff
xphase11 u11 clk_master clk_master_b clk_slave clk_slave_b ut11 vdd vss phase_ff
xphase12 u12 clk_master clk_master_b clk_slave clk_slave_b ut12 vdd vss phase_ff
xphase13 u13 clk_master clk_master_b clk_slave clk_slave_b ut13 vdd vss phase_ff
xphase14 u14 clk_master clk_master_b clk_slave clk_slave_b ut14 vdd vss phase_ff
xphase15 u15 clk_master clk_master_b clk_slave clk_slave_b ut15 vdd vss phase_ff

* band drivers
xdrvb0 b0 bd0 bd0_n vdd vss band_drv
xdrvb1 b1 bd1 bd1_n vdd vss band_drv

* bank drivers
xdrvc0 c0 cd0 vdd vss bank_drv
xdrvc1 c1 cd1 vdd vss bank_drv
xdrvc2 c2 cd2 vdd vss bank_drv
xdrvc3 c3 cd3 vdd vss bank_drv
xdrvc4 c4 cd4 vdd vss bank_drv
* bits 5 and 6 switch 384 and 768 fins, so their drivers are repeated to the
* fanout of bit 4, and a step settles within the tuning decks' dwell at ss
xdrvc5a c5 cd5 vdd vss bank_drv
xdrvc5b c5 cd5 vdd vss bank_drv
xdrvc6a c6 cd6 vdd vss bank_drv
xdrvc6b c6 cd6 vdd vss bank_drv
xdrvc6c c6 cd6 vdd vss bank_drv
xdrvc6d c6 cd6 vdd vss bank_drv
xdrvu0 ut0 ud0 udb0 vdd vss unit_drv
xdrvu1 ut1 ud1 udb1 vdd vss unit_drv
xdrvu2 ut2 ud2 udb2 vdd vss unit_drv
xdrvu3 ut3 ud3 udb3 vdd vss unit_drv
xdrvu4 ut4 ud4 udb4 vdd vss unit_drv
xdrvu5 ut5 ud5 udb5 vdd vss unit_drv
xdrvu6 ut6 ud6 udb6 vdd vss unit_drv
xdrvu7 ut7 ud7 udb7 vdd vss unit_drv
xdrvu8 ut8 ud8 udb8 vdd vss unit_drv
xdrvu9 ut9 ud9 udb9 vdd vss unit_drv
xdrvu10 ut10 ud10 udb10 vdd vss unit_drv
xdrvu11 ut11 ud11 udb11 vdd vss unit_drv
xdrvu12 ut12 ud12 udb12 vdd vss unit_drv
xdrvu13 ut13 ud13 udb13 vdd vss unit_drv
xdrvu14 ut14 ud14 udb14 vdd vss unit_drv
xdrvu15 ut15 ud15 udb15 vdd vss unit_drv

* coarse banks, bits 2 to 6 on every node
xcoarse_p1 p1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_n1 n1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_p2 p2 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_n2 n2 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_p3 p3 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_n3 n3 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_outp outp cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_outn outn cd2 cd3 cd4 cd5 cd6 vss coarse_bank

* coarse bits 0 and 1, one switched unit cell on two and on four nodes
xbit0_p3 p3 cd0 vss coarse_bit
xbit0_n3 n3 cd0 vss coarse_bit
xbit1_p1 p1 cd1 vss coarse_bit
xbit1_n1 n1 cd1 vss coarse_bit
xbit1_outp outp cd1 vss coarse_bit
xbit1_outn outn cd1 vss coarse_bit

* fine bank on p2 and n2, which stand at vdd and vss, mid-way between their
* edges, when the phase flops switch units
xfine p2 n2 ud15 ud14 ud13 ud12 ud11 ud10 ud9 ud8 ud7 ud6 ud5 ud4 ud3 ud2 ud1 ud0
+ udb15 udb14 udb13 udb12 udb11 udb10 udb9 udb8 udb7 udb6 udb5 udb4 udb3 udb2 udb1 udb0 vdd vss fine_bank

* fixed node load
* sets the top of the range; p2/n2 take none, since the start pulls'
* junctions and the fine bank's gates load them as much
cfix_p1 p1 vss {3.65f*cap_scale}
cfix_n1 n1 vss {3.65f*cap_scale}
cfix_p2 p2 vss {0.0f*cap_scale}
cfix_n2 n2 vss {0.0f*cap_scale}
cfix_p3 p3 vss {3.65f*cap_scale}
cfix_n3 n3 vss {3.65f*cap_scale}
cfix_outp outp vss {3.65f*cap_scale}
cfix_outn outn vss {3.65f*cap_scale}

* wire load
cw_p1 p1 vss {cwire*cap_scale}
cw_n1 n1 vss {cwire*cap_scale}
cw_p2 p2 vss {cwire*cap_scale}
cw_n2 n2 vss {cwire*cap_scale}
cw_p3 p3 vss {cwire*cap_scale}
cw_n3 n3 vss {cwire*cap_scale}
cw_bd0 bd0 vss {cwire*cap_scale}
cw_bd1 bd1 vss {cwire*cap_scale}
cw_bd0_n bd0_n vss {cwire*cap_scale}
cw_bd1_n bd1_n vss {cwire*cap_scale}
cw_cd0 cd0 vss {cwire*cap_scale}
cw_cd1 cd1 vss {cwire*cap_scale}
cw_cd2 cd2 vss {cwire*cap_scale}
cw_cd3 cd3 vss {cwire*cap_scale}
cw_cd4 cd4 vss {cwire*cap_scale}
cw_cd5 cd5 vss {cwire*cap_scale}
cw_cd6 cd6 vss {cwire*cap_scale}
cw_ud0 ud0 vss {cwire*cap_scale}
cw_ud1 ud1 vss {cwire*cap_scale}
cw_ud2 ud2 vss {cwire*cap_scale}
cw_ud3 ud3 vss {cwire*cap_scale}
cw_ud4 ud4 vss {cwire*cap_scale}
cw_ud5 ud5 vss {cwire*cap_scale}
cw_ud6 ud6 vss {cwire*cap_scale}
cw_ud7 ud7 vss {cwire*cap_scale}
cw_ud8 ud8 vss {cwire*cap_scale}
cw_ud9 ud9 vss {cwire*cap_scale}
cw_ud10 ud10 vss {cwire*cap_scale}
cw_ud11 ud11 vss {cwire*cap_scale}
cw_ud12 ud12 vss {cwire*cap_scale}
cw_ud13 ud13 vss {cwire*cap_scale}
cw_ud14 ud14 vss {cwire*cap_scale}
cw_ud15 ud15 vss {cwire*cap_scale}
cw_udb0 udb0 vss {cwire*cap_scale}
cw_udb1 udb1 vss {cwire*cap_scale}
cw_udb2 udb2 vss {cwire*cap_scale}
cw_udb3 udb3 vss {cwire*cap_scale}
cw_udb4 udb4 vss {cwire*cap_scale}
cw_udb5 udb5 vss {cwire*cap_scale}
cw_udb6 udb6 vss {cwire*cap_scale}
cw_udb7 udb7 vss {cwire*cap_scale}
cw_udb8 udb8 vss {cwire*cap_scale}
cw_udb9 udb9 vss {cwire*cap_scale}
cw_udb10 udb10 vss {cwire*cap_scale}
cw_udb11 udb11 vss {cwire*cap_scale}
cw_udb12 udb12 vss {cwire*cap_scale}
cw_udb13 udb13 vss {cwire*cap_scale}
cw_udb14 udb14 vss {cwire*cap_scale}
cw_udb15 udb15 vss {cwire*cap_scale}
cw_clk_slave clk_slave vss {cwire*cap_scale}
cw_clk_slave_b clk_slave_b vss {cwire*cap_scale}
cw_slave_low slave_low vss {cwire*cap_scale}
cw_clk_master clk_master vss {cwire*cap_scale}
cw_clk_master_b clk_master_b vss {cwire*cap_scale}
cw_master_high master_high vss {cwire*cap_scale}
cw_master_low master_low vss {cwire*cap_scale}
cw_balance balance vss {cwire*cap_scale}
cw_ut0 ut0 vss {cwire*cap_scale}
cw_ut1 ut1 vss {cwire*cap_scale}
cw_ut2 ut2 vss {cwire*cap_scale}
cw_ut3 ut3 vss {cwire*cap_scale}
cw_ut4 ut4 vss {cwire*cap_scale}
cw_ut5 ut5 vss {cwire*cap_scale}
cw_ut6 ut6 vss {cwire*cap_scale}
cw_ut7 ut7 vss {cwire*cap_scale}
cw_ut8 ut8 vss {cwire*cap_scale}
cw_ut9 ut9 vss {cwire*cap_scale}
cw_ut10 ut10 vss {cwire*cap_scale}
cw_ut11 ut11 vss {cwire*cap_scale}
cw_ut12 ut12 vss {cwire*cap_scale}
cw_ut13 ut13 vss {cwire*cap_scale}
cw_ut14 ut14 vss {cwire*cap_scale}
cw_ut15 ut15 vss {cwire*cap_scale}
.ends
