v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {single-ended units alternate between np and nn, so the pair stays balanced} -260 -300 0 0 0.2 0.2 {}
T {each unit's plate is connected to its ring node through a transmission gate when on, and held when off at the level its node has when the register switches units, vdd on np and vss on nn, so no node floats and switching moves no charge} -260 -340 0 0 0.2 0.2 {}
T {0.17 fF with the plate's own wire, junctions and gate overlaps switches about one eighth of a coarse step} -260 -380 0 0 0.2 0.2 {}
T {one-fin devices, the smallest the kit draws, because their junctions are part of the unit} -260 -420 0 0 0.2 0.2 {}
T {written by scripts/make_cells.py: edit that script and run it, not this sheet} -260 -460 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=np}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=np}
C {iopin.sym} -600 -80 0 0 {name=p3 lab=nn}
C {lab_pin.sym} -600 -80 0 0 {name=l2 lab=nn}
C {ipin.sym} -600 0 0 0 {name=p5 lab=u0}
C {lab_pin.sym} -600 0 0 0 {name=l3 lab=u0}
C {ipin.sym} -600 80 0 0 {name=p7 lab=u1}
C {lab_pin.sym} -600 80 0 0 {name=l4 lab=u1}
C {ipin.sym} -600 160 0 0 {name=p9 lab=u2}
C {lab_pin.sym} -600 160 0 0 {name=l5 lab=u2}
C {ipin.sym} -600 240 0 0 {name=p11 lab=u3}
C {lab_pin.sym} -600 240 0 0 {name=l6 lab=u3}
C {ipin.sym} -600 320 0 0 {name=p13 lab=u4}
C {lab_pin.sym} -600 320 0 0 {name=l7 lab=u4}
C {ipin.sym} -600 400 0 0 {name=p15 lab=u5}
C {lab_pin.sym} -600 400 0 0 {name=l8 lab=u5}
C {ipin.sym} -600 480 0 0 {name=p17 lab=u6}
C {lab_pin.sym} -600 480 0 0 {name=l9 lab=u6}
C {ipin.sym} -600 560 0 0 {name=p19 lab=u7}
C {lab_pin.sym} -600 560 0 0 {name=l10 lab=u7}
C {ipin.sym} -600 640 0 0 {name=p21 lab=u8}
C {lab_pin.sym} -600 640 0 0 {name=l11 lab=u8}
C {ipin.sym} -600 720 0 0 {name=p23 lab=u9}
C {lab_pin.sym} -600 720 0 0 {name=l12 lab=u9}
C {ipin.sym} -600 800 0 0 {name=p25 lab=u10}
C {lab_pin.sym} -600 800 0 0 {name=l13 lab=u10}
C {ipin.sym} -600 880 0 0 {name=p27 lab=u11}
C {lab_pin.sym} -600 880 0 0 {name=l14 lab=u11}
C {ipin.sym} -600 960 0 0 {name=p29 lab=u12}
C {lab_pin.sym} -600 960 0 0 {name=l15 lab=u12}
C {ipin.sym} -600 1040 0 0 {name=p31 lab=u13}
C {lab_pin.sym} -600 1040 0 0 {name=l16 lab=u13}
C {ipin.sym} -600 1120 0 0 {name=p33 lab=u14}
C {lab_pin.sym} -600 1120 0 0 {name=l17 lab=u14}
C {ipin.sym} -600 1200 0 0 {name=p35 lab=u15}
C {lab_pin.sym} -600 1200 0 0 {name=l18 lab=u15}
C {ipin.sym} -600 1280 0 0 {name=p37 lab=ub0}
C {lab_pin.sym} -600 1280 0 0 {name=l19 lab=ub0}
C {ipin.sym} -600 1360 0 0 {name=p39 lab=ub1}
C {lab_pin.sym} -600 1360 0 0 {name=l20 lab=ub1}
C {ipin.sym} -600 1440 0 0 {name=p41 lab=ub2}
C {lab_pin.sym} -600 1440 0 0 {name=l21 lab=ub2}
C {ipin.sym} -600 1520 0 0 {name=p43 lab=ub3}
C {lab_pin.sym} -600 1520 0 0 {name=l22 lab=ub3}
C {ipin.sym} -600 1600 0 0 {name=p45 lab=ub4}
C {lab_pin.sym} -600 1600 0 0 {name=l23 lab=ub4}
C {ipin.sym} -600 1680 0 0 {name=p47 lab=ub5}
C {lab_pin.sym} -600 1680 0 0 {name=l24 lab=ub5}
C {ipin.sym} -600 1760 0 0 {name=p49 lab=ub6}
C {lab_pin.sym} -600 1760 0 0 {name=l25 lab=ub6}
C {ipin.sym} -600 1840 0 0 {name=p51 lab=ub7}
C {lab_pin.sym} -600 1840 0 0 {name=l26 lab=ub7}
C {ipin.sym} -600 1920 0 0 {name=p53 lab=ub8}
C {lab_pin.sym} -600 1920 0 0 {name=l27 lab=ub8}
C {ipin.sym} -600 2000 0 0 {name=p55 lab=ub9}
C {lab_pin.sym} -600 2000 0 0 {name=l28 lab=ub9}
C {ipin.sym} -600 2080 0 0 {name=p57 lab=ub10}
C {lab_pin.sym} -600 2080 0 0 {name=l29 lab=ub10}
C {ipin.sym} -600 2160 0 0 {name=p59 lab=ub11}
C {lab_pin.sym} -600 2160 0 0 {name=l30 lab=ub11}
C {ipin.sym} -600 2240 0 0 {name=p61 lab=ub12}
C {lab_pin.sym} -600 2240 0 0 {name=l31 lab=ub12}
C {ipin.sym} -600 2320 0 0 {name=p63 lab=ub13}
C {lab_pin.sym} -600 2320 0 0 {name=l32 lab=ub13}
C {ipin.sym} -600 2400 0 0 {name=p65 lab=ub14}
C {lab_pin.sym} -600 2400 0 0 {name=l33 lab=ub14}
C {ipin.sym} -600 2480 0 0 {name=p67 lab=ub15}
C {lab_pin.sym} -600 2480 0 0 {name=l34 lab=ub15}
C {iopin.sym} -600 2560 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} -600 2560 0 0 {name=l35 lab=vdd}
C {iopin.sym} -600 2640 0 0 {name=p71 lab=vss}
C {lab_pin.sym} -600 2640 0 0 {name=l36 lab=vss}
C {capa.sym} -200 -140 0 0 {name=C1 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} -200 -170 0 0 {name=l37 lab=pl0}
C {lab_pin.sym} -200 -110 0 0 {name=l38 lab=vss}
C {capa.sym} 0 -140 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l39 lab=pl0}
C {lab_pin.sym} 0 -110 0 0 {name=l40 lab=vss}
C {nmos_lvt.sym} 200 -140 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 220 -170 0 0 {name=l41 lab=np}
C {lab_pin.sym} 180 -140 0 0 {name=l42 lab=u0}
C {lab_pin.sym} 220 -110 0 0 {name=l43 lab=pl0}
C {lab_pin.sym} 220 -140 0 0 {name=l44 lab=vss}
C {pmos_lvt.sym} 400 -140 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 420 -170 0 0 {name=l45 lab=pl0}
C {lab_pin.sym} 380 -140 0 0 {name=l46 lab=ub0}
C {lab_pin.sym} 420 -110 0 0 {name=l47 lab=np}
C {lab_pin.sym} 420 -140 0 0 {name=l48 lab=vdd}
C {pmos_lvt.sym} 600 -140 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 620 -170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 -140 0 0 {name=l50 lab=u0}
C {lab_pin.sym} 620 -110 0 0 {name=l51 lab=pl0}
C {lab_pin.sym} 620 -140 0 0 {name=l52 lab=vdd}
C {capa.sym} 800 -140 0 0 {name=C3 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 800 -170 0 0 {name=l53 lab=pl1}
C {lab_pin.sym} 800 -110 0 0 {name=l54 lab=vss}
C {capa.sym} 1000 -140 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1000 -170 0 0 {name=l55 lab=pl1}
C {lab_pin.sym} 1000 -110 0 0 {name=l56 lab=vss}
C {nmos_lvt.sym} 1200 -140 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 1220 -170 0 0 {name=l57 lab=nn}
C {lab_pin.sym} 1180 -140 0 0 {name=l58 lab=u1}
C {lab_pin.sym} 1220 -110 0 0 {name=l59 lab=pl1}
C {lab_pin.sym} 1220 -140 0 0 {name=l60 lab=vss}
C {pmos_lvt.sym} 1400 -140 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 1420 -170 0 0 {name=l61 lab=pl1}
C {lab_pin.sym} 1380 -140 0 0 {name=l62 lab=ub1}
C {lab_pin.sym} 1420 -110 0 0 {name=l63 lab=nn}
C {lab_pin.sym} 1420 -140 0 0 {name=l64 lab=vdd}
C {nmos_lvt.sym} 1600 -140 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 1620 -170 0 0 {name=l65 lab=pl1}
C {lab_pin.sym} 1580 -140 0 0 {name=l66 lab=ub1}
C {lab_pin.sym} 1620 -110 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -140 0 0 {name=l68 lab=vss}
C {capa.sym} 1800 -140 0 0 {name=C5 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1800 -170 0 0 {name=l69 lab=pl2}
C {lab_pin.sym} 1800 -110 0 0 {name=l70 lab=vss}
C {capa.sym} -200 160 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 130 0 0 {name=l71 lab=pl2}
C {lab_pin.sym} -200 190 0 0 {name=l72 lab=vss}
C {nmos_lvt.sym} 0 160 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l73 lab=np}
C {lab_pin.sym} -20 160 0 0 {name=l74 lab=u2}
C {lab_pin.sym} 20 190 0 0 {name=l75 lab=pl2}
C {lab_pin.sym} 20 160 0 0 {name=l76 lab=vss}
C {pmos_lvt.sym} 200 160 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} 220 130 0 0 {name=l77 lab=pl2}
C {lab_pin.sym} 180 160 0 0 {name=l78 lab=ub2}
C {lab_pin.sym} 220 190 0 0 {name=l79 lab=np}
C {lab_pin.sym} 220 160 0 0 {name=l80 lab=vdd}
C {pmos_lvt.sym} 400 160 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l82 lab=u2}
C {lab_pin.sym} 420 190 0 0 {name=l83 lab=pl2}
C {lab_pin.sym} 420 160 0 0 {name=l84 lab=vdd}
C {capa.sym} 600 160 0 0 {name=C7 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 600 130 0 0 {name=l85 lab=pl3}
C {lab_pin.sym} 600 190 0 0 {name=l86 lab=vss}
C {capa.sym} 800 160 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 130 0 0 {name=l87 lab=pl3}
C {lab_pin.sym} 800 190 0 0 {name=l88 lab=vss}
C {nmos_lvt.sym} 1000 160 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 1020 130 0 0 {name=l89 lab=nn}
C {lab_pin.sym} 980 160 0 0 {name=l90 lab=u3}
C {lab_pin.sym} 1020 190 0 0 {name=l91 lab=pl3}
C {lab_pin.sym} 1020 160 0 0 {name=l92 lab=vss}
C {pmos_lvt.sym} 1200 160 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l93 lab=pl3}
C {lab_pin.sym} 1180 160 0 0 {name=l94 lab=ub3}
C {lab_pin.sym} 1220 190 0 0 {name=l95 lab=nn}
C {lab_pin.sym} 1220 160 0 0 {name=l96 lab=vdd}
C {nmos_lvt.sym} 1400 160 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 1420 130 0 0 {name=l97 lab=pl3}
C {lab_pin.sym} 1380 160 0 0 {name=l98 lab=ub3}
C {lab_pin.sym} 1420 190 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l100 lab=vss}
C {capa.sym} 1600 160 0 0 {name=C9 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1600 130 0 0 {name=l101 lab=pl4}
C {lab_pin.sym} 1600 190 0 0 {name=l102 lab=vss}
C {capa.sym} 1800 160 0 0 {name=C10 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1800 130 0 0 {name=l103 lab=pl4}
C {lab_pin.sym} 1800 190 0 0 {name=l104 lab=vss}
C {nmos_lvt.sym} -200 460 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} -180 430 0 0 {name=l105 lab=np}
C {lab_pin.sym} -220 460 0 0 {name=l106 lab=u4}
C {lab_pin.sym} -180 490 0 0 {name=l107 lab=pl4}
C {lab_pin.sym} -180 460 0 0 {name=l108 lab=vss}
C {pmos_lvt.sym} 0 460 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 20 430 0 0 {name=l109 lab=pl4}
C {lab_pin.sym} -20 460 0 0 {name=l110 lab=ub4}
C {lab_pin.sym} 20 490 0 0 {name=l111 lab=np}
C {lab_pin.sym} 20 460 0 0 {name=l112 lab=vdd}
C {pmos_lvt.sym} 200 460 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 220 430 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l114 lab=u4}
C {lab_pin.sym} 220 490 0 0 {name=l115 lab=pl4}
C {lab_pin.sym} 220 460 0 0 {name=l116 lab=vdd}
C {capa.sym} 400 460 0 0 {name=C11 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 400 430 0 0 {name=l117 lab=pl5}
C {lab_pin.sym} 400 490 0 0 {name=l118 lab=vss}
C {capa.sym} 600 460 0 0 {name=C12 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 600 430 0 0 {name=l119 lab=pl5}
C {lab_pin.sym} 600 490 0 0 {name=l120 lab=vss}
C {nmos_lvt.sym} 800 460 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 820 430 0 0 {name=l121 lab=nn}
C {lab_pin.sym} 780 460 0 0 {name=l122 lab=u5}
C {lab_pin.sym} 820 490 0 0 {name=l123 lab=pl5}
C {lab_pin.sym} 820 460 0 0 {name=l124 lab=vss}
C {pmos_lvt.sym} 1000 460 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 1020 430 0 0 {name=l125 lab=pl5}
C {lab_pin.sym} 980 460 0 0 {name=l126 lab=ub5}
C {lab_pin.sym} 1020 490 0 0 {name=l127 lab=nn}
C {lab_pin.sym} 1020 460 0 0 {name=l128 lab=vdd}
C {nmos_lvt.sym} 1200 460 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 1220 430 0 0 {name=l129 lab=pl5}
C {lab_pin.sym} 1180 460 0 0 {name=l130 lab=ub5}
C {lab_pin.sym} 1220 490 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 460 0 0 {name=l132 lab=vss}
C {capa.sym} 1400 460 0 0 {name=C13 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1400 430 0 0 {name=l133 lab=pl6}
C {lab_pin.sym} 1400 490 0 0 {name=l134 lab=vss}
C {capa.sym} 1600 460 0 0 {name=C14 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 430 0 0 {name=l135 lab=pl6}
C {lab_pin.sym} 1600 490 0 0 {name=l136 lab=vss}
C {nmos_lvt.sym} 1800 460 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 1820 430 0 0 {name=l137 lab=np}
C {lab_pin.sym} 1780 460 0 0 {name=l138 lab=u6}
C {lab_pin.sym} 1820 490 0 0 {name=l139 lab=pl6}
C {lab_pin.sym} 1820 460 0 0 {name=l140 lab=vss}
C {pmos_lvt.sym} -200 760 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} -180 730 0 0 {name=l141 lab=pl6}
C {lab_pin.sym} -220 760 0 0 {name=l142 lab=ub6}
C {lab_pin.sym} -180 790 0 0 {name=l143 lab=np}
C {lab_pin.sym} -180 760 0 0 {name=l144 lab=vdd}
C {pmos_lvt.sym} 0 760 0 0 {name=N21 nfin=1 l=20n}
C {lab_pin.sym} 20 730 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l146 lab=u6}
C {lab_pin.sym} 20 790 0 0 {name=l147 lab=pl6}
C {lab_pin.sym} 20 760 0 0 {name=l148 lab=vdd}
C {capa.sym} 200 760 0 0 {name=C15 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 200 730 0 0 {name=l149 lab=pl7}
C {lab_pin.sym} 200 790 0 0 {name=l150 lab=vss}
C {capa.sym} 400 760 0 0 {name=C16 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 730 0 0 {name=l151 lab=pl7}
C {lab_pin.sym} 400 790 0 0 {name=l152 lab=vss}
C {nmos_lvt.sym} 600 760 0 0 {name=N22 nfin=1 l=20n}
C {lab_pin.sym} 620 730 0 0 {name=l153 lab=nn}
C {lab_pin.sym} 580 760 0 0 {name=l154 lab=u7}
C {lab_pin.sym} 620 790 0 0 {name=l155 lab=pl7}
C {lab_pin.sym} 620 760 0 0 {name=l156 lab=vss}
C {pmos_lvt.sym} 800 760 0 0 {name=N23 nfin=1 l=20n}
C {lab_pin.sym} 820 730 0 0 {name=l157 lab=pl7}
C {lab_pin.sym} 780 760 0 0 {name=l158 lab=ub7}
C {lab_pin.sym} 820 790 0 0 {name=l159 lab=nn}
C {lab_pin.sym} 820 760 0 0 {name=l160 lab=vdd}
C {nmos_lvt.sym} 1000 760 0 0 {name=N24 nfin=1 l=20n}
C {lab_pin.sym} 1020 730 0 0 {name=l161 lab=pl7}
C {lab_pin.sym} 980 760 0 0 {name=l162 lab=ub7}
C {lab_pin.sym} 1020 790 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1020 760 0 0 {name=l164 lab=vss}
C {capa.sym} 1200 760 0 0 {name=C17 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1200 730 0 0 {name=l165 lab=pl8}
C {lab_pin.sym} 1200 790 0 0 {name=l166 lab=vss}
C {capa.sym} 1400 760 0 0 {name=C18 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1400 730 0 0 {name=l167 lab=pl8}
C {lab_pin.sym} 1400 790 0 0 {name=l168 lab=vss}
C {nmos_lvt.sym} 1600 760 0 0 {name=N25 nfin=1 l=20n}
C {lab_pin.sym} 1620 730 0 0 {name=l169 lab=np}
C {lab_pin.sym} 1580 760 0 0 {name=l170 lab=u8}
C {lab_pin.sym} 1620 790 0 0 {name=l171 lab=pl8}
C {lab_pin.sym} 1620 760 0 0 {name=l172 lab=vss}
C {pmos_lvt.sym} 1800 760 0 0 {name=N26 nfin=1 l=20n}
C {lab_pin.sym} 1820 730 0 0 {name=l173 lab=pl8}
C {lab_pin.sym} 1780 760 0 0 {name=l174 lab=ub8}
C {lab_pin.sym} 1820 790 0 0 {name=l175 lab=np}
C {lab_pin.sym} 1820 760 0 0 {name=l176 lab=vdd}
C {pmos_lvt.sym} -200 1060 0 0 {name=N27 nfin=1 l=20n}
C {lab_pin.sym} -180 1030 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} -220 1060 0 0 {name=l178 lab=u8}
C {lab_pin.sym} -180 1090 0 0 {name=l179 lab=pl8}
C {lab_pin.sym} -180 1060 0 0 {name=l180 lab=vdd}
C {capa.sym} 0 1060 0 0 {name=C19 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l181 lab=pl9}
C {lab_pin.sym} 0 1090 0 0 {name=l182 lab=vss}
C {capa.sym} 200 1060 0 0 {name=C20 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 1030 0 0 {name=l183 lab=pl9}
C {lab_pin.sym} 200 1090 0 0 {name=l184 lab=vss}
C {nmos_lvt.sym} 400 1060 0 0 {name=N28 nfin=1 l=20n}
C {lab_pin.sym} 420 1030 0 0 {name=l185 lab=nn}
C {lab_pin.sym} 380 1060 0 0 {name=l186 lab=u9}
C {lab_pin.sym} 420 1090 0 0 {name=l187 lab=pl9}
C {lab_pin.sym} 420 1060 0 0 {name=l188 lab=vss}
C {pmos_lvt.sym} 600 1060 0 0 {name=N29 nfin=1 l=20n}
C {lab_pin.sym} 620 1030 0 0 {name=l189 lab=pl9}
C {lab_pin.sym} 580 1060 0 0 {name=l190 lab=ub9}
C {lab_pin.sym} 620 1090 0 0 {name=l191 lab=nn}
C {lab_pin.sym} 620 1060 0 0 {name=l192 lab=vdd}
C {nmos_lvt.sym} 800 1060 0 0 {name=N30 nfin=1 l=20n}
C {lab_pin.sym} 820 1030 0 0 {name=l193 lab=pl9}
C {lab_pin.sym} 780 1060 0 0 {name=l194 lab=ub9}
C {lab_pin.sym} 820 1090 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 820 1060 0 0 {name=l196 lab=vss}
C {capa.sym} 1000 1060 0 0 {name=C21 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1000 1030 0 0 {name=l197 lab=pl10}
C {lab_pin.sym} 1000 1090 0 0 {name=l198 lab=vss}
C {capa.sym} 1200 1060 0 0 {name=C22 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1030 0 0 {name=l199 lab=pl10}
C {lab_pin.sym} 1200 1090 0 0 {name=l200 lab=vss}
C {nmos_lvt.sym} 1400 1060 0 0 {name=N31 nfin=1 l=20n}
C {lab_pin.sym} 1420 1030 0 0 {name=l201 lab=np}
C {lab_pin.sym} 1380 1060 0 0 {name=l202 lab=u10}
C {lab_pin.sym} 1420 1090 0 0 {name=l203 lab=pl10}
C {lab_pin.sym} 1420 1060 0 0 {name=l204 lab=vss}
C {pmos_lvt.sym} 1600 1060 0 0 {name=N32 nfin=1 l=20n}
C {lab_pin.sym} 1620 1030 0 0 {name=l205 lab=pl10}
C {lab_pin.sym} 1580 1060 0 0 {name=l206 lab=ub10}
C {lab_pin.sym} 1620 1090 0 0 {name=l207 lab=np}
C {lab_pin.sym} 1620 1060 0 0 {name=l208 lab=vdd}
C {pmos_lvt.sym} 1800 1060 0 0 {name=N33 nfin=1 l=20n}
C {lab_pin.sym} 1820 1030 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1780 1060 0 0 {name=l210 lab=u10}
C {lab_pin.sym} 1820 1090 0 0 {name=l211 lab=pl10}
C {lab_pin.sym} 1820 1060 0 0 {name=l212 lab=vdd}
C {capa.sym} -200 1360 0 0 {name=C23 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} -200 1330 0 0 {name=l213 lab=pl11}
C {lab_pin.sym} -200 1390 0 0 {name=l214 lab=vss}
C {capa.sym} 0 1360 0 0 {name=C24 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 1330 0 0 {name=l215 lab=pl11}
C {lab_pin.sym} 0 1390 0 0 {name=l216 lab=vss}
C {nmos_lvt.sym} 200 1360 0 0 {name=N34 nfin=1 l=20n}
C {lab_pin.sym} 220 1330 0 0 {name=l217 lab=nn}
C {lab_pin.sym} 180 1360 0 0 {name=l218 lab=u11}
C {lab_pin.sym} 220 1390 0 0 {name=l219 lab=pl11}
C {lab_pin.sym} 220 1360 0 0 {name=l220 lab=vss}
C {pmos_lvt.sym} 400 1360 0 0 {name=N35 nfin=1 l=20n}
C {lab_pin.sym} 420 1330 0 0 {name=l221 lab=pl11}
C {lab_pin.sym} 380 1360 0 0 {name=l222 lab=ub11}
C {lab_pin.sym} 420 1390 0 0 {name=l223 lab=nn}
C {lab_pin.sym} 420 1360 0 0 {name=l224 lab=vdd}
C {nmos_lvt.sym} 600 1360 0 0 {name=N36 nfin=1 l=20n}
C {lab_pin.sym} 620 1330 0 0 {name=l225 lab=pl11}
C {lab_pin.sym} 580 1360 0 0 {name=l226 lab=ub11}
C {lab_pin.sym} 620 1390 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 620 1360 0 0 {name=l228 lab=vss}
C {capa.sym} 800 1360 0 0 {name=C25 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 800 1330 0 0 {name=l229 lab=pl12}
C {lab_pin.sym} 800 1390 0 0 {name=l230 lab=vss}
C {capa.sym} 1000 1360 0 0 {name=C26 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1000 1330 0 0 {name=l231 lab=pl12}
C {lab_pin.sym} 1000 1390 0 0 {name=l232 lab=vss}
C {nmos_lvt.sym} 1200 1360 0 0 {name=N37 nfin=1 l=20n}
C {lab_pin.sym} 1220 1330 0 0 {name=l233 lab=np}
C {lab_pin.sym} 1180 1360 0 0 {name=l234 lab=u12}
C {lab_pin.sym} 1220 1390 0 0 {name=l235 lab=pl12}
C {lab_pin.sym} 1220 1360 0 0 {name=l236 lab=vss}
C {pmos_lvt.sym} 1400 1360 0 0 {name=N38 nfin=1 l=20n}
C {lab_pin.sym} 1420 1330 0 0 {name=l237 lab=pl12}
C {lab_pin.sym} 1380 1360 0 0 {name=l238 lab=ub12}
C {lab_pin.sym} 1420 1390 0 0 {name=l239 lab=np}
C {lab_pin.sym} 1420 1360 0 0 {name=l240 lab=vdd}
C {pmos_lvt.sym} 1600 1360 0 0 {name=N39 nfin=1 l=20n}
C {lab_pin.sym} 1620 1330 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1580 1360 0 0 {name=l242 lab=u12}
C {lab_pin.sym} 1620 1390 0 0 {name=l243 lab=pl12}
C {lab_pin.sym} 1620 1360 0 0 {name=l244 lab=vdd}
C {capa.sym} 1800 1360 0 0 {name=C27 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1800 1330 0 0 {name=l245 lab=pl13}
C {lab_pin.sym} 1800 1390 0 0 {name=l246 lab=vss}
C {capa.sym} -200 1660 0 0 {name=C28 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 1630 0 0 {name=l247 lab=pl13}
C {lab_pin.sym} -200 1690 0 0 {name=l248 lab=vss}
C {nmos_lvt.sym} 0 1660 0 0 {name=N40 nfin=1 l=20n}
C {lab_pin.sym} 20 1630 0 0 {name=l249 lab=nn}
C {lab_pin.sym} -20 1660 0 0 {name=l250 lab=u13}
C {lab_pin.sym} 20 1690 0 0 {name=l251 lab=pl13}
C {lab_pin.sym} 20 1660 0 0 {name=l252 lab=vss}
C {pmos_lvt.sym} 200 1660 0 0 {name=N41 nfin=1 l=20n}
C {lab_pin.sym} 220 1630 0 0 {name=l253 lab=pl13}
C {lab_pin.sym} 180 1660 0 0 {name=l254 lab=ub13}
C {lab_pin.sym} 220 1690 0 0 {name=l255 lab=nn}
C {lab_pin.sym} 220 1660 0 0 {name=l256 lab=vdd}
C {nmos_lvt.sym} 400 1660 0 0 {name=N42 nfin=1 l=20n}
C {lab_pin.sym} 420 1630 0 0 {name=l257 lab=pl13}
C {lab_pin.sym} 380 1660 0 0 {name=l258 lab=ub13}
C {lab_pin.sym} 420 1690 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 420 1660 0 0 {name=l260 lab=vss}
C {capa.sym} 600 1660 0 0 {name=C29 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 600 1630 0 0 {name=l261 lab=pl14}
C {lab_pin.sym} 600 1690 0 0 {name=l262 lab=vss}
C {capa.sym} 800 1660 0 0 {name=C30 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 1630 0 0 {name=l263 lab=pl14}
C {lab_pin.sym} 800 1690 0 0 {name=l264 lab=vss}
C {nmos_lvt.sym} 1000 1660 0 0 {name=N43 nfin=1 l=20n}
C {lab_pin.sym} 1020 1630 0 0 {name=l265 lab=np}
C {lab_pin.sym} 980 1660 0 0 {name=l266 lab=u14}
C {lab_pin.sym} 1020 1690 0 0 {name=l267 lab=pl14}
C {lab_pin.sym} 1020 1660 0 0 {name=l268 lab=vss}
C {pmos_lvt.sym} 1200 1660 0 0 {name=N44 nfin=1 l=20n}
C {lab_pin.sym} 1220 1630 0 0 {name=l269 lab=pl14}
C {lab_pin.sym} 1180 1660 0 0 {name=l270 lab=ub14}
C {lab_pin.sym} 1220 1690 0 0 {name=l271 lab=np}
C {lab_pin.sym} 1220 1660 0 0 {name=l272 lab=vdd}
C {pmos_lvt.sym} 1400 1660 0 0 {name=N45 nfin=1 l=20n}
C {lab_pin.sym} 1420 1630 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1380 1660 0 0 {name=l274 lab=u14}
C {lab_pin.sym} 1420 1690 0 0 {name=l275 lab=pl14}
C {lab_pin.sym} 1420 1660 0 0 {name=l276 lab=vdd}
C {capa.sym} 1600 1660 0 0 {name=C31 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} 1600 1630 0 0 {name=l277 lab=pl15}
C {lab_pin.sym} 1600 1690 0 0 {name=l278 lab=vss}
C {capa.sym} 1800 1660 0 0 {name=C32 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1800 1630 0 0 {name=l279 lab=pl15}
C {lab_pin.sym} 1800 1690 0 0 {name=l280 lab=vss}
C {nmos_lvt.sym} -200 1960 0 0 {name=N46 nfin=1 l=20n}
C {lab_pin.sym} -180 1930 0 0 {name=l281 lab=nn}
C {lab_pin.sym} -220 1960 0 0 {name=l282 lab=u15}
C {lab_pin.sym} -180 1990 0 0 {name=l283 lab=pl15}
C {lab_pin.sym} -180 1960 0 0 {name=l284 lab=vss}
C {pmos_lvt.sym} 0 1960 0 0 {name=N47 nfin=1 l=20n}
C {lab_pin.sym} 20 1930 0 0 {name=l285 lab=pl15}
C {lab_pin.sym} -20 1960 0 0 {name=l286 lab=ub15}
C {lab_pin.sym} 20 1990 0 0 {name=l287 lab=nn}
C {lab_pin.sym} 20 1960 0 0 {name=l288 lab=vdd}
C {nmos_lvt.sym} 200 1960 0 0 {name=N48 nfin=1 l=20n}
C {lab_pin.sym} 220 1930 0 0 {name=l289 lab=pl15}
C {lab_pin.sym} 180 1960 0 0 {name=l290 lab=ub15}
C {lab_pin.sym} 220 1990 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 220 1960 0 0 {name=l292 lab=vss}
