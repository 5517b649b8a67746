v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulls one stage apart during reset, so the ring cannot rest with equal outputs} -260 -260 0 0 0.2 0.2 {}
T {80 fins: each pull must overcome the band 3 drive of stage 2, 58 fins, and 40 left ff in its static state} -260 240 0 0 0.2 0.2 {}
T {four-fin reset inverter drives the 80-fin pull-down gate} -260 -200 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=outp}
C {lab_pin.sym} -600 -160 0 0 {name=l19 lab=outp}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=outn}
C {lab_pin.sym} -600 -120 0 0 {name=l20 lab=outn}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=rst_n}
C {lab_pin.sym} -600 -80 0 0 {name=l21 lab=rst_n}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} -600 -40 0 0 {name=l22 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -600 0 0 0 {name=l23 lab=vss}
C {pmos_lvt.sym} -200 -60 0 0 {name=N1 nfin=4 l=20n}
C {lab_pin.sym} -180 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} -180 -30 0 0 {name=l3 lab=rst}
C {lab_pin.sym} -180 -60 0 0 {name=l4 lab=vdd}
C {nmos_lvt.sym} -200 60 0 0 {name=N2 nfin=4 l=20n}
C {lab_pin.sym} -180 30 0 0 {name=l5 lab=rst}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} -180 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 60 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 140 -60 0 0 {name=N3 nfin=80 l=20n}
C {lab_pin.sym} 160 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -60 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 160 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 160 -60 0 0 {name=l12 lab=vdd}
C {nmos_lvt.sym} 340 60 0 0 {name=N4 nfin=80 l=20n}
C {lab_pin.sym} 360 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 320 60 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 360 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 360 60 0 0 {name=l16 lab=vss}
C {capa.sym} 0 140 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 110 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 0 170 0 0 {name=l18 lab=vss}
