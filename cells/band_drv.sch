v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two fins load the register's one-fin output lightly and hold the pmos switch gates} -260 -200 0 0 0.2 0.2 {}
T {two fins hold the nmos switch gates against ring coupling} 60 -200 0 0 0.2 0.2 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=in}
C {lab_pin.sym} -600 -160 0 0 {name=l19 lab=in}
C {opin.sym} -600 -120 0 0 {name=p2 lab=out}
C {lab_pin.sym} -600 -120 0 0 {name=l20 lab=out}
C {opin.sym} -600 -80 0 0 {name=p3 lab=out_n}
C {lab_pin.sym} -600 -80 0 0 {name=l21 lab=out_n}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} -600 -40 0 0 {name=l22 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -600 0 0 0 {name=l23 lab=vss}
C {pmos_lvt.sym} -200 -60 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} -180 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -30 0 0 {name=l3 lab=out_n}
C {lab_pin.sym} -180 -60 0 0 {name=l4 lab=vdd}
C {nmos_lvt.sym} -200 60 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} -180 30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} -180 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 60 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 140 -60 0 0 {name=N3 nfin=2 l=20n}
C {lab_pin.sym} 160 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -60 0 0 {name=l10 lab=out_n}
C {lab_pin.sym} 160 -30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 160 -60 0 0 {name=l12 lab=vdd}
C {nmos_lvt.sym} 140 60 0 0 {name=N4 nfin=2 l=20n}
C {lab_pin.sym} 160 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 120 60 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 160 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 60 0 0 {name=l16 lab=vss}
