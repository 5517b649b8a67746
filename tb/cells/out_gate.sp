output path pulses and duty across enable and disable
.include header.spice
.include cells.spice

.param period=250p phase=0 ten=0.5n tdis=2.0n
.param half={period/2}

vdd vdd 0 {vdd}

* dco taps, complementary rail-to-rail
vtp tpsrc 0 pulse 0 {vdd} 0 20p 20p {half-20p} {period}
vtn tnsrc 0 pulse 0 {vdd} {half} 20p 20p {half-20p} {period}
rtp tpsrc tapp 200
rtn tnsrc tapn 200

* enable from the logic, 15 ps edges
ven ensrc 0 pwl 0 0 {ten+phase} 0 {ten+phase+15p} {vdd} {tdis+phase} {vdd} {tdis+phase+15p} 0
ren ensrc en 100

xpp tapp bp vdd 0 ref_buf
xpn tapn bn vdd 0 ref_buf
xg bp bn en gp gn vdd 0 clk_gate
xout gp gn out vdd 0 out_buf
cspine out 0 {20f*cap_scale}

cw1 tapp 0 {cwire*cap_scale}
cw2 tapn 0 {cwire*cap_scale}
cw3 bp 0 {cwire*cap_scale}
cw4 bn 0 {cwire*cap_scale}
cw5 en 0 {cwire*cap_scale}
cw6 gp 0 {cwire*cap_scale}
cw7 gn 0 {cwire*cap_scale}
cw8 out 0 {cwire*cap_scale}

* the flip-flop's dynamic nodes float at dc, and a 1 Tohm shunt lets the operating point converge
.options method=trap rshunt=1e12
.control
* every vector the loop carries across runs is made here, before the first run,
* because a vector first made after a run belongs to that run's plot and is lost
let worst_pulse = 1
let worst_out = 1
let duty_min = 1
let duty_max = 0
let rise_max = 0
let fall_max = 0
let steps = 20
let period_s = 250e-12
let k = 0
let stage = 0
let lo_p = -1
let lo_n = -1
let last_p = 0
let last_n = 0
let last_shift = 0
let hi_p = 0
let hi_n = 0
let late_p = 0
let late_n = 0
let start_p = 0
let start_n = 0

* coarse phase steps, then bisect each edge where a gate first passes a cycle later
while stage lt 3
  if stage eq 0
    let shift = k*period_s/steps
  end
  if stage eq 1
    let shift = (lo_p + hi_p)/2
  end
  if stage eq 2
    let shift = (lo_n + hi_n)/2
  end
  alterparam phase = $&shift
  reset
  tran 1p 2.6n
  let vh = 0.5*v(vdd)[0]
  let vlo = 0.1*v(vdd)[0]
  let vhi = 0.9*v(vdd)[0]
  let n = length(time)
  let low_pulse = 1
  let high_pulse = 1

  * every complete pulse of both gated clocks and the output, after start-up
  foreach node gp gn out
    let level = v($node) gt vh
    let edges = (level[1,n-1] - level[0,n-2])*(time[1,n-1] gt 0.3n)
    let count = floor(mean(edges gt 0.5)*(n-1) + 0.5)
    let j = 1
    while j le count
      meas tran up when v($node)=vh rise=$&j td=0.3n
      meas tran down when v($node)=vh fall=$&j td=0.3n
      let high = (down - up)/period_s
      if high lt high_pulse
        let high_pulse = high
      end
      if j gt 1
        let low = (up - last_down)/period_s
        if low lt low_pulse
          let low_pulse = low
        end
      end
      let last_down = down
      let j = j + 1
    end
  end

  * output pulses alone, and duty over whole cycles inside the burst
  let out_pulse = 1
  let j = 1
  while j le count
    meas tran up when v(out)=vh rise=$&j td=0.3n
    meas tran down when v(out)=vh fall=$&j td=0.3n
    let high = (down - up)/period_s
    if high lt out_pulse
      let out_pulse = high
    end
    if j lt count
      let next_j = j + 1
      meas tran next when v(out)=vh rise=$&next_j td=0.3n
      let low = (next - down)/period_s
      if low lt out_pulse
        let out_pulse = low
      end
      if j gt 1
        let duty = (down - up)/(next - up)
        if duty lt duty_min
          let duty_min = duty
        end
        if duty gt duty_max
          let duty_max = duty
        end
      end
    end
    let j = j + 1
  end
  if out_pulse lt worst_out
    let worst_out = out_pulse
  end

  meas tran r10 when v(out)=vlo rise=3
  meas tran r90 when v(out)=vhi rise=3
  meas tran f90 when v(out)=vhi fall=3
  meas tran f10 when v(out)=vlo fall=3
  let rise = (r90 - r10)*1e12
  let fall = (f10 - f90)*1e12
  if rise gt rise_max
    let rise_max = rise
  end
  if fall gt fall_max
    let fall_max = fall
  end
  let pulse = high_pulse
  if low_pulse lt pulse
    let pulse = low_pulse
  end
  if pulse lt worst_pulse
    let worst_pulse = pulse
  end
  meas tran first when v(out)=vh rise=1 td=0.3n
  meas tran first_p when v(gp)=vh rise=1 td=0.3n
  meas tran first_n when v(gn)=vh rise=1 td=0.3n
  let shift_ps = shift*1e12
  let first_ps = first*1e12
  let pulse_pct = pulse*100
  let out_pct = out_pulse*100
  echo "phase_ps $&shift_ps first_edge_ps $&first_ps min_pulse_pct $&pulse_pct out_pulse_pct $&out_pct pulses $&count rise_ps $&rise fall_ps $&fall"
  if stage eq 0
    if k gt 0
      if first_p - last_p gt period_s/2
        let lo_p = last_shift
        let hi_p = shift
        let late_p = first_p
      end
      if first_n - last_n gt period_s/2
        let lo_n = last_shift
        let hi_n = shift
        let late_n = first_n
      end
    else
      let start_p = first_p
      let start_n = first_n
    end
    let last_p = first_p
    let last_n = first_n
    let last_shift = shift
    let k = k + 1
    if k eq steps
      let stage = 1
      let k = 0
      if lo_p lt 0
        let lo_p = shift
        let hi_p = period_s
        let late_p = start_p + period_s
      end
      if lo_n lt 0
        let lo_n = shift
        let hi_n = period_s
        let late_n = start_n + period_s
      end
    end
  else
    if stage eq 1
      if abs(first_p - late_p) lt period_s/2
        let hi_p = shift
      else
        let lo_p = shift
      end
    else
      if abs(first_n - late_n) lt period_s/2
        let hi_n = shift
      else
        let lo_n = shift
      end
    end
    let k = k + 1
    if k eq 8
      let stage = stage + 1
      let k = 0
    end
  end
end
let worst_pct = worst_pulse*100
let duty_min_pct = duty_min*100
let duty_max_pct = duty_max*100
echo "min_pulse_pct $&worst_pct"
let worst_out_pct = worst_out*100
echo "out_min_pulse_pct $&worst_out_pct"
echo "duty_min_pct $&duty_min_pct"
echo "duty_max_pct $&duty_max_pct"
echo "rise_max_ps $&rise_max"
echo "fall_max_ps $&fall_max"
.endc
.end
