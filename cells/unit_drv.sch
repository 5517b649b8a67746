v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ub drives the gate's pmos and the nn units' holds, u the gate's nmos and the np units' holds} -260 -300 0 0 0.2 0.2 {}
T {ub leads u by one inverter, so a hold and its gate overlap briefly while plate and node stand at the same level} -260 -270 0 0 0.2 0.2 {}
T {one fin each: a unit's gate and hold are one-fin devices} -260 120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=in}
C {opin.sym} -600 -120 0 0 {name=p2 lab=u}
C {opin.sym} -600 -80 0 0 {name=p3 lab=ub}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=in}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=u}
C {lab_pin.sym} -600 -80 0 0 {name=l3 lab=ub}
C {lab_pin.sym} -600 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -600 0 0 0 {name=l5 lab=vss}
C {pmos_lvt.sym} -200 -60 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -180 -90 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l7 lab=in}
C {lab_pin.sym} -180 -30 0 1 {name=l8 lab=ub}
C {lab_pin.sym} -180 -60 0 1 {name=l9 lab=vdd}
C {nmos_lvt.sym} -200 60 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} -180 30 0 1 {name=l10 lab=ub}
C {lab_pin.sym} -220 60 0 0 {name=l11 lab=in}
C {lab_pin.sym} -180 90 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -180 60 0 1 {name=l13 lab=vss}
C {pmos_lvt.sym} 100 -60 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 120 -90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l15 lab=ub}
C {lab_pin.sym} 120 -30 0 1 {name=l16 lab=u}
C {lab_pin.sym} 120 -60 0 1 {name=l17 lab=vdd}
C {nmos_lvt.sym} 100 60 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 120 30 0 1 {name=l18 lab=u}
C {lab_pin.sym} 80 60 0 0 {name=l19 lab=ub}
C {lab_pin.sym} 120 90 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l21 lab=vss}
