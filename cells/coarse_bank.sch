v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bits 1 to 6 are binary among themselves with their switch net wire and junctions counted, trimmed against bands 0 and 3 at tt, ss and ff} -260 -300 0 0 0.2 0.2 {}
T {bit 0 switches about 8% more than half of bit 1, because its large wire share makes it lose the most in the fast bands, so every carry stays near one LSB in every band} -260 -340 0 0 0.2 0.2 {}
T {switch fins follow the bit capacitance, one fin for each 0.34 fF, so every bit has the R_on*C of bit 0 and loses the same share in a fast band} -260 -260 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {lab_pin.sym} -600 -160 0 0 {name=l57 lab=node}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=c0}
C {lab_pin.sym} -600 -120 0 0 {name=l58 lab=c0}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=c1}
C {lab_pin.sym} -600 -80 0 0 {name=l59 lab=c1}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=c2}
C {lab_pin.sym} -600 -40 0 0 {name=l60 lab=c2}
C {ipin.sym} -600 0 0 0 {name=p5 lab=c3}
C {lab_pin.sym} -600 0 0 0 {name=l61 lab=c3}
C {ipin.sym} -600 40 0 0 {name=p6 lab=c4}
C {lab_pin.sym} -600 40 0 0 {name=l62 lab=c4}
C {ipin.sym} -600 80 0 0 {name=p7 lab=c5}
C {lab_pin.sym} -600 80 0 0 {name=l63 lab=c5}
C {ipin.sym} -600 120 0 0 {name=p8 lab=c6}
C {lab_pin.sym} -600 120 0 0 {name=l64 lab=c6}
C {iopin.sym} -600 160 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -600 160 0 0 {name=l65 lab=vss}
C {capa.sym} -200 -140 0 0 {name=C1 value="\{0.3588e-15*cap_scale\}" m=1}
C {lab_pin.sym} -200 -170 0 0 {name=l1 lab=node}
C {lab_pin.sym} -200 -110 0 0 {name=l2 lab=sw0}
C {capa.sym} -120 200 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -120 170 0 0 {name=l3 lab=sw0}
C {lab_pin.sym} -120 230 0 0 {name=l4 lab=vss}
C {nmos_lvt.sym} -200 60 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -180 30 0 0 {name=l5 lab=sw0}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=c0}
C {lab_pin.sym} -180 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 60 0 0 {name=l8 lab=vss}
C {capa.sym} 0 -140 0 0 {name=C3 value="\{0.5971e-15*cap_scale\}" m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l9 lab=node}
C {lab_pin.sym} 0 -110 0 0 {name=l10 lab=sw1}
C {capa.sym} 80 200 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 80 170 0 0 {name=l11 lab=sw1}
C {lab_pin.sym} 80 230 0 0 {name=l12 lab=vss}
C {nmos_lvt.sym} 0 60 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=sw1}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=vss}
C {capa.sym} 200 -140 0 0 {name=C5 value="\{1.0925e-15*cap_scale\}" m=1}
C {lab_pin.sym} 200 -170 0 0 {name=l17 lab=node}
C {lab_pin.sym} 200 -110 0 0 {name=l18 lab=sw2}
C {capa.sym} 280 200 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 280 170 0 0 {name=l19 lab=sw2}
C {lab_pin.sym} 280 230 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 200 60 0 0 {name=N3 nfin=3 l=20n}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=sw2}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 220 90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l24 lab=vss}
C {capa.sym} 400 -140 0 0 {name=C7 value="\{2.0458e-15*cap_scale\}" m=1}
C {lab_pin.sym} 400 -170 0 0 {name=l25 lab=node}
C {lab_pin.sym} 400 -110 0 0 {name=l26 lab=sw3}
C {capa.sym} 480 200 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=sw3}
C {lab_pin.sym} 480 230 0 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 400 60 0 0 {name=N4 nfin=6 l=20n}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=sw3}
C {lab_pin.sym} 380 60 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 420 90 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l32 lab=vss}
C {capa.sym} 600 -140 0 0 {name=C9 value="\{3.9469e-15*cap_scale\}" m=1}
C {lab_pin.sym} 600 -170 0 0 {name=l33 lab=node}
C {lab_pin.sym} 600 -110 0 0 {name=l34 lab=sw4}
C {capa.sym} 680 200 0 0 {name=C10 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 680 170 0 0 {name=l35 lab=sw4}
C {lab_pin.sym} 680 230 0 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 600 60 0 0 {name=N5 nfin=12 l=20n}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=sw4}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=c4}
C {lab_pin.sym} 620 90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 60 0 0 {name=l40 lab=vss}
C {capa.sym} 800 -140 0 0 {name=C11 value="\{7.7555e-15*cap_scale\}" m=1}
C {lab_pin.sym} 800 -170 0 0 {name=l41 lab=node}
C {lab_pin.sym} 800 -110 0 0 {name=l42 lab=sw5}
C {capa.sym} 880 200 0 0 {name=C12 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 880 170 0 0 {name=l43 lab=sw5}
C {lab_pin.sym} 880 230 0 0 {name=l44 lab=vss}
C {nmos_lvt.sym} 800 60 0 0 {name=N6 nfin=23 l=20n}
C {lab_pin.sym} 820 30 0 0 {name=l45 lab=sw5}
C {lab_pin.sym} 780 60 0 0 {name=l46 lab=c5}
C {lab_pin.sym} 820 90 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l48 lab=vss}
C {capa.sym} 1000 -140 0 0 {name=C13 value="\{15.3780e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1000 -170 0 0 {name=l49 lab=node}
C {lab_pin.sym} 1000 -110 0 0 {name=l50 lab=sw6}
C {capa.sym} 1080 200 0 0 {name=C14 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1080 170 0 0 {name=l51 lab=sw6}
C {lab_pin.sym} 1080 230 0 0 {name=l52 lab=vss}
C {nmos_lvt.sym} 1000 60 0 0 {name=N7 nfin=45 l=20n}
C {lab_pin.sym} 1020 30 0 0 {name=l53 lab=sw6}
C {lab_pin.sym} 980 60 0 0 {name=l54 lab=c6}
C {lab_pin.sym} 1020 90 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l56 lab=vss}
