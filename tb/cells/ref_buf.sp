ref_buf delay and edges
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vin src 0 pulse 0 {vdd} 0.1n 30p 30p 1.97n 4n
rs src in 50
x1 in out vdd 0 ref_buf
cl out 0 {2f*cap_scale}
.tran 1p 8n
.control
run
meas tran tin when v(in)={vdd/2} rise=2
meas tran tout when v(out)={vdd/2} rise=2
let delay_ps = (tout-tin)*1e12
print delay_ps
.endc
.end
