v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {single-ended units alternate between np and nn, so the pair stays balanced} -260 -300 0 0 0.2 0.2 {}
T {unit cap on one node and a one-fin switch like coarse bit 0, so 12 units span about 1.55 bit-0 steps in every band and corner} -260 -260 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=np}
C {lab_pin.sym} -600 -160 0 0 {name=l129 lab=np}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=nn}
C {lab_pin.sym} -600 -120 0 0 {name=l130 lab=nn}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=u0}
C {lab_pin.sym} -600 -80 0 0 {name=l131 lab=u0}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=u1}
C {lab_pin.sym} -600 -40 0 0 {name=l132 lab=u1}
C {ipin.sym} -600 0 0 0 {name=p5 lab=u2}
C {lab_pin.sym} -600 0 0 0 {name=l133 lab=u2}
C {ipin.sym} -600 40 0 0 {name=p6 lab=u3}
C {lab_pin.sym} -600 40 0 0 {name=l134 lab=u3}
C {ipin.sym} -600 80 0 0 {name=p7 lab=u4}
C {lab_pin.sym} -600 80 0 0 {name=l135 lab=u4}
C {ipin.sym} -600 120 0 0 {name=p8 lab=u5}
C {lab_pin.sym} -600 120 0 0 {name=l136 lab=u5}
C {ipin.sym} -600 160 0 0 {name=p9 lab=u6}
C {lab_pin.sym} -600 160 0 0 {name=l137 lab=u6}
C {ipin.sym} -600 200 0 0 {name=p10 lab=u7}
C {lab_pin.sym} -600 200 0 0 {name=l138 lab=u7}
C {ipin.sym} -600 240 0 0 {name=p11 lab=u8}
C {lab_pin.sym} -600 240 0 0 {name=l139 lab=u8}
C {ipin.sym} -600 280 0 0 {name=p12 lab=u9}
C {lab_pin.sym} -600 280 0 0 {name=l140 lab=u9}
C {ipin.sym} -600 320 0 0 {name=p13 lab=u10}
C {lab_pin.sym} -600 320 0 0 {name=l141 lab=u10}
C {ipin.sym} -600 360 0 0 {name=p14 lab=u11}
C {lab_pin.sym} -600 360 0 0 {name=l142 lab=u11}
C {ipin.sym} -600 400 0 0 {name=p15 lab=u12}
C {lab_pin.sym} -600 400 0 0 {name=l143 lab=u12}
C {ipin.sym} -600 440 0 0 {name=p16 lab=u13}
C {lab_pin.sym} -600 440 0 0 {name=l144 lab=u13}
C {ipin.sym} -600 480 0 0 {name=p17 lab=u14}
C {lab_pin.sym} -600 480 0 0 {name=l145 lab=u14}
C {ipin.sym} -600 520 0 0 {name=p18 lab=u15}
C {lab_pin.sym} -600 520 0 0 {name=l146 lab=u15}
C {iopin.sym} -600 560 0 0 {name=p19 lab=vss}
C {lab_pin.sym} -600 560 0 0 {name=l147 lab=vss}
C {capa.sym} -200 -140 0 0 {name=C1 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} -200 -170 0 0 {name=l1 lab=np}
C {lab_pin.sym} -200 -110 0 0 {name=l2 lab=sw0}
C {capa.sym} -120 200 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -120 170 0 0 {name=l3 lab=sw0}
C {lab_pin.sym} -120 230 0 0 {name=l4 lab=vss}
C {nmos_lvt.sym} -200 60 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -180 30 0 0 {name=l5 lab=sw0}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=u0}
C {lab_pin.sym} -180 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 60 0 0 {name=l8 lab=vss}
C {capa.sym} 0 -140 0 0 {name=C3 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l9 lab=nn}
C {lab_pin.sym} 0 -110 0 0 {name=l10 lab=sw1}
C {capa.sym} 80 200 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 80 170 0 0 {name=l11 lab=sw1}
C {lab_pin.sym} 80 230 0 0 {name=l12 lab=vss}
C {nmos_lvt.sym} 0 60 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=sw1}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=u1}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=vss}
C {capa.sym} 200 -140 0 0 {name=C5 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 200 -170 0 0 {name=l17 lab=np}
C {lab_pin.sym} 200 -110 0 0 {name=l18 lab=sw2}
C {capa.sym} 280 200 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 280 170 0 0 {name=l19 lab=sw2}
C {lab_pin.sym} 280 230 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 200 60 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=sw2}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=u2}
C {lab_pin.sym} 220 90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l24 lab=vss}
C {capa.sym} 400 -140 0 0 {name=C7 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 400 -170 0 0 {name=l25 lab=nn}
C {lab_pin.sym} 400 -110 0 0 {name=l26 lab=sw3}
C {capa.sym} 480 200 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=sw3}
C {lab_pin.sym} 480 230 0 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 400 60 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=sw3}
C {lab_pin.sym} 380 60 0 0 {name=l30 lab=u3}
C {lab_pin.sym} 420 90 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l32 lab=vss}
C {capa.sym} 600 -140 0 0 {name=C9 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 600 -170 0 0 {name=l33 lab=np}
C {lab_pin.sym} 600 -110 0 0 {name=l34 lab=sw4}
C {capa.sym} 680 200 0 0 {name=C10 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 680 170 0 0 {name=l35 lab=sw4}
C {lab_pin.sym} 680 230 0 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 600 60 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=sw4}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=u4}
C {lab_pin.sym} 620 90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 60 0 0 {name=l40 lab=vss}
C {capa.sym} 800 -140 0 0 {name=C11 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 800 -170 0 0 {name=l41 lab=nn}
C {lab_pin.sym} 800 -110 0 0 {name=l42 lab=sw5}
C {capa.sym} 880 200 0 0 {name=C12 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 880 170 0 0 {name=l43 lab=sw5}
C {lab_pin.sym} 880 230 0 0 {name=l44 lab=vss}
C {nmos_lvt.sym} 800 60 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 820 30 0 0 {name=l45 lab=sw5}
C {lab_pin.sym} 780 60 0 0 {name=l46 lab=u5}
C {lab_pin.sym} 820 90 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l48 lab=vss}
C {capa.sym} 1000 -140 0 0 {name=C13 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1000 -170 0 0 {name=l49 lab=np}
C {lab_pin.sym} 1000 -110 0 0 {name=l50 lab=sw6}
C {capa.sym} 1080 200 0 0 {name=C14 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1080 170 0 0 {name=l51 lab=sw6}
C {lab_pin.sym} 1080 230 0 0 {name=l52 lab=vss}
C {nmos_lvt.sym} 1000 60 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 1020 30 0 0 {name=l53 lab=sw6}
C {lab_pin.sym} 980 60 0 0 {name=l54 lab=u6}
C {lab_pin.sym} 1020 90 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l56 lab=vss}
C {capa.sym} 1200 -140 0 0 {name=C15 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1200 -170 0 0 {name=l57 lab=nn}
C {lab_pin.sym} 1200 -110 0 0 {name=l58 lab=sw7}
C {capa.sym} 1280 200 0 0 {name=C16 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l59 lab=sw7}
C {lab_pin.sym} 1280 230 0 0 {name=l60 lab=vss}
C {nmos_lvt.sym} 1200 60 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} 1220 30 0 0 {name=l61 lab=sw7}
C {lab_pin.sym} 1180 60 0 0 {name=l62 lab=u7}
C {lab_pin.sym} 1220 90 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 60 0 0 {name=l64 lab=vss}
C {capa.sym} 1400 -140 0 0 {name=C17 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1400 -170 0 0 {name=l65 lab=np}
C {lab_pin.sym} 1400 -110 0 0 {name=l66 lab=sw8}
C {capa.sym} 1480 200 0 0 {name=C18 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1480 170 0 0 {name=l67 lab=sw8}
C {lab_pin.sym} 1480 230 0 0 {name=l68 lab=vss}
C {nmos_lvt.sym} 1400 60 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} 1420 30 0 0 {name=l69 lab=sw8}
C {lab_pin.sym} 1380 60 0 0 {name=l70 lab=u8}
C {lab_pin.sym} 1420 90 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 60 0 0 {name=l72 lab=vss}
C {capa.sym} 1600 -140 0 0 {name=C19 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1600 -170 0 0 {name=l73 lab=nn}
C {lab_pin.sym} 1600 -110 0 0 {name=l74 lab=sw9}
C {capa.sym} 1680 200 0 0 {name=C20 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l75 lab=sw9}
C {lab_pin.sym} 1680 230 0 0 {name=l76 lab=vss}
C {nmos_lvt.sym} 1600 60 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 1620 30 0 0 {name=l77 lab=sw9}
C {lab_pin.sym} 1580 60 0 0 {name=l78 lab=u9}
C {lab_pin.sym} 1620 90 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 60 0 0 {name=l80 lab=vss}
C {capa.sym} 1800 -140 0 0 {name=C21 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1800 -170 0 0 {name=l81 lab=np}
C {lab_pin.sym} 1800 -110 0 0 {name=l82 lab=sw10}
C {capa.sym} 1880 200 0 0 {name=C22 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1880 170 0 0 {name=l83 lab=sw10}
C {lab_pin.sym} 1880 230 0 0 {name=l84 lab=vss}
C {nmos_lvt.sym} 1800 60 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 1820 30 0 0 {name=l85 lab=sw10}
C {lab_pin.sym} 1780 60 0 0 {name=l86 lab=u10}
C {lab_pin.sym} 1820 90 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 60 0 0 {name=l88 lab=vss}
C {capa.sym} 2000 -140 0 0 {name=C23 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 2000 -170 0 0 {name=l89 lab=nn}
C {lab_pin.sym} 2000 -110 0 0 {name=l90 lab=sw11}
C {capa.sym} 2080 200 0 0 {name=C24 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2080 170 0 0 {name=l91 lab=sw11}
C {lab_pin.sym} 2080 230 0 0 {name=l92 lab=vss}
C {nmos_lvt.sym} 2000 60 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 2020 30 0 0 {name=l93 lab=sw11}
C {lab_pin.sym} 1980 60 0 0 {name=l94 lab=u11}
C {lab_pin.sym} 2020 90 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 60 0 0 {name=l96 lab=vss}
C {capa.sym} 2200 -140 0 0 {name=C25 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 2200 -170 0 0 {name=l97 lab=np}
C {lab_pin.sym} 2200 -110 0 0 {name=l98 lab=sw12}
C {capa.sym} 2280 200 0 0 {name=C26 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2280 170 0 0 {name=l99 lab=sw12}
C {lab_pin.sym} 2280 230 0 0 {name=l100 lab=vss}
C {nmos_lvt.sym} 2200 60 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 2220 30 0 0 {name=l101 lab=sw12}
C {lab_pin.sym} 2180 60 0 0 {name=l102 lab=u12}
C {lab_pin.sym} 2220 90 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2220 60 0 0 {name=l104 lab=vss}
C {capa.sym} 2400 -140 0 0 {name=C27 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 2400 -170 0 0 {name=l105 lab=nn}
C {lab_pin.sym} 2400 -110 0 0 {name=l106 lab=sw13}
C {capa.sym} 2480 200 0 0 {name=C28 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2480 170 0 0 {name=l107 lab=sw13}
C {lab_pin.sym} 2480 230 0 0 {name=l108 lab=vss}
C {nmos_lvt.sym} 2400 60 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 2420 30 0 0 {name=l109 lab=sw13}
C {lab_pin.sym} 2380 60 0 0 {name=l110 lab=u13}
C {lab_pin.sym} 2420 90 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2420 60 0 0 {name=l112 lab=vss}
C {capa.sym} 2600 -140 0 0 {name=C29 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 2600 -170 0 0 {name=l113 lab=np}
C {lab_pin.sym} 2600 -110 0 0 {name=l114 lab=sw14}
C {capa.sym} 2680 200 0 0 {name=C30 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2680 170 0 0 {name=l115 lab=sw14}
C {lab_pin.sym} 2680 230 0 0 {name=l116 lab=vss}
C {nmos_lvt.sym} 2600 60 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 2620 30 0 0 {name=l117 lab=sw14}
C {lab_pin.sym} 2580 60 0 0 {name=l118 lab=u14}
C {lab_pin.sym} 2620 90 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2620 60 0 0 {name=l120 lab=vss}
C {capa.sym} 2800 -140 0 0 {name=C31 value="\{0.3725e-15*cap_scale\}" m=1}
C {lab_pin.sym} 2800 -170 0 0 {name=l121 lab=nn}
C {lab_pin.sym} 2800 -110 0 0 {name=l122 lab=sw15}
C {capa.sym} 2880 200 0 0 {name=C32 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2880 170 0 0 {name=l123 lab=sw15}
C {lab_pin.sym} 2880 230 0 0 {name=l124 lab=vss}
C {nmos_lvt.sym} 2800 60 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 2820 30 0 0 {name=l125 lab=sw15}
C {lab_pin.sym} 2780 60 0 0 {name=l126 lab=u15}
C {lab_pin.sym} 2820 90 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2820 60 0 0 {name=l128 lab=vss}
