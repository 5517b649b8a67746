v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-fin pair keeps the input offset near 10 mV sigma} -160 260 0 0 0.2 0.2 {}
T {16-fin tail: a stronger tail shortens the sampling delay most at ss, which centres the offset at every corner} -160 290 0 0 0.2 0.2 {}
T {cross-coupled pairs at 2 fins, resolve 1 ps in well under 100 ps} -160 -120 0 0 0.2 0.2 {}
T {1-fin bridge keeps the losing output pulled low after the inputs swing} -120 380 0 0 0.2 0.2 {}
T {1-fin precharge on outputs and pair drains clears memory} -360 -160 0 0 0.2 0.2 {}
T {fb is compared with its own complement one inverter later,} -760 -200 0 0 0.2 0.2 {}
T {so the pair crossing lags fb by about the latch aperture} -760 -170 0 0 0.2 0.2 {}
T {fb inverter is two gates in series, like the tail and input pair, 2-fin on the pull-down that sets fbb's fall,} -760 -140 0 0 0.2 0.2 {}
T {so its delay tracks the latch's sampling delay across corners} -760 -110 0 0 0.2 0.2 {}
T {1-fin dummy inverter on fbd matches the gate load fbb sees from N15 and N16} -760 300 0 0 0.2 0.2 {}
T {1-fin nand latch holds the decision while both outputs precharge} 460 -160 0 0 0.2 0.2 {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=fb}
C {opin.sym} 1040 -200 0 0 {name=p3 lab=early}
C {opin.sym} 1040 -160 0 0 {name=p4 lab=early_b}
C {iopin.sym} -800 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 420 0 0 {name=p6 lab=vss}
C {nmos_lvt.sym} 0 320 0 0 {name=N1 nfin=16 l=20n}
C {lab_pin.sym} -20 320 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 290 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l4 lab=vss}
C {nmos_lvt.sym} -120 200 0 0 {name=N2 nfin=4 l=20n}
C {lab_pin.sym} -140 200 0 0 {name=l5 lab=fbd}
C {lab_pin.sym} -100 170 0 0 {name=l6 lab=da}
C {lab_pin.sym} -100 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -100 230 0 0 {name=l8 lab=tail}
C {nmos_lvt.sym} 120 200 0 0 {name=N3 nfin=4 l=20n}
C {lab_pin.sym} 100 200 0 0 {name=l9 lab=fbb}
C {lab_pin.sym} 140 170 0 0 {name=l10 lab=db}
C {lab_pin.sym} 140 200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 140 230 0 0 {name=l12 lab=tail}
C {nmos_lvt.sym} -120 80 0 0 {name=N4 nfin=2 l=20n}
C {lab_pin.sym} -140 80 0 0 {name=l13 lab=outb}
C {lab_pin.sym} -100 50 0 0 {name=l14 lab=outa}
C {lab_pin.sym} -100 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -100 110 0 0 {name=l16 lab=da}
C {nmos_lvt.sym} 120 80 0 0 {name=N5 nfin=2 l=20n}
C {lab_pin.sym} 100 80 0 0 {name=l17 lab=outa}
C {lab_pin.sym} 140 50 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 140 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 140 110 0 0 {name=l20 lab=db}
C {pmos_lvt.sym} -120 -40 0 0 {name=N6 nfin=2 l=20n}
C {lab_pin.sym} -140 -40 0 0 {name=l21 lab=outb}
C {lab_pin.sym} -100 -70 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -100 -10 0 0 {name=l24 lab=outa}
C {pmos_lvt.sym} 120 -40 0 0 {name=N7 nfin=2 l=20n}
C {lab_pin.sym} 100 -40 0 0 {name=l25 lab=outa}
C {lab_pin.sym} 140 -70 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 140 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 140 -10 0 0 {name=l28 lab=outb}
C {nmos_lvt.sym} 0 200 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=da}
C {lab_pin.sym} 20 200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=db}
C {pmos_lvt.sym} -280 -40 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} -300 -40 0 0 {name=l33 lab=clk}
C {lab_pin.sym} -260 -70 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -260 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -260 -10 0 0 {name=l36 lab=outa}
C {pmos_lvt.sym} 280 -40 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 260 -40 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 300 -70 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 300 -40 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 300 -10 0 0 {name=l40 lab=outb}
C {pmos_lvt.sym} -280 120 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} -300 120 0 0 {name=l41 lab=clk}
C {lab_pin.sym} -260 90 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -260 120 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -260 150 0 0 {name=l44 lab=da}
C {pmos_lvt.sym} 280 120 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 260 120 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 300 90 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 300 120 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 300 150 0 0 {name=l48 lab=db}
C {pmos_lvt.sym} -680 -40 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} -700 -40 0 0 {name=l49 lab=fb}
C {lab_pin.sym} -660 -70 0 0 {name=l50 lab=pmid}
C {lab_pin.sym} -660 -40 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -660 -10 0 0 {name=l52 lab=fbb}
C {nmos_lvt.sym} -680 100 0 0 {name=N14 nfin=2 l=20n}
C {lab_pin.sym} -700 100 0 0 {name=l53 lab=fb}
C {lab_pin.sym} -660 70 0 0 {name=l54 lab=fbb}
C {lab_pin.sym} -660 100 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -660 130 0 0 {name=l56 lab=nmid}
C {pmos_lvt.sym} -520 -40 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} -540 -40 0 0 {name=l57 lab=fbb}
C {lab_pin.sym} -500 -70 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} -500 -40 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -500 -10 0 0 {name=l60 lab=fbd}
C {nmos_lvt.sym} -520 100 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} -540 100 0 0 {name=l61 lab=fbb}
C {lab_pin.sym} -500 70 0 0 {name=l62 lab=fbd}
C {lab_pin.sym} -500 100 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -500 130 0 0 {name=l64 lab=vss}
C {pmos_lvt.sym} 480 -40 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 460 -40 0 0 {name=l65 lab=outa}
C {lab_pin.sym} 500 -70 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 500 -40 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 500 -10 0 0 {name=l68 lab=early}
C {pmos_lvt.sym} 600 -40 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 580 -40 0 0 {name=l69 lab=early_b}
C {lab_pin.sym} 620 -70 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 620 -40 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 -10 0 0 {name=l72 lab=early}
C {nmos_lvt.sym} 480 80 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 460 80 0 0 {name=l73 lab=outa}
C {lab_pin.sym} 500 50 0 0 {name=l74 lab=early}
C {lab_pin.sym} 500 80 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 500 110 0 0 {name=l76 lab=sa}
C {nmos_lvt.sym} 480 200 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} 460 200 0 0 {name=l77 lab=early_b}
C {lab_pin.sym} 500 170 0 0 {name=l78 lab=sa}
C {lab_pin.sym} 500 200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 500 230 0 0 {name=l80 lab=vss}
C {pmos_lvt.sym} 760 -40 0 0 {name=N21 nfin=1 l=20n}
C {lab_pin.sym} 740 -40 0 0 {name=l81 lab=outb}
C {lab_pin.sym} 780 -70 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 780 -40 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 780 -10 0 0 {name=l84 lab=early_b}
C {pmos_lvt.sym} 880 -40 0 0 {name=N22 nfin=1 l=20n}
C {lab_pin.sym} 860 -40 0 0 {name=l85 lab=early}
C {lab_pin.sym} 900 -70 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 900 -40 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 900 -10 0 0 {name=l88 lab=early_b}
C {nmos_lvt.sym} 760 80 0 0 {name=N23 nfin=1 l=20n}
C {lab_pin.sym} 740 80 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 780 50 0 0 {name=l90 lab=early_b}
C {lab_pin.sym} 780 80 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 780 110 0 0 {name=l92 lab=sb}
C {nmos_lvt.sym} 760 200 0 0 {name=N24 nfin=1 l=20n}
C {lab_pin.sym} 740 200 0 0 {name=l93 lab=early}
C {lab_pin.sym} 780 170 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 780 200 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 780 230 0 0 {name=l96 lab=vss}
C {capa.sym} -200 460 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 430 0 0 {name=l97 lab=fbb}
C {lab_pin.sym} -200 490 0 0 {name=l98 lab=vss}
C {capa.sym} -100 460 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -100 430 0 0 {name=l99 lab=fbd}
C {lab_pin.sym} -100 490 0 0 {name=l100 lab=vss}
C {capa.sym} 0 460 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 430 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 0 490 0 0 {name=l102 lab=vss}
C {capa.sym} 100 460 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 100 430 0 0 {name=l103 lab=da}
C {lab_pin.sym} 100 490 0 0 {name=l104 lab=vss}
C {capa.sym} 200 460 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 430 0 0 {name=l105 lab=db}
C {lab_pin.sym} 200 490 0 0 {name=l106 lab=vss}
C {capa.sym} 300 460 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 300 430 0 0 {name=l107 lab=outa}
C {lab_pin.sym} 300 490 0 0 {name=l108 lab=vss}
C {capa.sym} 400 460 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 430 0 0 {name=l109 lab=outb}
C {lab_pin.sym} 400 490 0 0 {name=l110 lab=vss}
C {capa.sym} 500 460 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 500 430 0 0 {name=l111 lab=sa}
C {lab_pin.sym} 500 490 0 0 {name=l112 lab=vss}
C {capa.sym} 600 460 0 0 {name=C9 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 600 430 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 600 490 0 0 {name=l114 lab=vss}
C {lab_pin.sym} -800 -200 0 0 {name=l115 lab=clk}
C {lab_pin.sym} -800 -160 0 0 {name=l116 lab=fb}
C {lab_pin.sym} 1040 -200 0 0 {name=l117 lab=early}
C {lab_pin.sym} 1040 -160 0 0 {name=l118 lab=early_b}
C {lab_pin.sym} -800 -300 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -800 420 0 0 {name=l120 lab=vss}
C {pmos_lvt.sym} -680 -120 0 0 {name=N25 nfin=1 l=20n}
C {lab_pin.sym} -700 -120 0 0 {name=l121 lab=fb}
C {lab_pin.sym} -660 -150 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -660 -120 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} -660 -90 0 0 {name=l124 lab=pmid}
C {nmos_lvt.sym} -680 200 0 0 {name=N26 nfin=2 l=20n}
C {lab_pin.sym} -700 200 0 0 {name=l125 lab=fb}
C {lab_pin.sym} -660 170 0 0 {name=l126 lab=nmid}
C {lab_pin.sym} -660 200 0 0 {name=l127 lab=vss}
C {lab_pin.sym} -660 230 0 0 {name=l128 lab=vss}
C {pmos_lvt.sym} -360 280 0 0 {name=N27 nfin=1 l=20n}
C {lab_pin.sym} -380 280 0 0 {name=l129 lab=fbd}
C {lab_pin.sym} -340 250 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} -340 280 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} -340 310 0 0 {name=l132 lab=dummy}
C {nmos_lvt.sym} -360 380 0 0 {name=N28 nfin=1 l=20n}
C {lab_pin.sym} -380 380 0 0 {name=l133 lab=fbd}
C {lab_pin.sym} -340 350 0 0 {name=l134 lab=dummy}
C {lab_pin.sym} -340 380 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -340 410 0 0 {name=l136 lab=vss}
