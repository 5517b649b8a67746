v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main inverters at 20 fins alone make band 0, the slowest, with 4 GHz near code 64 at ff} -260 -300 0 0 0.2 0.2 {}
T {latch at 8 fins, 0.4 of the band 0 drive: holds the pair complementary and still lets band 0 run} 140 -300 0 0 0.2 0.2 {}
T {b0 legs of 10 fins lift the drive by about 1.35 a band} -260 -660 0 0 0.2 0.2 {}
T {b1 legs of 28 fins put band 3 at about 2.35 times band 0} -260 -700 0 0 0.2 0.2 {}
T {switches at 1.5 times their leg, next to the rail, so that an idle leg only loads the ring node with its drain} -260 -620 0 0 0.2 0.2 {}
T {every gate at the kit's one length of 20 nm; the random jitter rows leave room for its flicker noise} -260 240 0 0 0.2 0.2 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=inp}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=inn}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=inn}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=b0}
C {lab_pin.sym} -600 -80 0 0 {name=l3 lab=b0}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=b1}
C {lab_pin.sym} -600 -40 0 0 {name=l4 lab=b1}
C {ipin.sym} -600 0 0 0 {name=p5 lab=b0_n}
C {lab_pin.sym} -600 0 0 0 {name=l5 lab=b0_n}
C {ipin.sym} -600 40 0 0 {name=p6 lab=b1_n}
C {lab_pin.sym} -600 40 0 0 {name=l6 lab=b1_n}
C {opin.sym} -600 80 0 0 {name=p7 lab=outp}
C {lab_pin.sym} -600 80 0 0 {name=l7 lab=outp}
C {opin.sym} -600 120 0 0 {name=p8 lab=outn}
C {lab_pin.sym} -600 120 0 0 {name=l8 lab=outn}
C {iopin.sym} -600 160 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} -600 160 0 0 {name=l9 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p10 lab=vss}
C {lab_pin.sym} -600 200 0 0 {name=l10 lab=vss}
C {pmos_lvt.sym} -200 -60 0 0 {name=N1 nfin=20 l=20n}
C {lab_pin.sym} -180 -90 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l12 lab=inp}
C {lab_pin.sym} -180 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -180 -60 0 0 {name=l14 lab=vdd}
C {nmos_lvt.sym} -200 60 0 0 {name=N2 nfin=20 l=20n}
C {lab_pin.sym} -180 30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} -220 60 0 0 {name=l16 lab=inp}
C {lab_pin.sym} -180 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -180 60 0 0 {name=l18 lab=vss}
C {pmos_lvt.sym} 0 -60 0 0 {name=N3 nfin=20 l=20n}
C {lab_pin.sym} 20 -90 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 20 -60 0 0 {name=l22 lab=vdd}
C {nmos_lvt.sym} 0 60 0 0 {name=N4 nfin=20 l=20n}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=outp}
C {lab_pin.sym} -20 60 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l26 lab=vss}
C {pmos_lvt.sym} 200 -60 0 0 {name=N5 nfin=8 l=20n}
C {lab_pin.sym} 220 -90 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 220 -60 0 0 {name=l30 lab=vdd}
C {nmos_lvt.sym} 200 60 0 0 {name=N6 nfin=8 l=20n}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 180 60 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 220 90 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l34 lab=vss}
C {pmos_lvt.sym} 400 -60 0 0 {name=N7 nfin=8 l=20n}
C {lab_pin.sym} 420 -90 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 420 -30 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 420 -60 0 0 {name=l38 lab=vdd}
C {nmos_lvt.sym} 400 60 0 0 {name=N8 nfin=8 l=20n}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 380 60 0 0 {name=l40 lab=outn}
C {lab_pin.sym} 420 90 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l42 lab=vss}
C {pmos_lvt.sym} -200 -520 0 0 {name=N9 nfin=14 l=20n}
C {lab_pin.sym} -180 -550 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -220 -520 0 0 {name=l44 lab=b0_n}
C {lab_pin.sym} -180 -490 0 0 {name=l45 lab=up0_outn}
C {lab_pin.sym} -180 -520 0 0 {name=l46 lab=vdd}
C {pmos_lvt.sym} -200 -420 0 0 {name=N10 nfin=10 l=20n}
C {lab_pin.sym} -180 -450 0 0 {name=l47 lab=up0_outn}
C {lab_pin.sym} -220 -420 0 0 {name=l48 lab=inp}
C {lab_pin.sym} -180 -390 0 0 {name=l49 lab=outn}
C {lab_pin.sym} -180 -420 0 0 {name=l50 lab=vdd}
C {nmos_lvt.sym} -200 420 0 0 {name=N11 nfin=10 l=20n}
C {lab_pin.sym} -180 390 0 0 {name=l51 lab=outn}
C {lab_pin.sym} -220 420 0 0 {name=l52 lab=inp}
C {lab_pin.sym} -180 450 0 0 {name=l53 lab=down0_outn}
C {lab_pin.sym} -180 420 0 0 {name=l54 lab=vss}
C {nmos_lvt.sym} -200 520 0 0 {name=N12 nfin=14 l=20n}
C {lab_pin.sym} -180 490 0 0 {name=l55 lab=down0_outn}
C {lab_pin.sym} -220 520 0 0 {name=l56 lab=b0}
C {lab_pin.sym} -180 550 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -180 520 0 0 {name=l58 lab=vss}
C {capa.sym} -120 -300 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -120 -330 0 0 {name=l59 lab=up0_outn}
C {lab_pin.sym} -120 -270 0 0 {name=l60 lab=vss}
C {capa.sym} -120 300 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -120 270 0 0 {name=l61 lab=down0_outn}
C {lab_pin.sym} -120 330 0 0 {name=l62 lab=vss}
C {pmos_lvt.sym} 0 -520 0 0 {name=N13 nfin=14 l=20n}
C {lab_pin.sym} 20 -550 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 -520 0 0 {name=l64 lab=b0_n}
C {lab_pin.sym} 20 -490 0 0 {name=l65 lab=up0_outp}
C {lab_pin.sym} 20 -520 0 0 {name=l66 lab=vdd}
C {pmos_lvt.sym} 0 -420 0 0 {name=N14 nfin=10 l=20n}
C {lab_pin.sym} 20 -450 0 0 {name=l67 lab=up0_outp}
C {lab_pin.sym} -20 -420 0 0 {name=l68 lab=inn}
C {lab_pin.sym} 20 -390 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 20 -420 0 0 {name=l70 lab=vdd}
C {nmos_lvt.sym} 0 420 0 0 {name=N15 nfin=10 l=20n}
C {lab_pin.sym} 20 390 0 0 {name=l71 lab=outp}
C {lab_pin.sym} -20 420 0 0 {name=l72 lab=inn}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=down0_outp}
C {lab_pin.sym} 20 420 0 0 {name=l74 lab=vss}
C {nmos_lvt.sym} 0 520 0 0 {name=N16 nfin=14 l=20n}
C {lab_pin.sym} 20 490 0 0 {name=l75 lab=down0_outp}
C {lab_pin.sym} -20 520 0 0 {name=l76 lab=b0}
C {lab_pin.sym} 20 550 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l78 lab=vss}
C {capa.sym} 80 -300 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 80 -330 0 0 {name=l79 lab=up0_outp}
C {lab_pin.sym} 80 -270 0 0 {name=l80 lab=vss}
C {capa.sym} 80 300 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 80 270 0 0 {name=l81 lab=down0_outp}
C {lab_pin.sym} 80 330 0 0 {name=l82 lab=vss}
C {pmos_lvt.sym} 200 -520 0 0 {name=N17 nfin=42 l=20n}
C {lab_pin.sym} 220 -550 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 180 -520 0 0 {name=l84 lab=b1_n}
C {lab_pin.sym} 220 -490 0 0 {name=l85 lab=up1_outn}
C {lab_pin.sym} 220 -520 0 0 {name=l86 lab=vdd}
C {pmos_lvt.sym} 200 -420 0 0 {name=N18 nfin=28 l=20n}
C {lab_pin.sym} 220 -450 0 0 {name=l87 lab=up1_outn}
C {lab_pin.sym} 180 -420 0 0 {name=l88 lab=inp}
C {lab_pin.sym} 220 -390 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 220 -420 0 0 {name=l90 lab=vdd}
C {nmos_lvt.sym} 200 420 0 0 {name=N19 nfin=28 l=20n}
C {lab_pin.sym} 220 390 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 180 420 0 0 {name=l92 lab=inp}
C {lab_pin.sym} 220 450 0 0 {name=l93 lab=down1_outn}
C {lab_pin.sym} 220 420 0 0 {name=l94 lab=vss}
C {nmos_lvt.sym} 200 520 0 0 {name=N20 nfin=42 l=20n}
C {lab_pin.sym} 220 490 0 0 {name=l95 lab=down1_outn}
C {lab_pin.sym} 180 520 0 0 {name=l96 lab=b1}
C {lab_pin.sym} 220 550 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l98 lab=vss}
C {capa.sym} 280 -300 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 280 -330 0 0 {name=l99 lab=up1_outn}
C {lab_pin.sym} 280 -270 0 0 {name=l100 lab=vss}
C {capa.sym} 280 300 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 280 270 0 0 {name=l101 lab=down1_outn}
C {lab_pin.sym} 280 330 0 0 {name=l102 lab=vss}
C {pmos_lvt.sym} 400 -520 0 0 {name=N21 nfin=42 l=20n}
C {lab_pin.sym} 420 -550 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 380 -520 0 0 {name=l104 lab=b1_n}
C {lab_pin.sym} 420 -490 0 0 {name=l105 lab=up1_outp}
C {lab_pin.sym} 420 -520 0 0 {name=l106 lab=vdd}
C {pmos_lvt.sym} 400 -420 0 0 {name=N22 nfin=28 l=20n}
C {lab_pin.sym} 420 -450 0 0 {name=l107 lab=up1_outp}
C {lab_pin.sym} 380 -420 0 0 {name=l108 lab=inn}
C {lab_pin.sym} 420 -390 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 420 -420 0 0 {name=l110 lab=vdd}
C {nmos_lvt.sym} 400 420 0 0 {name=N23 nfin=28 l=20n}
C {lab_pin.sym} 420 390 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 380 420 0 0 {name=l112 lab=inn}
C {lab_pin.sym} 420 450 0 0 {name=l113 lab=down1_outp}
C {lab_pin.sym} 420 420 0 0 {name=l114 lab=vss}
C {nmos_lvt.sym} 400 520 0 0 {name=N24 nfin=42 l=20n}
C {lab_pin.sym} 420 490 0 0 {name=l115 lab=down1_outp}
C {lab_pin.sym} 380 520 0 0 {name=l116 lab=b1}
C {lab_pin.sym} 420 550 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l118 lab=vss}
C {capa.sym} 480 -300 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 480 -330 0 0 {name=l119 lab=up1_outp}
C {lab_pin.sym} 480 -270 0 0 {name=l120 lab=vss}
C {capa.sym} 480 300 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 480 270 0 0 {name=l121 lab=down1_outp}
C {lab_pin.sym} 480 330 0 0 {name=l122 lab=vss}
