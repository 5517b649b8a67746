v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 units alternate between np and nn, so the pair stays balanced: even units on np, odd units on nn} -260 -400 0 0 0.2 0.2 {}
T {units 0, 2 ... 14} -240 -250 0 0 0.2 0.2 {}
T {units 1, 3 ... 15} 160 -250 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=np}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=nn}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=u[15:0]}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=ub[15:0]}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -600 -300 0 0 {name=l1 lab=np}
C {lab_pin.sym} -600 -260 0 0 {name=l2 lab=nn}
C {lab_pin.sym} -600 -220 0 0 {name=l3 lab=u[15:0]}
C {lab_pin.sym} -600 -180 0 0 {name=l4 lab=ub[15:0]}
C {lab_pin.sym} -600 -140 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -600 -100 0 0 {name=l6 lab=vss}
C {fine_unit_high.sym} -160 -140 0 0 {name=xhigh[7:0]}
C {lab_pin.sym} -160 -210 0 0 {name=l10 lab=np}
C {lab_pin.sym} -220 -160 0 0 {name=l11 lab=u[14:0:2]}
C {lab_pin.sym} -220 -140 0 0 {name=l12 lab=ub[14:0:2]}
C {lab_pin.sym} -140 -210 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -140 -70 0 1 {name=l14 lab=vss}
C {fine_unit_low.sym} 240 -140 0 0 {name=xlow[7:0]}
C {lab_pin.sym} 240 -210 0 0 {name=l20 lab=nn}
C {lab_pin.sym} 180 -160 0 0 {name=l21 lab=u[15:1:2]}
C {lab_pin.sym} 180 -140 0 0 {name=l22 lab=ub[15:1:2]}
C {lab_pin.sym} 260 -210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 260 -70 0 1 {name=l24 lab=vss}
