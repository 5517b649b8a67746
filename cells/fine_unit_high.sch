v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine unit on np: held at vdd when off, the level np has when units switch, so switching moves no charge} -260 -320 0 0 0.2 0.2 {}
T {0.17 fF with the plate's own wire, junctions and gate overlaps
switches about one eighth of a coarse step} -100 60 0 0 0.2 0.2 {}
T {one-fin gate, the smallest the kit draws,
because its junctions are part of the unit} 160 -260 0 0 0.2 0.2 {}
T {one-fin hold, off while the gate is on} 460 -60 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=u}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=ub}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=node}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=u}
C {lab_pin.sym} -600 -80 0 0 {name=l3 lab=ub}
C {lab_pin.sym} -600 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -600 0 0 0 {name=l5 lab=vss}
C {nmos_lvt.sym} 180 -160 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 200 -190 0 1 {name=l6 lab=node}
C {lab_pin.sym} 160 -160 0 0 {name=l7 lab=u}
C {lab_pin.sym} 200 -130 0 1 {name=l8 lab=pl}
C {lab_pin.sym} 200 -160 0 1 {name=l9 lab=vss}
C {pmos_lvt.sym} 340 -160 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 360 -130 0 1 {name=l10 lab=node}
C {lab_pin.sym} 320 -160 0 0 {name=l11 lab=ub}
C {lab_pin.sym} 360 -190 0 1 {name=l12 lab=pl}
C {lab_pin.sym} 360 -160 0 1 {name=l13 lab=vdd}
C {pmos_lvt.sym} 460 -20 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 480 -50 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 440 -20 0 0 {name=l15 lab=u}
C {lab_pin.sym} 480 10 0 1 {name=l16 lab=pl}
C {lab_pin.sym} 480 -20 0 1 {name=l17 lab=vdd}
C {capa.sym} -60 20 0 0 {name=C1 value="\{0.17e-15*cap_scale\}" m=1}
C {lab_pin.sym} -60 -10 0 0 {name=l18 lab=pl}
C {lab_pin.sym} -60 50 0 0 {name=l19 lab=vss}
C {capa.sym} 60 20 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 60 -10 0 0 {name=l20 lab=pl}
C {lab_pin.sym} 60 50 0 0 {name=l21 lab=vss}
