# decks of the ring tuning runs, shared by the dco and model benches

# window lengths come from a bound on the period, the slow corner's code-0
# frequency of each band with room for doubled wire loads and the period's
# growth to code 127, so a faster corner simply sees more cycles in each window
set slowest_ghz {2.6 3.5 5.2 6.0}
set growth 3.0
set max_step {2e-12 2e-12 2e-12 1.5e-12}
set settle 1.25
set first_settle 2.0
set window 1.5
set edge 20e-12

# a coarse step is 0.6 to 0.9% of the frequency near 4 GHz
set coarse_step 0.0075

# a bit switched off leaves its switch node floating, and the node takes
# nanoseconds to pump to its level while the ring reads slightly fast; the
# pairs are visited from the top down, so the lower code of every pair is
# reached by switching its largest bit off and the overlap errs low
set pairs {126 95 63 31 0}

proc period_bound {band coarse} {
    set f0 [lindex $::slowest_ghz $band]
    return [expr {(1.0 + ($::growth - 1.0) * $coarse / 127.0) / ($f0 * 1e9)}]
}

# the divider's own input inverter, taken from div16 so that the load follows it
proc divider_inverter {} {
    set lines {}
    foreach line [split [read_text [file join $::root spice div16.sp]] \n] {
        if {[regexp {^(Nin_\w+)\s+ck\s+clk\s+(\w+)\s+(\w+)\s+(.*)$} $line -> name supply bulk rest]} {
            set supply [string map {vss 0} $supply]
            set bulk [string map {vss 0} $bulk]
            lappend lines "$name div_ck outp $supply $bulk $rest"
        }
    }
    if {[llength $lines] != 2} { error "tuning: div16 input inverter not found" }
    return [join $lines \n]
}

proc bits_of {value count} {
    set bits {}
    for {set i 0} {$i < $count} {incr i} { lappend bits [expr {($value >> $i) & 1}] }
    return $bits
}

# pwl through the register's output resistance, one source a line
proc code_lines {prefix count values times} {
    set d ""
    for {set i 0} {$i < $count} {incr i} {
        set levels [lmap value $values { lindex [bits_of $value $count] $i }]
        set level [lindex $levels 0]
        set points "0 [expr {$level ? "{vdd}" : "0"}]"
        foreach value [lrange $levels 1 end] time [lrange $times 1 end] {
            if {$value == $level} continue
            set from [expr {$level ? "{vdd}" : "0"}]
            set to [expr {$value ? "{vdd}" : "0"}]
            append points " [format %.4e $time] $from [format %.4e [expr {$time + $::edge}]] $to"
            set level $value
        }
        append d "v$prefix$i s$prefix$i 0 pwl($points)\nr$prefix$i s$prefix$i $prefix$i 1k\n"
    }
    return $d
}

# the ring with its drivers and loads: first divider stage and the output
# pre-buffers; codes is the text of the code sources c0-c6 and u0-u15
proc ring_top {title band codes} {
    set d "$title\n"
    append d ".include header.spice\n.include cells.spice\n"
    append d ".include [file join $::root spice dco.sp]\n"
    append d "vdd vdd 0 {vdd}\n"
    for {set i 0} {$i < 2} {incr i} {
        set level [expr {($band >> $i) & 1 ? "{vdd}" : "0"}]
        append d "vb$i sb$i 0 $level\nrb$i sb$i b$i 1k\n"
    }
    append d $codes
    append d "vrst srst 0 {vdd}\nrrst srst rst_n 1k\n"
    set ports {b0 b1 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15}
    append d "xdco $ports rst_n outp outn vdd 0 dco\n"
    append d [divider_inverter] \n
    append d "xdiv div_ck div_q div_qb vdd 0 tspc_div2\n"
    append d "xbufp outp bufp vdd 0 ref_buf\nxbufn outn bufn vdd 0 ref_buf\n"
    foreach net [concat $ports {rst_n outp outn div_ck div_q div_qb bufp bufn}] {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }
    return $d
}

# the ring started from one polarity, its transient and its record
proc ring_transient {name step stop saves} {
    set d ".ic v(xdco.p1)={vdd} v(xdco.n1)=0 v(xdco.p2)={vdd} v(xdco.n2)=0\n"
    append d ".ic v(xdco.p3)={vdd} v(xdco.n3)=0 v(outp)={vdd} v(outn)=0\n"
    append d [transient_options]
    append d ".tran $step $stop 0 $step uic\n.save [join $saves]\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt [join $saves]\nrusage time\n.endc\n.end\n"
    return $d
}

