v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse bits 0 and 1: one unit cell behind its own switch, on two and on four ring nodes, so no bit is smaller than a cell} -260 -300 0 0 0.2 0.2 {}
T {six fins, as every cell of the bank's rows} 40 -60 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=c}
C {iopin.sym} -600 -80 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=node}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=c}
C {lab_pin.sym} -600 -80 0 0 {name=l3 lab=vss}
C {coarse_cell.sym} -200 -200 0 0 {name=x1}
C {lab_pin.sym} -200 -250 0 0 {name=l4 lab=node}
C {lab_pin.sym} -200 -150 0 0 {name=l5 lab=sw}
C {lab_pin.sym} -150 -180 0 1 {name=l6 lab=vss}
C {nmos_lvt.sym} 0 -40 0 0 {name=N1 nfin=6 l=20n}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=sw}
C {lab_pin.sym} -20 -40 0 0 {name=l8 lab=c}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l10 lab=vss}
T {diode-connected holder, two fins as in each cell of the bank's rows} 240 -60 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 -40 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=sw}
C {lab_pin.sym} 180 -40 0 0 {name=l12 lab=sw}
C {lab_pin.sym} 220 -10 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 -40 0 1 {name=l14 lab=vss}
