v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse bits 2 to 6 of one ring node: each bit a row of unit cells on its own switch net, so wire, switch fins and junctions grow with the weight} -260 -420 0 0 0.2 0.2 {}
T {bits 0 and 1 are single cells on two and four ring nodes (coarse_bit)} -260 -390 0 0 0.2 0.2 {}
T {six switch fins a cell keep every row's on-resistance time constant near 4 ps} -260 140 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=c2}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=c3}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=c4}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=c5}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=c6}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -600 -300 0 0 {name=l1 lab=node}
C {lab_pin.sym} -600 -260 0 0 {name=l2 lab=c2}
C {lab_pin.sym} -600 -220 0 0 {name=l3 lab=c3}
C {lab_pin.sym} -600 -180 0 0 {name=l4 lab=c4}
C {lab_pin.sym} -600 -140 0 0 {name=l5 lab=c5}
C {lab_pin.sym} -600 -100 0 0 {name=l6 lab=c6}
C {lab_pin.sym} -600 -60 0 0 {name=l7 lab=vss}
T {bit 2, one cell} -240 -300 0 0 0.2 0.2 {}
C {coarse_cell.sym} -200 -200 0 0 {name=xb2}
C {lab_pin.sym} -200 -250 0 0 {name=l10 lab=node}
C {lab_pin.sym} -200 -150 0 0 {name=l11 lab=sw2}
C {lab_pin.sym} -150 -180 0 1 {name=l12 lab=vss}
C {nmos_lvt.sym} -180 -40 0 0 {name=N1 nfin=6 l=20n}
C {lab_pin.sym} -160 -70 0 1 {name=l13 lab=sw2}
C {lab_pin.sym} -200 -40 0 0 {name=l14 lab=c2}
C {lab_pin.sym} -160 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -160 -40 0 1 {name=l16 lab=vss}
T {bit 3, two cells} -40 -300 0 0 0.2 0.2 {}
C {coarse_cell.sym} 0 -200 0 0 {name=xb3[1:0]}
C {lab_pin.sym} 0 -250 0 0 {name=l20 lab=node}
C {lab_pin.sym} 0 -150 0 0 {name=l21 lab=sw3}
C {lab_pin.sym} 50 -180 0 1 {name=l22 lab=vss}
C {nmos_lvt.sym} 20 -40 0 0 {name=N2 nfin=12 l=20n}
C {lab_pin.sym} 40 -70 0 1 {name=l23 lab=sw3}
C {lab_pin.sym} 0 -40 0 0 {name=l24 lab=c3}
C {lab_pin.sym} 40 -10 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 40 -40 0 1 {name=l26 lab=vss}
T {bit 4, four cells} 160 -300 0 0 0.2 0.2 {}
C {coarse_cell.sym} 200 -200 0 0 {name=xb4[3:0]}
C {lab_pin.sym} 200 -250 0 0 {name=l30 lab=node}
C {lab_pin.sym} 200 -150 0 0 {name=l31 lab=sw4}
C {lab_pin.sym} 250 -180 0 1 {name=l32 lab=vss}
C {nmos_lvt.sym} 220 -40 0 0 {name=N3 nfin=24 l=20n}
C {lab_pin.sym} 240 -70 0 1 {name=l33 lab=sw4}
C {lab_pin.sym} 200 -40 0 0 {name=l34 lab=c4}
C {lab_pin.sym} 240 -10 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 240 -40 0 1 {name=l36 lab=vss}
T {bit 5, eight cells} 360 -300 0 0 0.2 0.2 {}
C {coarse_cell.sym} 400 -200 0 0 {name=xb5[7:0]}
C {lab_pin.sym} 400 -250 0 0 {name=l40 lab=node}
C {lab_pin.sym} 400 -150 0 0 {name=l41 lab=sw5}
C {lab_pin.sym} 450 -180 0 1 {name=l42 lab=vss}
C {nmos_lvt.sym} 420 -40 0 0 {name=N4 nfin=48 l=20n}
C {lab_pin.sym} 440 -70 0 1 {name=l43 lab=sw5}
C {lab_pin.sym} 400 -40 0 0 {name=l44 lab=c5}
C {lab_pin.sym} 440 -10 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 440 -40 0 1 {name=l46 lab=vss}
T {bit 6, sixteen cells} 560 -300 0 0 0.2 0.2 {}
C {coarse_cell.sym} 600 -200 0 0 {name=xb6[15:0]}
C {lab_pin.sym} 600 -250 0 0 {name=l50 lab=node}
C {lab_pin.sym} 600 -150 0 0 {name=l51 lab=sw6}
C {lab_pin.sym} 650 -180 0 1 {name=l52 lab=vss}
C {nmos_lvt.sym} 620 -40 0 0 {name=N5 nfin=96 l=20n}
C {lab_pin.sym} 640 -70 0 1 {name=l53 lab=sw6}
C {lab_pin.sym} 600 -40 0 0 {name=l54 lab=c6}
C {lab_pin.sym} 640 -10 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 -40 0 1 {name=l56 lab=vss}
T {diode-connected holder, two fins a cell: it clamps the tops of an off row's switch net as its own switch clamps the dips, so the net settles to vss from either side of its release within the tuning decks' dwell (one fin a cell left the ring 0.02 unit fast there), and the holder grows with the row} -260 200 0 0 0.2 0.2 {}
C {nmos_lvt.sym} -180 80 0 0 {name=N6 nfin=2 l=20n}
C {lab_pin.sym} -160 50 0 1 {name=l60 lab=sw2}
C {lab_pin.sym} -200 80 0 0 {name=l61 lab=sw2}
C {lab_pin.sym} -160 110 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -160 80 0 1 {name=l63 lab=vss}
C {nmos_lvt.sym} 20 80 0 0 {name=N7 nfin=4 l=20n}
C {lab_pin.sym} 40 50 0 1 {name=l64 lab=sw3}
C {lab_pin.sym} 0 80 0 0 {name=l65 lab=sw3}
C {lab_pin.sym} 40 110 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 40 80 0 1 {name=l67 lab=vss}
C {nmos_lvt.sym} 220 80 0 0 {name=N8 nfin=8 l=20n}
C {lab_pin.sym} 240 50 0 1 {name=l68 lab=sw4}
C {lab_pin.sym} 200 80 0 0 {name=l69 lab=sw4}
C {lab_pin.sym} 240 110 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 240 80 0 1 {name=l71 lab=vss}
C {nmos_lvt.sym} 420 80 0 0 {name=N9 nfin=16 l=20n}
C {lab_pin.sym} 440 50 0 1 {name=l72 lab=sw5}
C {lab_pin.sym} 400 80 0 0 {name=l73 lab=sw5}
C {lab_pin.sym} 440 110 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 440 80 0 1 {name=l75 lab=vss}
C {nmos_lvt.sym} 620 80 0 0 {name=N10 nfin=32 l=20n}
C {lab_pin.sym} 640 50 0 1 {name=l76 lab=sw6}
C {lab_pin.sym} 600 80 0 0 {name=l77 lab=sw6}
C {lab_pin.sym} 640 110 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 640 80 0 1 {name=l79 lab=vss}
