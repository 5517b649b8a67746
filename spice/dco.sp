.subckt dco b0 b1 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 rst_n outp outn vdd vss

* ring
xstage1 outn outp bd0 bd1 bd0_n bd1_n p1 n1 vdd vss dco_stage
xstage2 p1 n1 bd0 bd1 bd0_n bd1_n p2 n2 vdd vss dco_stage
xstage3 p2 n2 bd0 bd1 bd0_n bd1_n p3 n3 vdd vss dco_stage
xstage4 p3 n3 bd0 bd1 bd0_n bd1_n outp outn vdd vss dco_stage

* start-up
xstart p2 n2 rst_n vdd vss dco_start

* band drivers
xdrvb0 b0 bd0 bd0_n vdd vss band_drv
xdrvb1 b1 bd1 bd1_n vdd vss band_drv

* bank drivers
xdrvc0 c0 cd0 vdd vss bank_drv
xdrvc1 c1 cd1 vdd vss bank_drv
xdrvc2 c2 cd2 vdd vss bank_drv
xdrvc3 c3 cd3 vdd vss bank_drv
xdrvc4 c4 cd4 vdd vss bank_drv
xdrvc5 c5 cd5 vdd vss bank_drv
xdrvc6 c6 cd6 vdd vss bank_drv
xdrvu0 u0 ud0 vdd vss bank_drv
xdrvu1 u1 ud1 vdd vss bank_drv
xdrvu2 u2 ud2 vdd vss bank_drv
xdrvu3 u3 ud3 vdd vss bank_drv
xdrvu4 u4 ud4 vdd vss bank_drv
xdrvu5 u5 ud5 vdd vss bank_drv
xdrvu6 u6 ud6 vdd vss bank_drv
xdrvu7 u7 ud7 vdd vss bank_drv
xdrvu8 u8 ud8 vdd vss bank_drv
xdrvu9 u9 ud9 vdd vss bank_drv
xdrvu10 u10 ud10 vdd vss bank_drv
xdrvu11 u11 ud11 vdd vss bank_drv
xdrvu12 u12 ud12 vdd vss bank_drv
xdrvu13 u13 ud13 vdd vss bank_drv
xdrvu14 u14 ud14 vdd vss bank_drv
xdrvu15 u15 ud15 vdd vss bank_drv

* coarse banks
xcoarse_p1 p1 cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_n1 n1 cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_p2 p2 cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_n2 n2 cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_p3 p3 cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_n3 n3 cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_outp outp cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank
xcoarse_outn outn cd0 cd1 cd2 cd3 cd4 cd5 cd6 vss coarse_bank

* fine bank
xfine p1 n1 ud0 ud1 ud2 ud3 ud4 ud5 ud6 ud7 ud8 ud9 ud10 ud11 ud12 ud13 ud14 ud15 vss fine_bank

* fixed node load
* sets the top of the range on top of the idle band legs' drains and gates,
* and p1/n1 take less because the fine bank already loads them
cfix_p1 p1 vss {1.22f*cap_scale}
cfix_n1 n1 vss {1.22f*cap_scale}
cfix_p2 p2 vss {2.0f*cap_scale}
cfix_n2 n2 vss {2.0f*cap_scale}
cfix_p3 p3 vss {2.0f*cap_scale}
cfix_n3 n3 vss {2.0f*cap_scale}
cfix_outp outp vss {2.0f*cap_scale}
cfix_outn outn vss {2.0f*cap_scale}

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
.ends
