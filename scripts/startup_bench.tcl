#!/usr/bin/env tclsh
# start-up bench: the dco released from reset out of the ring's static state,
# from code sources in the slowest and the fastest band, and through the
# retiming register and the phase flops from flops powered up at far codes
#
# usage: tclsh scripts/startup_bench.tcl ?-corner NAME? ?-dir DIR?

source [file join [file dirname [info script]] corners.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(params) {}
parse_options startup_bench opt $argv
lassign [bench_setup startup $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd

set release 0.5e-9
set edges 3
set jobs 2

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# register bits: coarse 0 to 6, fine units 0 to 15, band 0 and 1
proc code_bits {band coarse units} {
    set bits {}
    for {set i 0} {$i < 7} {incr i} { lappend bits [expr {($coarse >> $i) & 1}] }
    for {set i 0} {$i < 16} {incr i} { lappend bits [expr {$i < $units}] }
    lappend bits [expr {$band & 1}] [expr {($band >> 1) & 1}]
    return $bits
}

proc code_nets {} {
    set nets {}
    for {set i 0} {$i < 7} {incr i} { lappend nets c$i }
    for {set i 0} {$i < 16} {incr i} { lappend nets u$i }
    return [concat $nets b0 b1]
}

proc timed_nets {} {
    return [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { string cat xdco.ut $i }]
}

proc dco_ports {} {
    set nets [code_nets]
    return [concat [lrange $nets 23 24] [lrange $nets 0 22]]
}

# static state: both outputs of a stage equal, stages alternating
proc ring_ic {polarity} {
    set high [expr {$polarity ? "{vdd}" : "0"}]
    set low [expr {$polarity ? "0" : "{vdd}"}]
    set d ".ic v(xdco.p1)=$high v(xdco.n1)=$high v(xdco.p2)=$low v(xdco.n2)=$low\n"
    append d ".ic v(xdco.p3)=$high v(xdco.n3)=$high v(outp)=$low v(outn)=$low\n"
    return $d
}

proc deck_head {title} {
    set d "$title\n.include header.spice\n.include cells.spice\n"
    append d ".include [file join $::root spice dco.sp]\n"
    append d "vdd vdd 0 {vdd}\n"
    append d [format "vrst rst_src 0 pwl(0 0 %g 0 %g {vdd})\nrrst rst_src rst_n 1k\n" [expr {$::release - 15e-12}] $::release]
    append d "xdco [dco_ports] rst_n outp outn vdd 0 dco\n"

    # output pre-buffers on both taps
    append d "xload_p outp bp vdd 0 ref_buf\nxload_n outn bn vdd 0 ref_buf\n"
    foreach net {outp outn bp bn rst_n} {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }
    return $d
}

proc deck_tail {name stop signals} {
    set d "* 10 gohm: 100 gohm finds no operating point at ff\n.option rshunt=1e10 noopiter\n"
    append d [transient_options]
    append d ".tran 1p $stop 0 1p\n.save [join $signals]\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt [join $signals]\nrusage\n.endc\n.end\n"
    return $d
}

# codes from sources through the logic's output resistance, the divider's input as load
proc source_deck {name polarity band coarse units stop} {
    set d [deck_head "dco start-up from the static state, band $band, polarity $polarity"]
    foreach net [code_nets] bit [code_bits $band $coarse $units] {
        append d "v$net s$net 0 [level $bit]\nr$net s$net $net 1k\ncw_$net $net 0 {cwire*cap_scale}\n"
    }
    append d "xload_div outp div_in vdd 0 ref_buf\ncw_div_in div_in 0 {cwire*cap_scale}\n"
    append d [ring_ic $polarity]
    append d [deck_tail $name $stop {v(outp)}]
    write_text $name.sp $d
}

# codes through the retiming register, clocked by clk_mod from the divider;
# the logic holds the reset code, and the flops power up at another code
proc register_deck {name band coarse units stop} {
    set d [deck_head "dco start-up through the retiming register, powered up at band $band, coarse $coarse"]
    append d ".include [file join $::root spice retime_reg.sp]\n.include [file join $::root spice div16.sp]\n"
    set logic {}
    set outputs {}
    foreach net [code_nets] bit [code_bits 0 64 7] {
        append d "vl$net sl$net 0 [level $bit]\nrl$net sl$net l$net 1k\ncw_l$net l$net 0 {cwire*cap_scale}\n"
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
        lappend logic l$net
        lappend outputs $net
    }
    append d "xreg [join $logic] clk_mod rst_n [join $outputs] vdd 0 retime_reg\n"
    append d "xdiv outp clk_mod fb div4 vdd 0 div16\n"

    # detector input on fb
    append d "Nfb_p fb_in fb vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07\nNfb_n fb_in fb 0 0 nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07\n"
    foreach net {clk_mod fb div4 fb_in} {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }
    append d [ring_ic 0]

    # flops powered up at the far code
    set ic {}
    set i 0
    foreach bit [code_bits $band $coarse $units] {
        lappend ic "v(xreg.x$i.m)=[level $bit]"
        incr i
    }
    append d ".ic [join $ic]\n"

    # phase flops powered up at the units that the reset code leaves off
    set ic {}
    for {set i 0} {$i < 16} {incr i} {
        lappend ic "v(xdco.xphase$i.m)=[level [expr {$i >= 7}]]"
    }
    append d ".ic [join $ic]\n"

    # divider at count 0 with the ring high, so clk_mod rises at the first ring fall and falls at the fifth
    append d ".ic v(xdiv.ck)=0\n"
    foreach stage {1 2 3 4} {
        append d ".ic v(xdiv.x$stage.a)=0 v(xdiv.x$stage.b)={vdd} v(xdiv.qb$stage)={vdd} v(xdiv.q$stage)=0\n"
    }

    set signals {v(outp) v(clk_mod)}
    foreach net $outputs { lappend signals v($net) }
    foreach net [timed_nets] { lappend signals v($net) }
    append d [deck_tail $name $stop $signals]
    write_text $name.sp $d
}

proc measure {tool args} {
    if {[catch {exec 2>@ stderr python3 [file join $::root tb $tool] {*}$args} out]} {
        puts stderr "startup_bench: $tool failed: $out"
        exit 1
    }
    return [parse_figures $out]
}

# started within 2 ns of the release, with the edges that follow
proc start_of {name} {
    set figures [measure measure.py start --data $name.txt --signal v(outp) \
        --vth [expr {$::vdd / 2}] --release $::release --edges $::edges]
    puts stderr "$name: $figures"
    if {![dict get $figures started] || [dict get $figures start_ns] > 2.0} {
        set ::started 0
    } else {
        set ::slowest [expr {max($::slowest, [dict get $figures start_ns])}]
    }
}

# from code sources, band 0 is the slowest and band 3 the fastest
set cases {}
foreach band {0 3} stop {3.5e-9 2.5e-9} {
    foreach polarity {0 1} {
        set name start_b${band}_$polarity
        source_deck $name $polarity $band 64 7 $stop
        ngspice_launch $name
        lappend cases $name
    }
}
foreach name $cases { ngspice_finish $name }

set started 1
set slowest 0.0
foreach name $cases { start_of $name }

# the register cases run until clk_mod has toggled twice, about five ring periods after the start
set reference [dict get [measure startup.py period --data start_b0_0.txt --vth [expr {$vdd / 2}] \
    --release $release --ring v(outp)] period_ps]
set stop [expr {$release + 0.8e-9 + 5 * $reference * 1e-12}]
set registers {}
foreach {band coarse} {3 0 0 127 3 127} {
    set name start_reg_b${band}_c$coarse
    register_deck $name $band $coarse 7 $stop
    ngspice_launch $name
    lappend registers $name
}
foreach name $registers { ngspice_finish $name }

set reset_code_ok 1
foreach name $registers {
    start_of $name
    set figures [measure startup.py register --data $name.txt --vth [expr {$vdd / 2}] \
        --release $release --at [expr {$release - 20e-12}] --outputs [join [code_nets] ,] --timed [join [timed_nets] ,] \
        --ring v(outp) --clock v(clk_mod) --reference-ps $reference]
    puts stderr "$name: $figures"
    foreach figure {reset_code_ok timed_code_ok divided period_ok} {
        if {![dict get $figures $figure]} { set reset_code_ok 0 }
    }
}

puts "started = $started"
if {$started} { puts [format "start_ns = %.4f" $slowest] }
puts "reset_code_ok = $reset_code_ok"
puts [format "cpu_s = %.1f" $cpu]
exit 0
