# the reference-loss detector's deck, shared by the refloss and model benches

# a stop outlasts the flag's deadline of 8 periods at 300 MHz, so a late flag
# is still read
set refloss_hold 30e-9
set refloss_edge 30e-12
set refloss_step 5e-12

# reference levels as {level seconds}: running at duties of 0.48 and 0.52, so
# that each ramp sees the longest level, a stop low after the longer high, a
# return, a stop high and a second return
proc refloss_levels {fref} {
    set period [expr {1.0 / $fref}]
    set levels [list [list 0 1e-9]]
    foreach duty {0.48 0.48 0.52} {
        lappend levels [list 1 [expr {$duty * $period}]] [list 0 [expr {(1 - $duty) * $period}]]
    }
    lappend levels [list 1 [expr {0.52 * $period}]] [list 0 $::refloss_hold]
    foreach duty {0.48 0.52 0.48} {
        lappend levels [list 1 [expr {$duty * $period}]] [list 0 [expr {(1 - $duty) * $period}]]
    }
    lappend levels [list 1 $::refloss_hold]
    foreach duty {0.52 0.48} {
        lappend levels [list 0 [expr {(1 - $duty) * $period}]] [list 1 [expr {$duty * $period}]]
    }
    lappend levels [list 0 1e-9]
    return $levels
}

proc refloss_source {levels} {
    set t 0.0
    set level 0
    set points "0 0"
    foreach pair $levels {
        lassign $pair value seconds
        if {$value != $level} {
            set to [expr {$value ? "{vdd}" : "0"}]
            append points [format " %.6e %s %.6e %s" $t [expr {$level ? "{vdd}" : "0"}] [expr {$t + $::refloss_edge}] $to]
            set level $value
        }
        set t [expr {$t + $seconds}]
    }
    return [list "vref src 0 pwl($points)" $t]
}

# the reference through 50 ohm and ref_buf, the detector and the bbpd clock on
# ref_b, and one logic input on lost
proc refloss_deck {name fref {step {}}} {
    if {$step eq ""} { set step $::refloss_step }
    lassign [refloss_source [refloss_levels $fref]] source stop
    set d "reference-loss detector, [format %.0f [expr {$fref / 1e6}]] MHz reference stopping low and high\n"
    append d ".include header.spice\n.include cells.spice\n"
    append d "vdd vdd 0 {vdd}\n$source\nrref src ref_in 50\n"
    append d "xbuf ref_in ref_b vdd 0 ref_buf\n"
    append d "vfb fbsrc 0 0\nrfb fbsrc fb 100\n"
    append d "xpd ref_b fb early early_b vdd 0 bbpd\n"
    append d "cearly early 0 {1f*cap_scale}\ncearlyb early_b 0 {1f*cap_scale}\n"
    append d "xloss ref_b lost vdd 0 ref_loss\n"
    append d "Nlogic_p lost_in lost vdd vdd pmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08\n"
    append d "Nlogic_n lost_in lost 0 0 nmos_lvt nfin=1 l=20n asej=4.59e-16 adej=4.59e-16 psej=8.8e-08 pdej=8.8e-08\n"
    foreach net {ref_in ref_b fb early early_b lost lost_in} {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }
    # from rest, since the phase detector's latch finds no operating point at slow_cold
    # with fb held; the first reference edge clears the flag
    append d [transient_options]
    append d ".tran $step [format %.6e $stop] 0 $step uic\n.save v(ref_b) v(lost)\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt v(ref_b) v(lost)\nrusage time\n.endc\n.end\n"
    write_text $name.sp $d
    file delete -force $name.txt
    return $name
}

proc refloss_tool {args} {
    if {[catch {exec 2>@ stderr python3 [file join $::root tb refloss.py] {*}$args} out]} {
        error "refloss.py [lindex $args 0] failed"
    }
    return $out
}
