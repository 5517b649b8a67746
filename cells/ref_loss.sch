v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two ramps, each recharged by a pmos while ref holds one level and discharged by a weak nmos stack while it holds the other} -560 -420 0 0 0.2 0.2 {}
T {a falls while ref is low and b while ref is high, and the nand raises lost once either has fallen past its trip point} -560 -390 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=ref}
C {opin.sym} -600 -160 0 0 {name=p2 lab=lost}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vss}
C {lab_pin.sym} -600 -200 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -600 -160 0 0 {name=l2 lab=lost}
C {lab_pin.sym} -600 -120 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -600 -80 0 0 {name=l4 lab=vss}
T {2-fin input inverter, four fins of load on ref_b} -460 -280 0 0 0.2 0.2 {}
T {and enough drive for ramp a's 12-fin pmos} -460 -260 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -400 -60 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} -420 -60 0 0 {name=l5 lab=ref}
C {lab_pin.sym} -380 -90 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -380 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -380 -30 0 1 {name=l8 lab=refb}
C {nmos_lvt.sym} -400 60 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} -420 60 0 0 {name=l9 lab=ref}
C {lab_pin.sym} -380 30 0 1 {name=l10 lab=refb}
C {lab_pin.sym} -380 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -380 90 0 1 {name=l12 lab=vss}
T {2 fins, drives ramp b's gates} -260 -220 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -200 -60 0 0 {name=N3 nfin=2 l=20n}
C {lab_pin.sym} -220 -60 0 0 {name=l13 lab=refb}
C {lab_pin.sym} -180 -90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -180 -30 0 1 {name=l16 lab=refd}
C {nmos_lvt.sym} -200 60 0 0 {name=N4 nfin=2 l=20n}
C {lab_pin.sym} -220 60 0 0 {name=l17 lab=refb}
C {lab_pin.sym} -180 30 0 1 {name=l18 lab=refd}
C {lab_pin.sym} -180 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -180 90 0 1 {name=l20 lab=vss}
T {ramp a, falls while ref is low} -40 -280 0 0 0.2 0.2 {}
T {12 fins recharge a fallen ramp past the nand's trip} -40 -250 0 0 0.2 0.2 {}
T {within about 0.6 ns at every corner} -40 -230 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 -60 0 0 {name=N5 nfin=12 l=20n}
C {lab_pin.sym} -20 -60 0 0 {name=l21 lab=refb}
C {lab_pin.sym} 20 -90 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l24 lab=a}
T {three one-fin nmos in series make the weak} -40 330 0 0 0.2 0.2 {}
T {discharge, since the kit has one gate length} -40 350 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 60 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} -20 60 0 0 {name=l25 lab=refb}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=a}
C {lab_pin.sym} 20 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l28 lab=sa1}
C {nmos_lvt.sym} 0 160 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} -20 160 0 0 {name=l29 lab=refb}
C {lab_pin.sym} 20 130 0 1 {name=l30 lab=sa1}
C {lab_pin.sym} 20 160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=sa2}
C {nmos_lvt.sym} 0 260 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=refb}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=sa2}
C {lab_pin.sym} 20 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l36 lab=vss}
T {0.43 pF with the stack gives about 9 ns} 80 120 0 0 0.2 0.2 {}
T {to the trip at tt, 5.5 ns at ff} 80 140 0 0 0.2 0.2 {}
C {capa.sym} 120 60 0 0 {name=C1 value="\{430e-15*cap_scale\}" m=1}
C {lab_pin.sym} 120 30 0 0 {name=l37 lab=a}
C {lab_pin.sym} 120 90 0 0 {name=l38 lab=vss}
T {ramp b, falls while ref is high, sized as ramp a} 260 -280 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 -60 0 0 {name=N9 nfin=12 l=20n}
C {lab_pin.sym} 280 -60 0 0 {name=l39 lab=refd}
C {lab_pin.sym} 320 -90 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l42 lab=b}
C {nmos_lvt.sym} 300 60 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 280 60 0 0 {name=l43 lab=refd}
C {lab_pin.sym} 320 30 0 1 {name=l44 lab=b}
C {lab_pin.sym} 320 60 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l46 lab=sb1}
C {nmos_lvt.sym} 300 160 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 280 160 0 0 {name=l47 lab=refd}
C {lab_pin.sym} 320 130 0 1 {name=l48 lab=sb1}
C {lab_pin.sym} 320 160 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 320 190 0 1 {name=l50 lab=sb2}
C {nmos_lvt.sym} 300 260 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 280 260 0 0 {name=l51 lab=refd}
C {lab_pin.sym} 320 230 0 1 {name=l52 lab=sb2}
C {lab_pin.sym} 320 260 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 320 290 0 1 {name=l54 lab=vss}
C {capa.sym} 420 60 0 0 {name=C2 value="\{430e-15*cap_scale\}" m=1}
C {lab_pin.sym} 420 30 0 0 {name=l55 lab=b}
C {lab_pin.sym} 420 90 0 0 {name=l56 lab=vss}
T {one-fin nand, whose trip point} 560 -280 0 0 0.2 0.2 {}
T {ends both ramps} 560 -260 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 -60 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 580 -60 0 0 {name=l57 lab=a}
C {lab_pin.sym} 620 -90 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l60 lab=y}
C {pmos_lvt.sym} 740 -60 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 720 -60 0 0 {name=l61 lab=b}
C {lab_pin.sym} 760 -90 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 760 -60 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 760 -30 0 1 {name=l64 lab=y}
C {nmos_lvt.sym} 600 60 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 580 60 0 0 {name=l65 lab=a}
C {lab_pin.sym} 620 30 0 1 {name=l66 lab=y}
C {lab_pin.sym} 620 60 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=l68 lab=sn}
C {nmos_lvt.sym} 600 160 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 580 160 0 0 {name=l69 lab=b}
C {lab_pin.sym} 620 130 0 1 {name=l70 lab=sn}
C {lab_pin.sym} 620 160 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 190 0 1 {name=l72 lab=vss}
T {one-fin inverters sharpen the nand's slow edge} 860 -280 0 0 0.2 0.2 {}
T {and drive one logic input} 860 -260 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 900 -60 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 880 -60 0 0 {name=l73 lab=y}
C {lab_pin.sym} 920 -90 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 920 -60 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l76 lab=yb}
C {nmos_lvt.sym} 900 60 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 880 60 0 0 {name=l77 lab=y}
C {lab_pin.sym} 920 30 0 1 {name=l78 lab=yb}
C {lab_pin.sym} 920 60 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l80 lab=vss}
C {pmos_lvt.sym} 1060 -60 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 1040 -60 0 0 {name=l81 lab=yb}
C {lab_pin.sym} 1080 -90 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1080 -60 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1080 -30 0 1 {name=l84 lab=lost}
C {nmos_lvt.sym} 1060 60 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} 1040 60 0 0 {name=l85 lab=yb}
C {lab_pin.sym} 1080 30 0 1 {name=l86 lab=lost}
C {lab_pin.sym} 1080 60 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1080 90 0 1 {name=l88 lab=vss}
T {wire load} -400 460 0 0 0.2 0.2 {}
C {capa.sym} -400 540 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -400 510 0 0 {name=l89 lab=refb}
C {lab_pin.sym} -400 570 0 0 {name=l90 lab=vss}
C {capa.sym} -300 540 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -300 510 0 0 {name=l91 lab=refd}
C {lab_pin.sym} -300 570 0 0 {name=l92 lab=vss}
C {capa.sym} -200 540 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 510 0 0 {name=l93 lab=a}
C {lab_pin.sym} -200 570 0 0 {name=l94 lab=vss}
C {capa.sym} -100 540 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -100 510 0 0 {name=l95 lab=b}
C {lab_pin.sym} -100 570 0 0 {name=l96 lab=vss}
C {capa.sym} 0 540 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 510 0 0 {name=l97 lab=sa1}
C {lab_pin.sym} 0 570 0 0 {name=l98 lab=vss}
C {capa.sym} 100 540 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 100 510 0 0 {name=l99 lab=sa2}
C {lab_pin.sym} 100 570 0 0 {name=l100 lab=vss}
C {capa.sym} 200 540 0 0 {name=C9 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 510 0 0 {name=l101 lab=sb1}
C {lab_pin.sym} 200 570 0 0 {name=l102 lab=vss}
C {capa.sym} 300 540 0 0 {name=C10 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 300 510 0 0 {name=l103 lab=sb2}
C {lab_pin.sym} 300 570 0 0 {name=l104 lab=vss}
C {capa.sym} 400 540 0 0 {name=C11 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 510 0 0 {name=l105 lab=y}
C {lab_pin.sym} 400 570 0 0 {name=l106 lab=vss}
C {capa.sym} 500 540 0 0 {name=C12 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 500 510 0 0 {name=l107 lab=sn}
C {lab_pin.sym} 500 570 0 0 {name=l108 lab=vss}
C {capa.sym} 600 540 0 0 {name=C13 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 600 510 0 0 {name=l109 lab=yb}
C {lab_pin.sym} 600 570 0 0 {name=l110 lab=vss}
