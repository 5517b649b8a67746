v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the coarse bank's unit cell, alone on its switch net: coarse bits 0 and 1} -260 -300 0 0 0.2 0.2 {}
T {written by scripts/make_cells.py: edit that script and run it, not this sheet} -260 -340 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {lab_pin.sym} -600 -160 0 0 {name=l1 lab=node}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=c}
C {lab_pin.sym} -600 -80 0 0 {name=l2 lab=c}
C {iopin.sym} -600 0 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -600 0 0 0 {name=l3 lab=vss}
C {capa.sym} -200 -140 0 0 {name=C1 value="\{2.10e-15*cap_scale\}" m=1}
C {lab_pin.sym} -200 -170 0 0 {name=l4 lab=node}
C {lab_pin.sym} -200 -110 0 0 {name=l5 lab=sw}
C {capa.sym} 0 -140 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l6 lab=sw}
C {lab_pin.sym} 0 -110 0 0 {name=l7 lab=vss}
C {nmos_lvt.sym} 200 -140 0 0 {name=N1 nfin=6 l=20n}
C {lab_pin.sym} 220 -170 0 0 {name=l8 lab=sw}
C {lab_pin.sym} 180 -140 0 0 {name=l9 lab=c}
C {lab_pin.sym} 220 -110 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l11 lab=vss}
