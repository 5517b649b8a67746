div16 clocked by the ring at the top code of the search
.param band=0 coarse=0 fine=7 stop=12n
.include header.spice
.include cells.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/div16.sp

vdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 0.2n 0 0.215n {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 {cwire*cap_scale}

* codes from the register outputs
vb0 sb0 0 {vdd*(band-2*floor(band/2))}
vb1 sb1 0 {vdd*floor(band/2)}
vc0 sc0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
vc1 sc1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc2 sc2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vc3 sc3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
vc4 sc4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
vc5 sc5 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
vc6 sc6 0 {vdd*(floor(coarse/64)-2*floor(coarse/128))}
vu0 su0 0 {fine > 0 ? vdd : 0}
vu1 su1 0 {fine > 1 ? vdd : 0}
vu2 su2 0 {fine > 2 ? vdd : 0}
vu3 su3 0 {fine > 3 ? vdd : 0}
vu4 su4 0 {fine > 4 ? vdd : 0}
vu5 su5 0 {fine > 5 ? vdd : 0}
vu6 su6 0 {fine > 6 ? vdd : 0}
vu7 su7 0 {fine > 7 ? vdd : 0}
vu8 su8 0 {fine > 8 ? vdd : 0}
vu9 su9 0 {fine > 9 ? vdd : 0}
vu10 su10 0 {fine > 10 ? vdd : 0}
vu11 su11 0 {fine > 11 ? vdd : 0}
vu12 su12 0 {fine > 12 ? vdd : 0}
vu13 su13 0 {fine > 13 ? vdd : 0}
vu14 su14 0 {fine > 14 ? vdd : 0}
vu15 su15 0 {fine > 15 ? vdd : 0}
rb0 sb0 b0 1k
cw_b0 b0 0 {cwire*cap_scale}
rb1 sb1 b1 1k
cw_b1 b1 0 {cwire*cap_scale}
rc0 sc0 c0 1k
cw_c0 c0 0 {cwire*cap_scale}
rc1 sc1 c1 1k
cw_c1 c1 0 {cwire*cap_scale}
rc2 sc2 c2 1k
cw_c2 c2 0 {cwire*cap_scale}
rc3 sc3 c3 1k
cw_c3 c3 0 {cwire*cap_scale}
rc4 sc4 c4 1k
cw_c4 c4 0 {cwire*cap_scale}
rc5 sc5 c5 1k
cw_c5 c5 0 {cwire*cap_scale}
rc6 sc6 c6 1k
cw_c6 c6 0 {cwire*cap_scale}
ru0 su0 u0 1k
cw_u0 u0 0 {cwire*cap_scale}
ru1 su1 u1 1k
cw_u1 u1 0 {cwire*cap_scale}
ru2 su2 u2 1k
cw_u2 u2 0 {cwire*cap_scale}
ru3 su3 u3 1k
cw_u3 u3 0 {cwire*cap_scale}
ru4 su4 u4 1k
cw_u4 u4 0 {cwire*cap_scale}
ru5 su5 u5 1k
cw_u5 u5 0 {cwire*cap_scale}
ru6 su6 u6 1k
cw_u6 u6 0 {cwire*cap_scale}
ru7 su7 u7 1k
cw_u7 u7 0 {cwire*cap_scale}
ru8 su8 u8 1k
cw_u8 u8 0 {cwire*cap_scale}
ru9 su9 u9 1k
cw_u9 u9 0 {cwire*cap_scale}
ru10 su10 u10 1k
cw_u10 u10 0 {cwire*cap_scale}
ru11 su11 u11 1k
cw_u11 u11 0 {cwire*cap_scale}
ru12 su12 u12 1k
cw_u12 u12 0 {cwire*cap_scale}
ru13 su13 u13 1k
cw_u13 u13 0 {cwire*cap_scale}
ru14 su14 u14 1k
cw_u14 u14 0 {cwire*cap_scale}
ru15 su15 u15 1k
cw_u15 u15 0 {cwire*cap_scale}

xdco b0 b1 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 rst_n outp outn vdd 0 dco
xdiv outp div8 div16 div4 vdd 0 div16

* taps: output pre-buffers
xbuf_p outp bp vdd 0 ref_buf
xbuf_n outn bn vdd 0 ref_buf
* div8: one input of the retiming register's clock nand
Nrp rck div8 vdd vdd pmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
Nrn rck div8 0 0 nmos_lvt nfin=4 l=20n asej=1.836e-15 adej=1.836e-15 psej=3.52e-07 pdej=3.52e-07
* div16: detector input pair
Nfp fbl div16 vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
Nfn fbl div16 0 0 nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07
cw_outp outp 0 {cwire*cap_scale}
cw_outn outn 0 {cwire*cap_scale}
cw_bp bp 0 {cwire*cap_scale}
cw_bn bn 0 {cwire*cap_scale}
cw_rck rck 0 {cwire*cap_scale}
cw_fbl fbl 0 {cwire*cap_scale}
cw_div8 div8 0 {cwire*cap_scale}
cw_div16 div16 0 {cwire*cap_scale}
* div4: the logic's input, as in the loop deck
cw_div4 div4 0 {cwire*cap_scale}

* ring in its static state, divider at count 13
.ic v(xdco.p1)=0 v(xdco.n1)=0 v(xdco.p2)={vdd} v(xdco.n2)={vdd} v(xdco.p3)=0 v(xdco.n3)=0 v(outp)={vdd} v(outn)={vdd}
.ic v(xdiv.ck)={vdd}
.ic v(xdiv.x1.a)=0 v(xdiv.x1.b)=0 v(xdiv.qb1)={vdd} v(xdiv.q1)=0
.ic v(xdiv.x2.a)={vdd} v(xdiv.x2.b)={vdd} v(xdiv.qb2)=0 v(xdiv.q2)={vdd}
.ic v(xdiv.x3.a)=0 v(xdiv.x3.b)=0 v(xdiv.qb3)={vdd} v(xdiv.q3)=0
.ic v(xdiv.x4.a)=0 v(xdiv.x4.b)={vdd} v(xdiv.qb4)={vdd} v(xdiv.q4)=0
* 10 gohm leaks 70 pA, under 1 uV a picosecond on a divider node, where 100 gohm finds no operating point at ff
.option rshunt=1e10 noopiter

.tran 1p {stop} 0 1p

.control
run

* ring period over 32 falls once it runs
meas tran f8 when v(outp)={vdd/2} fall=8
meas tran f40 when v(outp)={vdd/2} fall=40
let ring_ps = (f40 - f8)/32*1e12
let f_ring_ghz = 1e3/ring_ps

* division from the edges after fall 8
meas tran d8a when v(div8)={vdd/2} rise=1 td=$&f8
meas tran d8b when v(div8)={vdd/2} rise=3 td=$&f8
meas tran d16a when v(div16)={vdd/2} rise=1 td=$&f8
meas tran d16b when v(div16)={vdd/2} rise=2 td=$&f8
meas tran d4a when v(div4)={vdd/2} rise=1 td=$&f8
meas tran d4b when v(div4)={vdd/2} rise=5 td=$&f8
let ratio8 = (d8b - d8a)/2/ring_ps*1e12
let ratio16 = (d16b - d16a)/ring_ps*1e12
let ratio4 = (d4b - d4a)/4/ring_ps*1e12
let div_ok = (abs(ratio8 - 8) lt 0.25) and (abs(ratio16 - 16) lt 0.25) and (abs(ratio4 - 4) lt 0.25)

* edges
meas tran r8a when v(div8)={0.1*vdd} rise=1 td=$&f8
meas tran r8b when v(div8)={0.9*vdd} rise=1 td=$&f8
meas tran r16a when v(div16)={0.1*vdd} rise=1 td=$&f8
meas tran r16b when v(div16)={0.9*vdd} rise=1 td=$&f8
let div8_rise_ps = (r8b - r8a)*1e12
let div16_rise_ps = (r16b - r16a)*1e12

print div_ok f_ring_ghz ratio4 ratio8 ratio16 div8_rise_ps div16_rise_ps

* the logic's inputs for the sampling sweep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata div.txt v(div8) v(div16) v(div4)
rusage
.endc
.end
