v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one-fin transmission gate as master: a one-fin nmos alone left a high of vdd minus vt that
cleared the master inverter's trip by only 4.5 sigma of the specified mismatch at slow_cold;
its pmos takes clkb, and a wider gate would not speed d, which comes through the logic
output resistance} -20 -300 0 0 0.2 0.2 {}
T {one-fin master inverter drives only the slave pass} 180 -160 0 0 0.2 0.2 {}
T {one-fin slave pass, whose high of vdd minus vt clears the output inverter's trip by over
5 sigma at slow_cold, so it takes no pmos; 25 of them load the shared clkb} 380 -120 0 0 0.2 0.2 {}
T {one-fin output inverter keeps q static for the bank driver or band leg input} 580 -160 0 0 0.2 0.2 {}
T {one-fin set, the master gate is off while rst_n is low, so it meets no fight} 0 240 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=d}
C {lab_pin.sym} -600 -200 0 0 {name=l1 lab=d}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=clk}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=clk}
C {ipin.sym} -600 -40 0 0 {name=p3 lab=clkb}
C {lab_pin.sym} -600 -40 0 0 {name=l3 lab=clkb}
C {ipin.sym} -600 40 0 0 {name=p4 lab=rst_n}
C {lab_pin.sym} -600 40 0 0 {name=l4 lab=rst_n}
C {opin.sym} -600 120 0 0 {name=p5 lab=q}
C {lab_pin.sym} -600 120 0 0 {name=l5 lab=q}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} -600 200 0 0 {name=l6 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -600 280 0 0 {name=l7 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {pmos_lvt.sym} 0 -140 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} -20 -140 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 20 -170 0 0 {name=l51 lab=m}
C {lab_pin.sym} 20 -110 0 0 {name=l52 lab=d}
C {lab_pin.sym} 20 -140 0 0 {name=l53 lab=vdd}
C {pmos_lvt.sym} 200 0 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=m}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=mb}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {nmos_lvt.sym} 200 160 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 180 160 0 0 {name=l16 lab=m}
C {lab_pin.sym} 220 130 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 220 190 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l19 lab=vss}
C {nmos_lvt.sym} 400 0 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=clkb}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=s}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 420 0 0 0 {name=l23 lab=vss}
C {pmos_lvt.sym} 600 0 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=s}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=q}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {nmos_lvt.sym} 600 160 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 580 160 0 0 {name=l28 lab=s}
C {lab_pin.sym} 620 130 0 0 {name=l29 lab=q}
C {lab_pin.sym} 620 190 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l31 lab=vss}
C {pmos_lvt.sym} 0 320 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} -20 320 0 0 {name=l32 lab=rst_n}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l34 lab=m}
C {lab_pin.sym} 20 320 0 0 {name=l35 lab=vdd}
C {capa.sym} -400 600 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -400 570 0 0 {name=l36 lab=m}
C {lab_pin.sym} -400 630 0 0 {name=l37 lab=vss}
C {capa.sym} -300 600 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -300 570 0 0 {name=l38 lab=mb}
C {lab_pin.sym} -300 630 0 0 {name=l39 lab=vss}
C {capa.sym} -200 600 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 570 0 0 {name=l40 lab=s}
C {lab_pin.sym} -200 630 0 0 {name=l41 lab=vss}
