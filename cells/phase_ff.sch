v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one-fin transmission gate as master: an nmos alone leaves a high only about 60 mV over the
next inverter's trip at slow_cold, which the specified mismatch flips in about 1% of flops;
the pmos takes clk_master_b, so that p3 and p1 carry no more load} -20 -300 0 0 0.2 0.2 {}
T {one-fin inverters: the second gives q the polarity of d} 180 -200 0 0 0.2 0.2 {}
T {one-fin transmission gate as slave: q swings fully both ways from the slave clock's edge, where an nmos alone
delays a rising q past p2's plateau at ss and with doubled wire load} 380 -160 0 0 0.2 0.2 {}
T {no reset device: both clocks are high while rst_n is low, so the flop passes the register's reset code} -20 200 0 0 0.2 0.2 {}
T {q is held on the unit driver's input while the slave is shut, half a ring period} 380 200 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=clk_master}
C {ipin.sym} -600 -140 0 0 {name=p8 lab=clk_master_b}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=clk_slave}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=clk_slave_b}
C {opin.sym} -600 -40 0 0 {name=p5 lab=q}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -600 -200 0 0 {name=l1 lab=d}
C {lab_pin.sym} -600 -160 0 0 {name=l2 lab=clk_master}
C {lab_pin.sym} -600 -140 0 0 {name=l42 lab=clk_master_b}
C {lab_pin.sym} -600 -120 0 0 {name=l3 lab=clk_slave}
C {lab_pin.sym} -600 -80 0 0 {name=l4 lab=clk_slave_b}
C {lab_pin.sym} -600 -40 0 0 {name=l5 lab=q}
C {lab_pin.sym} -600 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -600 40 0 0 {name=l7 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=clk_master}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=m}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {pmos_lvt.sym} 0 -140 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} -20 -140 0 0 {name=l43 lab=clk_master_b}
C {lab_pin.sym} 20 -170 0 1 {name=l44 lab=m}
C {lab_pin.sym} 20 -110 0 1 {name=l45 lab=d}
C {lab_pin.sym} 20 -140 0 1 {name=l46 lab=vdd}
C {pmos_lvt.sym} 200 -60 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 180 -60 0 0 {name=l12 lab=m}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=mb}
C {lab_pin.sym} 220 -60 0 1 {name=l15 lab=vdd}
C {nmos_lvt.sym} 200 60 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 180 60 0 0 {name=l16 lab=m}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 220 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l19 lab=vss}
C {pmos_lvt.sym} 400 -60 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 380 -60 0 0 {name=l20 lab=mb}
C {lab_pin.sym} 420 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l22 lab=mbb}
C {lab_pin.sym} 420 -60 0 1 {name=l23 lab=vdd}
C {nmos_lvt.sym} 400 60 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 380 60 0 0 {name=l24 lab=mb}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=mbb}
C {lab_pin.sym} 420 90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l27 lab=vss}
C {pmos_lvt.sym} 600 -60 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 580 -60 0 0 {name=l28 lab=clk_slave_b}
C {lab_pin.sym} 620 -90 0 1 {name=l29 lab=mbb}
C {lab_pin.sym} 620 -30 0 1 {name=l30 lab=q}
C {lab_pin.sym} 620 -60 0 1 {name=l31 lab=vdd}
C {nmos_lvt.sym} 600 60 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 580 60 0 0 {name=l32 lab=clk_slave}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=q}
C {lab_pin.sym} 620 90 0 1 {name=l34 lab=mbb}
C {lab_pin.sym} 620 60 0 1 {name=l35 lab=vss}
C {capa.sym} -400 300 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -400 270 0 0 {name=l36 lab=m}
C {lab_pin.sym} -400 330 0 0 {name=l37 lab=vss}
C {capa.sym} -300 300 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -300 270 0 0 {name=l38 lab=mb}
C {lab_pin.sym} -300 330 0 0 {name=l39 lab=vss}
C {capa.sym} -200 300 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} -200 270 0 0 {name=l40 lab=mbb}
C {lab_pin.sym} -200 330 0 0 {name=l41 lab=vss}
