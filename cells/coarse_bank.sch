v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every bit is an array of unit cells of 2.1 fF whose switch net runs past each of them, so its wire, switch fins and junctions grow with its weight and the bits stay binary at any wire load} -260 -300 0 0 0.2 0.2 {}
T {one switch fin for each 0.35 fF keeps every bit's on-resistance time constant near 4 ps} -260 -340 0 0 0.2 0.2 {}
T {bits 0 and 1 are single unit cells on two and four ring nodes (coarse_cell), so no bit is smaller than one cell} -260 -380 0 0 0.2 0.2 {}
T {written by scripts/make_cells.py: edit that script and run it, not this sheet} -260 -420 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=node}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=c2}
C {lab_pin.sym} -600 -80 0 0 {name=l2 lab=c2}
C {ipin.sym} -600 0 0 0 {name=p5 lab=c3}
C {lab_pin.sym} -600 0 0 0 {name=l3 lab=c3}
C {ipin.sym} -600 80 0 0 {name=p7 lab=c4}
C {lab_pin.sym} -600 80 0 0 {name=l4 lab=c4}
C {ipin.sym} -600 160 0 0 {name=p9 lab=c5}
C {lab_pin.sym} -600 160 0 0 {name=l5 lab=c5}
C {ipin.sym} -600 240 0 0 {name=p11 lab=c6}
C {lab_pin.sym} -600 240 0 0 {name=l6 lab=c6}
C {iopin.sym} -600 320 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -600 320 0 0 {name=l7 lab=vss}
C {capa.sym} -200 -140 0 0 {name=C1 value="\{2.10e-15*cap_scale\}" m=1}
C {lab_pin.sym} -200 -170 0 0 {name=l8 lab=node}
C {lab_pin.sym} -200 -110 0 0 {name=l9 lab=sw2}
C {capa.sym} 0 -140 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=sw2}
C {lab_pin.sym} 0 -110 0 0 {name=l11 lab=vss}
C {nmos_lvt.sym} 200 -140 0 0 {name=N1 nfin=6 l=20n}
C {lab_pin.sym} 220 -170 0 0 {name=l12 lab=sw2}
C {lab_pin.sym} 180 -140 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 220 -110 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l15 lab=vss}
C {capa.sym} 400 -140 0 0 {name=C3 value="\{4.20e-15*cap_scale\}" m=1}
C {lab_pin.sym} 400 -170 0 0 {name=l16 lab=node}
C {lab_pin.sym} 400 -110 0 0 {name=l17 lab=sw3}
C {capa.sym} 600 -140 0 0 {name=C4 value="\{2*cwire*cap_scale\}" m=1}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=sw3}
C {lab_pin.sym} 600 -110 0 0 {name=l19 lab=vss}
C {nmos_lvt.sym} 800 -140 0 0 {name=N2 nfin=12 l=20n}
C {lab_pin.sym} 820 -170 0 0 {name=l20 lab=sw3}
C {lab_pin.sym} 780 -140 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 820 -110 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 820 -140 0 0 {name=l23 lab=vss}
C {capa.sym} 1000 -140 0 0 {name=C5 value="\{8.40e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1000 -170 0 0 {name=l24 lab=node}
C {lab_pin.sym} 1000 -110 0 0 {name=l25 lab=sw4}
C {capa.sym} 1200 -140 0 0 {name=C6 value="\{4*cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1200 -170 0 0 {name=l26 lab=sw4}
C {lab_pin.sym} 1200 -110 0 0 {name=l27 lab=vss}
C {nmos_lvt.sym} 1400 -140 0 0 {name=N3 nfin=24 l=20n}
C {lab_pin.sym} 1420 -170 0 0 {name=l28 lab=sw4}
C {lab_pin.sym} 1380 -140 0 0 {name=l29 lab=c4}
C {lab_pin.sym} 1420 -110 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 -140 0 0 {name=l31 lab=vss}
C {capa.sym} 1600 -140 0 0 {name=C7 value="\{16.80e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1600 -170 0 0 {name=l32 lab=node}
C {lab_pin.sym} 1600 -110 0 0 {name=l33 lab=sw5}
C {capa.sym} 1800 -140 0 0 {name=C8 value="\{8*cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1800 -170 0 0 {name=l34 lab=sw5}
C {lab_pin.sym} 1800 -110 0 0 {name=l35 lab=vss}
C {nmos_lvt.sym} -200 160 0 0 {name=N4 nfin=48 l=20n}
C {lab_pin.sym} -180 130 0 0 {name=l36 lab=sw5}
C {lab_pin.sym} -220 160 0 0 {name=l37 lab=c5}
C {lab_pin.sym} -180 190 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -180 160 0 0 {name=l39 lab=vss}
C {capa.sym} 0 160 0 0 {name=C9 value="\{33.60e-15*cap_scale\}" m=1}
C {lab_pin.sym} 0 130 0 0 {name=l40 lab=node}
C {lab_pin.sym} 0 190 0 0 {name=l41 lab=sw6}
C {capa.sym} 200 160 0 0 {name=C10 value="\{16*cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 130 0 0 {name=l42 lab=sw6}
C {lab_pin.sym} 200 190 0 0 {name=l43 lab=vss}
C {nmos_lvt.sym} 400 160 0 0 {name=N5 nfin=96 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l44 lab=sw6}
C {lab_pin.sym} 380 160 0 0 {name=l45 lab=c6}
C {lab_pin.sym} 420 190 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l47 lab=vss}