# one run: a band, a list of coarse and fine codes, each settled then read
proc run_deck {name band points} {
    set t 0.0
    set times {}
    set coarse_values {}
    set unit_values {}
    set schedule "band coarse fine start stop\n"
    foreach point $points {
        lassign $point coarse fine
        set period [period_bound $band $coarse]
        set hold [expr {[llength $times] == 0 ? $::first_settle : $::settle}]
        lappend times $t
        lappend coarse_values $coarse
        lappend unit_values [expr {(1 << $fine) - 1}]
        set start [expr {$t + $::edge + $hold * $period}]
        set stop [expr {$start + $::window * $period}]
        append schedule [format "%d %d %d %.6e %.6e\n" $band $coarse $fine $start $stop]
        set t $stop
    }

    set d [ring_top "dco tuning, band $band" $band \
        "[code_lines c 7 $coarse_values $times][code_lines u 16 $unit_values $times]"]

    set step [lindex $::max_step $band]
    append d [ring_transient $name $step [format %.6e [expr {$t + 10 * $step}]] {v(outp) v(outn)}]
    write_text $name.sp $d
    write_text $name.schedule $schedule
}

# the creep run: from the start at a code with the point's off bits on, which
# switch off after lead; the fine plates are read before that step and the
# frequency in windows from the decks' dwell after it to stop
proc creep_deck {name band coarse fine start lead stop} {
    set codes "[code_lines c 7 [list $start $coarse] [list 0 $lead]]"
    append codes [code_lines u 16 [list [expr {(1 << $fine) - 1}]] {0}]
    set d [ring_top "dco creep run, band $band" $band $codes]

    # even units sit in the array xhigh on p2, odd ones in xlow on n2; the
    # bracketed names are quoted for the control commands
    set plates {}
    for {set unit 0} {$unit < 16} {incr unit} {
        set array [expr {$unit % 2 ? "xlow" : "xhigh"}]
        lappend plates "\"xdco.xfine.$array\[[expr {$unit / 2}]\].pl\""
    }
    set step [lindex $::max_step $band]
    set end [expr {$lead + $stop}]
    append d [ring_transient $name $step [format %.6e [expr {$end + 10 * $step}]] [concat {v(outp) v(outn)} $plates]]
    write_text $name.sp $d

    set period [period_bound $band $coarse]
    set length [expr {$::window * $period}]
    set first [expr {$lead + $::edge + $::settle * $period}]
    set schedule "band coarse fine start stop\n"
    for {set i 0} {$i < int(($end - $first) / $length)} {incr i} {
        set t [expr {$first + $i * $length}]
        append schedule [format "%d %d %d %.6e %.6e\n" $band $coarse $fine $t [expr {$t + $length}]]
    }
    write_text $name.schedule $schedule
    return $name
}

# fine units switched through the real path: the units are rotated by the fine
# code every clk_mod period, as the dwa does, 0.2 ns after clk_mod rises, into
# the retiming register clocked by div16, and the phase flops in the dco
set phase_from 3e-9
set phase_to 10.5e-9
set phase_stop 11e-9

proc phase_deck {name band coarse fine} {
    set d "dco fine unit switching, band $band, coarse $coarse, fine $fine\n"
    append d ".include header.spice\n.include cells.spice\n"
    foreach block {dco retime_reg div16} {
        append d ".include [file join $::root spice $block.sp]\n"
    }
    append d "vdd vdd 0 {vdd}\nvrst srst 0 {vdd}\nrrst srst rst_n 1k\n"

    # band and coarse code held
    set held {}
    foreach {prefix count value} [list c 7 $coarse b 2 $band] {
        set i 0
        foreach bit [bits_of $value $count] {
            append d "vl$prefix$i sl$prefix$i 0 [expr {$bit ? "{vdd}" : "0"}]\nrl$prefix$i sl$prefix$i l$prefix$i 1k\n"
            lappend held l$prefix$i
            incr i
        }
    }

    # unit word rotated by the fine code at every rising clk_mod, through the
    # logic's output resistance (ideal resistors)
    append d "aclock \[clk_mod\] \[clock\] logic_in\n"
    append d ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p\n"
    append d ".model unit_off d_dff clk_delay=200p rise_delay=1p fall_delay=1p ic=0\n"
    append d ".model unit_on d_dff clk_delay=200p rise_delay=1p fall_delay=1p ic=1\n"
    set words {}
    set driven {}
    set units {}
    set outputs {}
    for {set i 0} {$i < 16} {incr i} {
        set from [expr {($i - $fine + 16) % 16}]
        append d "aword$i word$from clock null null word$i word_b$i [expr {$i < $fine ? "unit_on" : "unit_off"}]\n"
        append d "rlu$i logic_u$i lu$i 1k\n"
        lappend words word$i
        lappend driven logic_u$i
        lappend units lu$i
        lappend outputs u$i
    }
    append d "aunits \[[join $words]\] \[[join $driven]\] logic_out\n"
    append d ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p\n"

    set inputs [concat [lrange $held 0 6] $units [lrange $held 7 8]]
    set codes [concat {c0 c1 c2 c3 c4 c5 c6} $outputs]
    append d "xreg [join $inputs] clk_mod rst_n [join $codes] b0 b1 vdd 0 retime_reg\n"
    append d "xdco b0 b1 [join $codes] rst_n outp outn vdd 0 dco\n"
    append d "xdiv outp clk_mod fb div4 vdd 0 div16\n"

    # loads: detector input on fb, output pre-buffers on both taps
    append d "Nfb_p fb_in fb vdd vdd pmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07\n"
    append d "Nfb_n fb_in fb 0 0 nmos_lvt nfin=2 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.76e-07 pdej=1.76e-07\n"
    append d "xbufp outp bufp vdd 0 ref_buf\nxbufn outn bufn vdd 0 ref_buf\n"
    foreach net [concat $inputs $codes {b0 b1 rst_n outp outn clk_mod fb div4 fb_in bufp bufn}] {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }

    # divider at count 1 with outp high, as in the loop bench
    append d [divider_state xdiv]

    set saves {v(xdco.p2) v(xdco.n2) v(xdco.clk_master) v(xdco.clk_master_b)}
    for {set i 0} {$i < 16} {incr i} {
        lappend saves v(u$i) v(xdco.ut$i) v(xdco.ud$i) v(xdco.udb$i)
    }
    append d [ring_transient $name [lindex $::max_step $band] $::phase_stop $saves]
    write_text $name.sp $d
    return $name
}

