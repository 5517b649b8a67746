dco start from the static state
* band before the header, so that sim.tcl -param band=N overrides it
.param band=0
.include header.spice
.include cells.spice
.include $ROOT/spice/dco.sp

.param coarse=64 fine=7

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* codes from register outputs
vb0 bs0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
rb0 bs0 b0 1k
rb1 bs1 b1 1k
vc0 cs0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
vc1 cs1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc2 cs2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vc3 cs3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
vc4 cs4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
vc5 cs5 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
vc6 cs6 0 {vdd*(floor(coarse/64)-2*floor(coarse/128))}
rc0 cs0 c0 1k
rc1 cs1 c1 1k
rc2 cs2 c2 1k
rc3 cs3 c3 1k
rc4 cs4 c4 1k
rc5 cs5 c5 1k
rc6 cs6 c6 1k
vu0 us0 0 {fine > 0 ? vdd : 0}
vu1 us1 0 {fine > 1 ? vdd : 0}
vu2 us2 0 {fine > 2 ? vdd : 0}
vu3 us3 0 {fine > 3 ? vdd : 0}
vu4 us4 0 {fine > 4 ? vdd : 0}
vu5 us5 0 {fine > 5 ? vdd : 0}
vu6 us6 0 {fine > 6 ? vdd : 0}
vu7 us7 0 {fine > 7 ? vdd : 0}
vu8 us8 0 {fine > 8 ? vdd : 0}
vu9 us9 0 {fine > 9 ? vdd : 0}
vu10 us10 0 {fine > 10 ? vdd : 0}
vu11 us11 0 {fine > 11 ? vdd : 0}
vu12 us12 0 {fine > 12 ? vdd : 0}
vu13 us13 0 {fine > 13 ? vdd : 0}
vu14 us14 0 {fine > 14 ? vdd : 0}
vu15 us15 0 {fine > 15 ? vdd : 0}
ru0 us0 u0 1k
ru1 us1 u1 1k
ru2 us2 u2 1k
ru3 us3 u3 1k
ru4 us4 u4 1k
ru5 us5 u5 1k
ru6 us6 u6 1k
ru7 us7 u7 1k
ru8 us8 u8 1k
ru9 us9 u9 1k
ru10 us10 u10 1k
ru11 us11 u11 1k
ru12 us12 u12 1k
ru13 us13 u13 1k
ru14 us14 u14 1k
ru15 us15 u15 1k
vrst rst_n 0 {vdd}

xdco b0 b1 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 rst_n outp outn vdd 0 dco

* divider clock input and pre-buffer
xdiv outp div_in vdd 0 load_inv
cdiv outp 0 {0.3f*cap_scale}
xbufp outp bufp vdd 0 load_inv
xbufn outn bufn vdd 0 load_inv
cw1 outp 0 {cwire*cap_scale}
cw2 outn 0 {cwire*cap_scale}
cw3 div_in 0 {cwire*cap_scale}
cw4 bufp 0 {cwire*cap_scale}
cw5 bufn 0 {cwire*cap_scale}
.subckt load_inv in out vdd vss
N1 out in vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
N2 out in vss vss nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
.ends

.ic v(xdco.p1)={vdd} v(xdco.n1)={vdd} v(xdco.p2)=0 v(xdco.n2)=0 v(xdco.p3)={vdd} v(xdco.n3)={vdd} v(outp)=0 v(outn)=0
.tran 1p 3n uic

.control
run
meas tran swing_early pp v(outp) from=0.2n to=1n
meas tran swing_late pp v(outp) from=2n to=3n
meas tran p2_late avg v(xdco.p2) from=2n to=3n
print v(xdco.p1)[0] v(xdco.n1)[0]
.endc
.end
