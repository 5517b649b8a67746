bbpd decision and resolve time against fb phase offset
.include header.spice
.include cells.spice

.param off=0 prep=0 tedge=4.0484n
.param tfb={tedge+off-10p}

vdd vdd 0 {vdd}
vref src 0 pulse 0 {vdd} 20p 30p 30p 1.97n 4n
rref src in 50
xbuf in clk vdd 0 ref_buf

* the first clk edge leaves the latch at prep, the second one is the test
vfb fbsrc 0 pwl 0 {prep*vdd} 2.2n {prep*vdd} 2.22n 0 {tfb} 0 {tfb+20p} {vdd} 5n {vdd}
rfb fbsrc fb 100
xpd clk fb early early_b vdd 0 bbpd

* the reference-loss detector, the other load on the buffered reference
xloss clk lost vdd 0 ref_loss

* logic input load
cearly early 0 {1f*cap_scale}
cearlyb early_b 0 {1f*cap_scale}
cw1 in 0 {cwire*cap_scale}
cw2 clk 0 {cwire*cap_scale}
cw3 fb 0 {cwire*cap_scale}
cw4 early 0 {cwire*cap_scale}
cw5 early_b 0 {cwire*cap_scale}
cw6 lost 0 {cwire*cap_scale}

.options method=trap
.control
* every vector the loop carries across runs is made here, before the first run,
* because a vector first made after a run belongs to that run's plot and is lost
let worst_resolve = 0
let hysteresis = 0
let worst_droop = 0
let last_one = -100
let first_zero = 100
let last_resolve = 0
let resolve_early = 0
let resolve_late = 0
let one_ps = -100
let zero_ps = 100
let measured = 0

* one test edge at each offset, from either latch state
let offset = -20
let step = 1
let pass = 0
while pass le 8
  let ones = 0
  let prep = 0
  while prep le 1
    let seconds = offset*1e-12
    alterparam off = $&seconds
    alterparam prep = $&prep
    reset
    tran 2p 4.25n 0 2p
    let vh = 0.5*v(vdd)[0]
    meas tran tclk when v(clk)=vh rise=2
    meas tran tfb when v(fb)=vh rise=1 td=3n
    meas tran before find v(early) at=tclk

    * the first decision must hold through the whole reference period
    meas tran held_min min v(early) from=0.25n to=tclk
    meas tran held_max max v(early) from=0.25n to=tclk
    meas tran heldb_min min v(early_b) from=0.25n to=tclk
    meas tran heldb_max max v(early_b) from=0.25n to=tclk
    let droop = held_max - held_min
    if heldb_max - heldb_min gt droop
      let droop = heldb_max - heldb_min
    end
    if droop gt worst_droop
      let worst_droop = droop
    end
    let tat = tclk + 150p
    meas tran after find v(early) at=tat
    let measured = (tfb - tclk)*1e12
    let bit = after gt vh
    let old = before gt vh
    let ones = ones + bit
    let resolve = 0
    if prep eq 0
      let last_resolve = 0
    end
    if bit ne old
      meas tran tearly when v(early)=vh cross=1 td=3n
      meas tran tearlyb when v(early_b)=vh cross=1 td=3n
      let later = tearly
      if tearlyb gt tearly
        let later = tearlyb
      end
      let resolve = (later - tclk)*1e12
      let last_resolve = resolve
      if resolve gt worst_resolve
        let worst_resolve = resolve
      end
    end
    echo "point offset_ps $&measured from $&old early $&bit resolve_ps $&resolve"
    let prep = prep + 1
  end
  * a decision that follows the old state marks an unresolved edge
  if ones eq 1
    let hysteresis = hysteresis + 1
    if pass gt 0
      if pass lt 7
        let last_one = offset
        let first_zero = offset
        let one_ps = measured
        let zero_ps = measured
        let pass = 6
      end
    end
  end
  if ones eq 2
    if pass lt 7
      if offset gt last_one
        let last_one = offset
        let one_ps = measured
      end
    end
  end
  if ones eq 0
    if pass lt 7
      if offset lt first_zero
        let first_zero = offset
        let zero_ps = measured
      end
    end
  end
  if pass eq 7
    let resolve_early = last_resolve
  end
  if pass eq 8
    let resolve_late = last_resolve
  end

  * coarse sweep, bisection of the flip, then 1 ps either side of it
  if pass eq 0
    let offset = offset + step
    if offset gt 20
      let pass = 1
      let offset = (last_one + first_zero)/2
    end
  else
    let pass = pass + 1
    let offset = (last_one + first_zero)/2
    if pass eq 7
      let offset = offset - 1
    end
    if pass eq 8
      let offset = offset + 1
    end
  end
end
* offsets as measured at the pins, not as set at the source
let flip = (one_ps + zero_ps)/2
echo "switch_offset_ps $&flip"
echo "bracket_ps $&one_ps $&zero_ps"
echo "resolve_1ps_early_ps $&resolve_early"
echo "resolve_1ps_late_ps $&resolve_late"
echo "worst_resolve_ps $&worst_resolve"
echo "hysteresis_points $&hysteresis"
let droop_mv = worst_droop*1000
echo "hold_droop_mv $&droop_mv"
.endc
.end