proc fine_switch {name vdd} {
    set command [list python3 [file join $::root tb fine_switch.py] --data $name.txt --vdd $vdd --t0 $::phase_from --t1 $::phase_to \
        --high v(xdco.p2) --low v(xdco.n2) --u v(xdco.ud{}) --ub v(xdco.udb{}) \
        --clock v(xdco.clk_master) --clock-edge fall --clock-late v(xdco.clk_master_b) --d v(u{}) --q v(xdco.ut{})]
    if {[catch {exec 2>@ stderr {*}$command} out]} {
        puts stderr "tuning: fine_switch.py on $name failed"
        exit 1
    }
    return $out
}

# decks that write no record of their own, only their log
set ::log_only {}

# runs side by side, at most ::jobs at once
# a deck named in hooks starts the decks that its script returns once it ends
proc run_all {names {hooks {}}} {
    set ::pending $names
    set ::hooks $hooks
    set ::running 0
    set ::failed {}
    set ::cpu_total [expr {[info exists ::cpu_total] ? $::cpu_total : 0.0}]
    while {[llength $::pending] > 0 || $::running > 0} {
        while {$::running < $::jobs && [llength $::pending] > 0} {
            set name [lindex $::pending 0]
            set ::pending [lrange $::pending 1 end]
            set pipe [open |[ngspice_command $name] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list run_done $pipe $name]
            incr ::running
        }
        vwait ::running
    }
    if {[llength $::failed] > 0} {
        foreach name $::failed { puts stderr "tuning: $name.sp failed, see [file join [pwd] $name.log]" }
        exit 1
    }
}

proc run_done {pipe name} {
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    if {[catch {read_text $name.log} log]} { set log "Error: no log" }
    set record [expr {$name in $::log_only || [file exists $name.txt]}]
    if {[sim_failed $log $status] || !$record || [catch {process_cpu $name} cpu]} {
        lappend ::failed $name
    } else {
        set ::cpu_total [expr {$::cpu_total + $cpu}]
        if {[dict exists $::hooks $name]} {
            lappend ::pending {*}[uplevel #0 [dict get $::hooks $name]]
        }
    }
    incr ::running -1
}

proc tuning {args} {
    if {[catch {exec 2>@ stderr python3 [file join $::root tb tuning.py] {*}$args} out]} {
        puts stderr "tuning: tuning.py $args failed"
        exit 1
    }
    return $out
}

# the runs' table in tuning.txt; the steps at the band and code that the
# search picks for 4 GHz are appended to it by measure_step
proc measure_tuning {names vdd} {
    set level [expr {$vdd / 2}]
    tuning measure {*}$names --vth $level --swing $level --out tuning.txt
}

proc step_deck {} {
    set points {}
    foreach line [split [tuning steps --table tuning.txt] \n] {
        lassign $line band coarse fine
        lappend points [list $coarse $fine]
    }
    run_deck step $band $points
    return step
}

proc measure_step {vdd} {
    set level [expr {$vdd / 2}]
    tuning measure step --vth $level --swing $level --out tuning.txt --append
}
