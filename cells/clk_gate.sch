v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a static latch takes en while clkp is low and clkn high, and holds it through a fed-back transmission gate while clkp is high: no dynamic node, so nothing leaks or shares charge at ff and 125 C} -260 -300 0 0 0.2 0.2 {}
T {gp = clkp and en stops low; gn = clkn or not en stops high, so a stopped output path holds a valid differential pair and out_buf's cross-coupled pair never fights its inputs} -260 -340 0 0 0.2 0.2 {}
T {both gates take the same latch, which changes only while gp is held low and gn held high, so they stop and start on the same ring edge without a glitch} -260 -380 0 0 0.2 0.2 {}
T {gp's nor and gn's nand mirror each other: 4-fin series devices match 2-fin single ones, and each clock enters through a 2-fin inverter, so both outputs see one inverter and one gate} -260 -420 0 0 0.2 0.2 {}
T {the latch's inverters have 2 fins, as qb drives 8 fins of gate and q 6, and the transmission gates 1 fin, as en comes through the logic's output resistance} -260 -460 0 0 0.2 0.2 {}
T {written by scripts/make_cells.py: edit that script and run it, not this sheet} -260 -500 0 0 0.2 0.2 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=clkp}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=clkp}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=clkn}
C {lab_pin.sym} -600 -80 0 0 {name=l2 lab=clkn}
C {ipin.sym} -600 0 0 0 {name=p5 lab=en}
C {lab_pin.sym} -600 0 0 0 {name=l3 lab=en}
C {opin.sym} -600 80 0 0 {name=p7 lab=gp}
C {lab_pin.sym} -600 80 0 0 {name=l4 lab=gp}
C {opin.sym} -600 160 0 0 {name=p9 lab=gn}
C {lab_pin.sym} -600 160 0 0 {name=l5 lab=gn}
C {iopin.sym} -600 240 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} -600 240 0 0 {name=l6 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -600 320 0 0 {name=l7 lab=vss}
C {nmos_lvt.sym} -200 -140 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -180 -170 0 0 {name=l8 lab=m}
C {lab_pin.sym} -220 -140 0 0 {name=l9 lab=pb}
C {lab_pin.sym} -180 -110 0 0 {name=l10 lab=en}
C {lab_pin.sym} -180 -140 0 0 {name=l11 lab=vss}
C {pmos_lvt.sym} 0 -140 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=en}
C {lab_pin.sym} -20 -140 0 0 {name=l13 lab=clkp}
C {lab_pin.sym} 20 -110 0 0 {name=l14 lab=m}
C {lab_pin.sym} 20 -140 0 0 {name=l15 lab=vdd}
C {pmos_lvt.sym} 200 -140 0 0 {name=N3 nfin=2 l=20n}
C {lab_pin.sym} 220 -170 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 180 -140 0 0 {name=l17 lab=m}
C {lab_pin.sym} 220 -110 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 220 -140 0 0 {name=l19 lab=vdd}
C {nmos_lvt.sym} 400 -140 0 0 {name=N4 nfin=2 l=20n}
C {lab_pin.sym} 420 -170 0 0 {name=l20 lab=qb}
C {lab_pin.sym} 380 -140 0 0 {name=l21 lab=m}
C {lab_pin.sym} 420 -110 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 420 -140 0 0 {name=l23 lab=vss}
C {pmos_lvt.sym} 600 -140 0 0 {name=N5 nfin=2 l=20n}
C {lab_pin.sym} 620 -170 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 580 -140 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 620 -110 0 0 {name=l26 lab=q}
C {lab_pin.sym} 620 -140 0 0 {name=l27 lab=vdd}
C {nmos_lvt.sym} 800 -140 0 0 {name=N6 nfin=2 l=20n}
C {lab_pin.sym} 820 -170 0 0 {name=l28 lab=q}
C {lab_pin.sym} 780 -140 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 820 -110 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 820 -140 0 0 {name=l31 lab=vss}
C {nmos_lvt.sym} 1000 -140 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 1020 -170 0 0 {name=l32 lab=m}
C {lab_pin.sym} 980 -140 0 0 {name=l33 lab=clkp}
C {lab_pin.sym} 1020 -110 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1020 -140 0 0 {name=l35 lab=vss}
C {pmos_lvt.sym} 1200 -140 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 lab=q}
C {lab_pin.sym} 1180 -140 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1220 -110 0 0 {name=l38 lab=m}
C {lab_pin.sym} 1220 -140 0 0 {name=l39 lab=vdd}
C {pmos_lvt.sym} 1400 -140 0 0 {name=N9 nfin=2 l=20n}
C {lab_pin.sym} 1420 -170 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1380 -140 0 0 {name=l41 lab=clkp}
C {lab_pin.sym} 1420 -110 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1420 -140 0 0 {name=l43 lab=vdd}
C {nmos_lvt.sym} 1600 -140 0 0 {name=N10 nfin=2 l=20n}
C {lab_pin.sym} 1620 -170 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 1580 -140 0 0 {name=l45 lab=clkp}
C {lab_pin.sym} 1620 -110 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1620 -140 0 0 {name=l47 lab=vss}
C {pmos_lvt.sym} 1800 -140 0 0 {name=N11 nfin=4 l=20n}
C {lab_pin.sym} 1820 -170 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1780 -140 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 1820 -110 0 0 {name=l50 lab=s4}
C {lab_pin.sym} 1820 -140 0 0 {name=l51 lab=vdd}
C {pmos_lvt.sym} -200 160 0 0 {name=N12 nfin=4 l=20n}
C {lab_pin.sym} -180 130 0 0 {name=l52 lab=s4}
C {lab_pin.sym} -220 160 0 0 {name=l53 lab=pb}
C {lab_pin.sym} -180 190 0 0 {name=l54 lab=gp}
C {lab_pin.sym} -180 160 0 0 {name=l55 lab=vdd}
C {nmos_lvt.sym} 0 160 0 0 {name=N13 nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l56 lab=gp}
C {lab_pin.sym} -20 160 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 20 190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l59 lab=vss}
C {nmos_lvt.sym} 200 160 0 0 {name=N14 nfin=2 l=20n}
C {lab_pin.sym} 220 130 0 0 {name=l60 lab=gp}
C {lab_pin.sym} 180 160 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 220 190 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l63 lab=vss}
C {pmos_lvt.sym} 400 160 0 0 {name=N15 nfin=2 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l65 lab=clkn}
C {lab_pin.sym} 420 190 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 420 160 0 0 {name=l67 lab=vdd}
C {nmos_lvt.sym} 600 160 0 0 {name=N16 nfin=2 l=20n}
C {lab_pin.sym} 620 130 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 580 160 0 0 {name=l69 lab=clkn}
C {lab_pin.sym} 620 190 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l71 lab=vss}
C {nmos_lvt.sym} 800 160 0 0 {name=N17 nfin=4 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l72 lab=s5}
C {lab_pin.sym} 780 160 0 0 {name=l73 lab=q}
C {lab_pin.sym} 820 190 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l75 lab=vss}
C {nmos_lvt.sym} 1000 160 0 0 {name=N18 nfin=4 l=20n}
C {lab_pin.sym} 1020 130 0 0 {name=l76 lab=gn}
C {lab_pin.sym} 980 160 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 1020 190 0 0 {name=l78 lab=s5}
C {lab_pin.sym} 1020 160 0 0 {name=l79 lab=vss}
C {pmos_lvt.sym} 1200 160 0 0 {name=N19 nfin=2 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1180 160 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 1220 190 0 0 {name=l82 lab=gn}
C {lab_pin.sym} 1220 160 0 0 {name=l83 lab=vdd}
C {pmos_lvt.sym} 1400 160 0 0 {name=N20 nfin=2 l=20n}
C {lab_pin.sym} 1420 130 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1380 160 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1420 190 0 0 {name=l86 lab=gn}
C {lab_pin.sym} 1420 160 0 0 {name=l87 lab=vdd}
C {capa.sym} 1600 160 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 130 0 0 {name=l88 lab=m}
C {lab_pin.sym} 1600 190 0 0 {name=l89 lab=vss}
C {capa.sym} 1800 160 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1800 130 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1800 190 0 0 {name=l91 lab=vss}
C {capa.sym} -200 460 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 430 0 0 {name=l92 lab=q}
C {lab_pin.sym} -200 490 0 0 {name=l93 lab=vss}
C {capa.sym} 0 460 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 430 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 0 490 0 0 {name=l95 lab=vss}
C {capa.sym} 200 460 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 430 0 0 {name=l96 lab=s4}
C {lab_pin.sym} 200 490 0 0 {name=l97 lab=vss}
C {capa.sym} 400 460 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 430 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 400 490 0 0 {name=l99 lab=vss}
C {capa.sym} 600 460 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 600 430 0 0 {name=l100 lab=s5}
C {lab_pin.sym} 600 490 0 0 {name=l101 lab=vss}
