v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a static latch takes en while clkp is low and clkn high, and holds it through a fed-back transmission gate while clkp is high, so no node is dynamic and nothing leaks or shares charge at ff and 125 C} -260 -420 0 0 0.2 0.2 {}
T {gp = clkp and en stops low, gn = clkn or not en stops high, so a stopped output path holds a valid differential pair and out_buf's cross-coupled pair never fights its inputs} -260 -390 0 0 0.2 0.2 {}
T {both gates take the same latch, which changes only while gp is held low and gn high, so they stop and start on the same ring edge without a glitch} -260 -360 0 0 0.2 0.2 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=clkp}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=clkn}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=en}
C {opin.sym} -600 -40 0 0 {name=p4 lab=gp}
C {opin.sym} -600 0 0 0 {name=p5 lab=gn}
C {iopin.sym} -600 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=clkp}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=clkn}
C {lab_pin.sym} -600 -80 0 0 {name=l3 lab=en}
C {lab_pin.sym} -600 -40 0 0 {name=l4 lab=gp}
C {lab_pin.sym} -600 0 0 0 {name=l5 lab=gn}
C {lab_pin.sym} -600 40 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -600 80 0 0 {name=l7 lab=vss}
T {latch, transparent while clkp is low} -260 -280 0 0 0.2 0.2 {}
T {one-fin gates, since en comes through the logic's output resistance} -260 -250 0 0 0.2 0.2 {}
T {two-fin inverters, as qb drives 8 fins of gate and q 6} 140 -250 0 0 0.2 0.2 {}
C {nmos_lvt.sym} -200 -140 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -180 -170 0 1 {name=l104 lab=m}
C {lab_pin.sym} -220 -140 0 0 {name=l105 lab=pb}
C {lab_pin.sym} -180 -110 0 1 {name=l106 lab=en}
C {lab_pin.sym} -180 -140 0 1 {name=l107 lab=vss}
C {pmos_lvt.sym} -200 -20 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} -180 -50 0 1 {name=l108 lab=en}
C {lab_pin.sym} -220 -20 0 0 {name=l109 lab=clkp}
C {lab_pin.sym} -180 10 0 1 {name=l110 lab=m}
C {lab_pin.sym} -180 -20 0 1 {name=l111 lab=vdd}
C {pmos_lvt.sym} 140 -140 0 0 {name=N3 nfin=2 l=20n}
C {lab_pin.sym} 160 -170 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 120 -140 0 0 {name=l113 lab=m}
C {lab_pin.sym} 160 -110 0 1 {name=l114 lab=qb}
C {lab_pin.sym} 160 -140 0 1 {name=l115 lab=vdd}
C {nmos_lvt.sym} 140 -20 0 0 {name=N4 nfin=2 l=20n}
C {lab_pin.sym} 160 -50 0 1 {name=l116 lab=qb}
C {lab_pin.sym} 120 -20 0 0 {name=l117 lab=m}
C {lab_pin.sym} 160 10 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 160 -20 0 1 {name=l119 lab=vss}
C {pmos_lvt.sym} 300 -140 0 0 {name=N5 nfin=2 l=20n}
C {lab_pin.sym} 320 -170 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 320 -110 0 1 {name=l122 lab=q}
C {lab_pin.sym} 320 -140 0 1 {name=l123 lab=vdd}
C {nmos_lvt.sym} 300 -20 0 0 {name=N6 nfin=2 l=20n}
C {lab_pin.sym} 320 -50 0 1 {name=l124 lab=q}
C {lab_pin.sym} 280 -20 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 320 10 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 -20 0 1 {name=l127 lab=vss}
C {nmos_lvt.sym} -40 -140 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} -20 -170 0 1 {name=l128 lab=m}
C {lab_pin.sym} -60 -140 0 0 {name=l129 lab=clkp}
C {lab_pin.sym} -20 -110 0 1 {name=l130 lab=q}
C {lab_pin.sym} -20 -140 0 1 {name=l131 lab=vss}
C {pmos_lvt.sym} -40 -20 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} -20 -50 0 1 {name=l132 lab=q}
C {lab_pin.sym} -60 -20 0 0 {name=l133 lab=pb}
C {lab_pin.sym} -20 10 0 1 {name=l134 lab=m}
C {lab_pin.sym} -20 -20 0 1 {name=l135 lab=vdd}
T {gp: clkp inverted, then a nor with qb} -260 120 0 0 0.2 0.2 {}
T {4-fin series pair matches the 2-fin single devices, and each clock enters through a 2-fin inverter, so gp and gn see one inverter and one gate} -260 150 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -200 240 0 0 {name=N9 nfin=2 l=20n}
C {lab_pin.sym} -180 210 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} -220 240 0 0 {name=l137 lab=clkp}
C {lab_pin.sym} -180 270 0 1 {name=l138 lab=pb}
C {lab_pin.sym} -180 240 0 1 {name=l139 lab=vdd}
C {nmos_lvt.sym} -200 360 0 0 {name=N10 nfin=2 l=20n}
C {lab_pin.sym} -180 330 0 1 {name=l140 lab=pb}
C {lab_pin.sym} -220 360 0 0 {name=l141 lab=clkp}
C {lab_pin.sym} -180 390 0 1 {name=l142 lab=vss}
C {lab_pin.sym} -180 360 0 1 {name=l143 lab=vss}
C {pmos_lvt.sym} 0 200 0 0 {name=N11 nfin=4 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l145 lab=qb}
C {lab_pin.sym} 20 230 0 1 {name=l146 lab=s4}
C {lab_pin.sym} 20 200 0 1 {name=l147 lab=vdd}
C {pmos_lvt.sym} 0 300 0 0 {name=N12 nfin=4 l=20n}
C {lab_pin.sym} 20 270 0 1 {name=l148 lab=s4}
C {lab_pin.sym} -20 300 0 0 {name=l149 lab=pb}
C {lab_pin.sym} 20 330 0 1 {name=l150 lab=gp}
C {lab_pin.sym} 20 300 0 1 {name=l151 lab=vdd}
C {nmos_lvt.sym} 140 400 0 0 {name=N13 nfin=2 l=20n}
C {lab_pin.sym} 160 370 0 1 {name=l152 lab=gp}
C {lab_pin.sym} 120 400 0 0 {name=l153 lab=pb}
C {lab_pin.sym} 160 430 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 160 400 0 1 {name=l155 lab=vss}
C {nmos_lvt.sym} 300 400 0 0 {name=N14 nfin=2 l=20n}
C {lab_pin.sym} 320 370 0 1 {name=l156 lab=gp}
C {lab_pin.sym} 280 400 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 320 430 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l159 lab=vss}
T {gn: clkn inverted, then a nand with q, the mirror of gp} -260 500 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -200 620 0 0 {name=N15 nfin=2 l=20n}
C {lab_pin.sym} -180 590 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} -220 620 0 0 {name=l161 lab=clkn}
C {lab_pin.sym} -180 650 0 1 {name=l162 lab=nb}
C {lab_pin.sym} -180 620 0 1 {name=l163 lab=vdd}
C {nmos_lvt.sym} -200 740 0 0 {name=N16 nfin=2 l=20n}
C {lab_pin.sym} -180 710 0 1 {name=l164 lab=nb}
C {lab_pin.sym} -220 740 0 0 {name=l165 lab=clkn}
C {lab_pin.sym} -180 770 0 1 {name=l166 lab=vss}
C {lab_pin.sym} -180 740 0 1 {name=l167 lab=vss}
C {pmos_lvt.sym} 140 580 0 0 {name=N19 nfin=2 l=20n}
C {lab_pin.sym} 160 550 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=l169 lab=nb}
C {lab_pin.sym} 160 610 0 1 {name=l170 lab=gn}
C {lab_pin.sym} 160 580 0 1 {name=l171 lab=vdd}
C {pmos_lvt.sym} 300 580 0 0 {name=N20 nfin=2 l=20n}
C {lab_pin.sym} 320 550 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 280 580 0 0 {name=l173 lab=q}
C {lab_pin.sym} 320 610 0 1 {name=l174 lab=gn}
C {lab_pin.sym} 320 580 0 1 {name=l175 lab=vdd}
C {nmos_lvt.sym} 0 700 0 0 {name=N18 nfin=4 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l176 lab=gn}
C {lab_pin.sym} -20 700 0 0 {name=l177 lab=nb}
C {lab_pin.sym} 20 730 0 1 {name=l178 lab=s5}
C {lab_pin.sym} 20 700 0 1 {name=l179 lab=vss}
C {nmos_lvt.sym} 0 800 0 0 {name=N17 nfin=4 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l180 lab=s5}
C {lab_pin.sym} -20 800 0 0 {name=l181 lab=q}
C {lab_pin.sym} 20 830 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l183 lab=vss}
T {wire load} 500 -280 0 0 0.2 0.2 {}
C {capa.sym} 520 -200 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 520 -230 0 0 {name=lC1a lab=m}
C {lab_pin.sym} 520 -170 0 0 {name=lC1b lab=vss}
C {capa.sym} 620 -200 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 620 -230 0 0 {name=lC2a lab=qb}
C {lab_pin.sym} 620 -170 0 0 {name=lC2b lab=vss}
C {capa.sym} 720 -200 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 720 -230 0 0 {name=lC3a lab=q}
C {lab_pin.sym} 720 -170 0 0 {name=lC3b lab=vss}
C {capa.sym} 520 -80 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 520 -110 0 0 {name=lC4a lab=pb}
C {lab_pin.sym} 520 -50 0 0 {name=lC4b lab=vss}
C {capa.sym} 620 -80 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 620 -110 0 0 {name=lC5a lab=s4}
C {lab_pin.sym} 620 -50 0 0 {name=lC5b lab=vss}
C {capa.sym} 720 -80 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 720 -110 0 0 {name=lC6a lab=nb}
C {lab_pin.sym} 720 -50 0 0 {name=lC6b lab=vss}
C {capa.sym} 820 -80 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 820 -110 0 0 {name=lC7a lab=s5}
C {lab_pin.sym} 820 -50 0 0 {name=lC7b lab=vss}
