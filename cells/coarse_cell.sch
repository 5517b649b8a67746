v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit cell of the coarse bank, placed in rows on one switch net a bit} -260 -300 0 0 0.2 0.2 {}
T {2.1 fF makes the least bit about 7.8 fine units at 4 GHz,
and is large against the wire it brings} -120 -230 0 0 0.2 0.2 {}
T {one stretch of the switch net's wire a cell,
so a row's wire grows with its weight} 160 -230 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=sw}
C {iopin.sym} -600 -80 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=node}
C {lab_pin.sym} -600 -120 0 0 {name=l2 lab=sw}
C {lab_pin.sym} -600 -80 0 0 {name=l3 lab=vss}
C {capa.sym} -60 -140 0 0 {name=C1 value="\{2.10e-15*cap_scale\}" m=1}
C {lab_pin.sym} -60 -170 0 0 {name=l4 lab=node}
C {lab_pin.sym} -60 -110 0 0 {name=l5 lab=sw}
C {capa.sym} 220 -140 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 220 -170 0 0 {name=l6 lab=sw}
C {lab_pin.sym} 220 -110 0 0 {name=l7 lab=vss}
