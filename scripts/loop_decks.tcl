# decks of the loop bench: characterisation runs and runs A, B and C

set ::levels {dco div16 retime_reg}
set ::logic_band {lb0 lb1}
set ::logic_coarse [lmap i {0 1 2 3 4 5 6} { format lc%d $i }]
set ::logic_units [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { format lu%d $i }]
set ::register_band {rb0 rb1}
set ::register_coarse [lmap i {0 1 2 3 4 5 6} { format rc%d $i }]
set ::register_units [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { format ru%d $i }]

# the dynamic nodes of the tspc stages have no dc path, so the operating point
# is found with a shunt (tried in turn) and only there; every node of the
# transient then starts from that solution by .ic, which needs no shunt
set ::op_shunts {1e10 1e9}
# maximum step of every deck; a bench sets its own
set ::step 2e-12
set ::op_shunt 0

# band, coarse and fine code near 4 GHz, from the characterisation runs of
# the last loop benches, so that the first pair of runs is normally the last
proc start_guess {corner} {
    set table {tt {1 45 9} ss {3 61 5} ff {0 66 5} slow_cold {2 92 7} fast_hot {2 94 7}}
    if {![dict exists $table $corner]} { error "loop_bench: no start guess for corner $corner" }
    return [dict get $table $corner]
}

# subcircuits of a netlist text, as name -> definition text
proc subckts {text} {
    set result {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} {
            set name [string tolower $n]
            dict set result $name "$line\n"
            continue
        }
        if {$name ne ""} {
            dict append result $name "$line\n"
            if {[regexp -nocase {^\s*\.ends} $line]} { set name {} }
        }
    }
    return $result
}

# leaf cells, levels above and stand-ins for this run, in three files
proc prepare_cells {dir stand} {
    foreach block $stand {
        if {$block ni {dco div16 retime_reg bbpd clk_gate out_buf}} {
            error "loop_bench: no stand-in for $block"
        }
    }
    set leaf [subckts [read_text [file join $dir cells.spice]]]
    set text ""
    dict for {name body} $leaf {
        if {$name ni $stand} { append text $body }
    }
    write_text [file join $dir cells_loop.spice] $text

    set text ""
    foreach block $::levels {
        if {$block ni $stand} {
            append text [read_text [file join $::root spice $block.sp]] \n
        }
    }
    append text [read_text [file join $::root spice pll_top.sp]] \n
    write_text [file join $dir levels.spice] $text

    set text ""
    if {[llength $stand] > 0} {
        set models [subckts [read_text [file join $::root tb standins standins.sp]]]
        foreach block $stand { append text [dict get $models $block] }
    }
    write_text [file join $dir standins.spice] $text

    set ::register_state {}
    if {"retime_reg" ni $stand} {
        set ::register_state [register_state_nodes [netlist_defs $dir]]
    }
}

proc netlist_defs {dir} {
    set text ""
    foreach f {cells_loop.spice levels.spice standins.spice} {
        append text [read_text [file join $dir $f]] \n
    }
    return [subckts $text]
}

proc joined_lines {body} {
    return [split [regsub -all {\n\s*\+} $body " "] \n]
}

# node that holds each retiming flop's state: the gate of the stage that
# drives its output, found in the netlist so that the flop can change
proc register_state_nodes {defs} {
    if {![dict exists $defs retime_reg]} { error "loop_bench: no subcircuit retime_reg" }
    set result {}
    foreach line [joined_lines [dict get $defs retime_reg]] {
        set tokens [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x(\d+)$} [lindex $tokens 0] -> bit]} continue
        set cell [string tolower [lindex $tokens end]]
        if {![dict exists $defs $cell]} { error "loop_bench: no subcircuit $cell" }
        set lines [joined_lines [dict get $defs $cell]]
        set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
        set output [lindex $ports [lsearch -exact [lrange $tokens 1 end-1] q$bit]]
        if {$output eq ""} { error "loop_bench: flop $bit of retime_reg does not drive q$bit" }
        set gates {}
        foreach device [lrange $lines 1 end] {
            set fields [regexp -all -inline {\S+} $device]
            if {![string match -nocase n* [lindex $fields 0]]} continue
            lassign [lrange $fields 1 3] drain gate source
            if {($drain eq $output || $source eq $output) && $gate ni $ports && $gate ni $gates} {
                lappend gates $gate
            }
        }
        if {[llength $gates] != 1} {
            error "loop_bench: output stage of $cell is not one inverter (gates: $gates)"
        }
        dict set result $bit [lindex $gates 0]
    }
    if {[dict size $result] != 25} { error "loop_bench: retime_reg has [dict size $result] flops, not 25" }
    return $result
}

# devices of the analog top, counted through the hierarchy
proc count_devices {dir stand} {
    return [count_in [netlist_defs $dir] pll_analog]
}

proc count_in {defs name} {
    if {![dict exists $defs $name]} { error "loop_bench: no subcircuit $name" }
    set count 0
    foreach line [lrange [joined_lines [dict get $defs $name]] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* . +}} continue
        set first [string tolower [string index $line 0]]
        if {$first eq "n"} {
            incr count
        } elseif {$first eq "x"} {
            set tokens [lsearch -all -inline -not -regexp $line {=}]
            incr count [count_in $defs [string tolower [lindex $tokens end]]]
        }
    }
    return $count
}

proc level_of {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc flip {level} {
    return [expr {$level eq "0" ? "{vdd}" : "0"}]
}

# code word in register order: coarse, units, band
proc code_bits {band coarse units} {
    set bits {}
    for {set i 0} {$i < 7} {incr i} { lappend bits [expr {($coarse >> $i) & 1}] }
    for {set i 0} {$i < 16} {incr i} { lappend bits [expr {$i < $units}] }
    for {set i 0} {$i < 2} {incr i} { lappend bits [expr {($band >> $i) & 1}] }
    return $bits
}

proc logic_nets {} {
    return [concat $::logic_coarse $::logic_units $::logic_band]
}

proc register_nets {} {
    return [concat $::register_coarse $::register_units $::register_band]
}

# common part: models, cells, supplies, the analog top, its nets and its state
proc deck_head {title band coarse units with_logic} {
    set d "$title\n"
    append d ".include header.spice\n"
    append d ".include cells_loop.spice\n"
    append d ".include levels.spice\n"
    append d ".include standins.spice\n"
    append d "vdd vdd 0 {vdd}\n"
    set nets [concat ref_in rst_n $::logic_band $::logic_coarse $::logic_units out_en early fb clk_mod div4 ref_b ref_stop clk_out]
    append d "xtop $nets vdd 0 pll_analog\n"
    foreach net $nets {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }
    append d "c_spine clk_out 0 {20f*cap_scale}\n"

    # the register's reset would load band 0, coarse 64 and fine 7 over the
    # preset codes, so the analog top leaves reset at time zero with its state
    # set by .ic, and only the logic sees a reset, through its own input
    append d "vrst rst_src 0 {vdd}\nrrst rst_src rst_n 1k\n"
    if {$with_logic} {
        append d "vrst_logic rst_logic_src 0 pwl(0 0 100p 0 115p {vdd})\n"
        append d "rrst_logic rst_logic_src rst_logic 1k\n"
        append d "cw_rst_logic rst_logic 0 {cwire*cap_scale}\n"
    }

    if {"dco" ni $::stand} { append d [ring_conditions] }
    if {"div16" ni $::stand} { append d [divider_conditions] }
    append d [code_conditions $band $coarse $units]
    return $d
}

# ring preset in its oscillating state: one side of every stage high
proc ring_conditions {} {
    set lines ""
    foreach {node value} {xdco.p1 1 xdco.p2 1 xdco.p3 1 outp 1 xdco.n1 0 xdco.n2 0 xdco.n3 0 outn 0} {
        append lines ".ic v(xtop.$node)=[level_of $value]\n"
    }
    return $lines
}

# divider at count 1 with the ring's outp high: clk_mod falls after three
# ring periods, well after the logic's outputs settle, and fb rises after 15
proc divider_conditions {} {
    set lines [divider_state xtop.xdiv]
    append lines ".ic v(clk_mod)={vdd} v(fb)={vdd}\n"
    return $lines
}

# the preset code on the logic's outputs and in the retiming register, so that
# every deck of the bench starts from the same state
proc code_conditions {band coarse units} {
    set lines ""
    set index 0
    foreach net [logic_nets] reg [register_nets] bit [code_bits $band $coarse $units] {
        set level [level_of $bit]
        append lines ".ic v($net)=$level\n"
        if {[dict exists $::register_state $index]} {
            append lines ".ic v(xtop.$reg)=$level v(xtop.xret.x$index.[dict get $::register_state $index])=[flip $level]\n"
        }
        set unit [expr {$index - 7}]
        if {$unit >= 0 && $unit < 16 && "dco" ni $::stand} {
            append lines ".ic v(xtop.xdco.xphase$unit.m)=$level v(xtop.xdco.ut$unit)=$level\n"
        }
        incr index
    }
    return $lines
}

proc forced_nodes {body} {
    set nodes {}
    foreach {- node} [regexp -all -inline -nocase {v\(([^)]+)\)=} $body] {
        lappend nodes [string tolower $node]
    }
    return $nodes
}

proc code_sources {band coarse units} {
    set d ""
    foreach net [logic_nets] bit [code_bits $band $coarse $units] {
        append d "v$net s$net 0 [level_of $bit]\nr$net s$net $net 1k\n"
    }
    return $d
}

proc ref_source {tdelay fref} {
    set period [expr {1.0 / $fref}]
    set edge 20e-12
    set width [expr {$period / 2 - $edge}]
    set start [expr {$tdelay - $edge / 2}]
    return "vref ref_src 0 pulse(0 {vdd} $start $edge $edge $width $period)\nrref ref_src ref_in 50\n"
}

# operating point and transient of one deck: a zero-length transient with the
# deck's own .ic (and a shunt only if it finds no solution without one) gives
# every node a value, and the transient then starts from exactly those values
set ::jobs 3
set ::running {}
set ::deck_cpu {}

proc start_deck {dir name body analysis} {
    while {[dict size $::running] >= $::jobs} {
        finish_deck $dir [lindex [dict keys $::running] 0]
    }
    set ::op_shunt [operating_point $dir $name $body]
    write_text [file join $dir $name.sp] "$body.include ${name}_ic.spice\n$analysis"
    dict set ::running $name [open |[ngspice_command $name] r]
}

# waits for a deck and returns the CPU time of its process
proc finish_deck {dir name} {
    if {[dict exists $::running $name]} {
        set status [catch {close [dict get $::running $name]}]
        dict unset ::running $name
        set text [read_text [file join $dir $name.log]]
        if {[sim_failed $text $status]} {
            puts stderr "loop_bench: $name.sp failed, see [file join $dir $name.log]"
            exit 1
        }
        dict set ::deck_cpu $name [process_cpu $name]
    }
    if {![dict exists $::deck_cpu $name]} { error "loop_bench: deck $name was never started" }
    return [dict get $::deck_cpu $name]
}

proc operating_point {dir name body} {
    set op ${name}_op
    foreach shunt $::op_shunts {
        set d $body
        append d ".option rshunt=$shunt\n"
        append d ".tran 1p 1p\n"
        append d ".control\nset filetype=ascii\nrun\nwrite $op.raw\n.endc\n.end\n"
        write_text [file join $dir $op.sp] $d
        set status [catch {exec sh -c "exec ngspice -b $op.sp > $op.log 2>&1"}]
        set text [read_text [file join $dir $op.log]]
        if {![sim_failed $text $status]} {
            write_ic $dir $name [initial_values [file join $dir $op.raw]] [forced_nodes $body]
            return $shunt
        }
        if {[string first {op failed} $text] < 0 && [string first {timestep too small} $text] < 0} break
    }
    puts stderr "loop_bench: no operating point for $name, see [file join $dir $op.log]"
    exit 1
}

# node voltages at time zero from an ascii rawfile
proc initial_values {path} {
    set lines [split [read_text $path] \n]
    set names {}
    set values {}
    set section {}
    foreach line $lines {
        if {[regexp {^Variables:} $line]} { set section variables; continue }
        if {[regexp {^Values:} $line]} { set section values; continue }
        if {$section eq "variables"} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 3} { lappend names [lindex $fields 1] [lindex $fields 2] }
        } elseif {$section eq "values"} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} continue
            if {[llength $fields] == 2 && [llength $values] > 0} break
            lappend values [lindex $fields end]
        }
    }
    set count [expr {[llength $names] / 2}]
    if {$count == 0 || [llength $values] < $count} {
        error "loop_bench: cannot read the operating point in $path"
    }
    set result {}
    foreach {name type} $names value [lrange $values 0 $count-1] {
        if {$type ne "voltage"} continue
        if {[regexp {^v\((.*)\)$} $name -> node]} { set name $node }
        dict set result [string tolower $name] $value
    }
    return $result
}

# every node of the analog top and its port nets, except those the deck sets
proc write_ic {dir name values forced} {
    set ports [concat ref_in rst_n out_en early fb clk_mod div4 ref_b ref_stop clk_out]
    set text ""
    dict for {node value} $values {
        if {[string first # $node] >= 0 || $node in $forced} continue
        if {![string match xtop.* $node] && $node ni $ports} continue
        append text ".ic v($node)=$value\n"
    }
    write_text [file join $dir ${name}_ic.spice] $text
}

# DCO at a fixed band, coarse code and thermometer fine code, codes from sources
proc char_deck {band coarse units} {
    set body [deck_head "loop bench characterisation, band $band, coarse $coarse, fine $units" $band $coarse $units 0]
    append body [code_sources $band $coarse $units]
    append body "voen soen 0 0\nroen soen out_en 1k\n"
    append body [ref_source 1.5e-9 250e6]
    return $body
}

proc char_analysis {name} {
    set vectors {v(clk_mod) v(fb) v(ref_in) v(ref_b)}
    set d [transient_options]
    append d ".tran $::step 9.5n 0 $::step\n"
    append d ".save [join $vectors]\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt [join $vectors]\nrusage\n.endc\n.end\n"
    return $d
}

proc char_measure {name vdd} {
    set out [exec 2>@ stderr python3 [file join $::root tb measure.py] char --data $name.txt \
        --clock v(clk_mod) --fb v(fb) --ref-in v(ref_in) --ref v(ref_b) \
        --vth [expr {$vdd / 2}] --divide 8 --t0 2e-9]
    return [parse_figures $out]
}

# two characterisation runs side by side, at a fine code and one unit above
proc char_pair {dir band coarse units vdd} {
    set names {}
    set cpu 0.0
    foreach u [list $units [expr {$units + 1}]] {
        set name char_b${band}_c${coarse}_u$u
        lappend names $name
        start_deck $dir $name [char_deck $band $coarse $u] [char_analysis $name]
    }
    set result {}
    foreach name $names {
        set cpu [expr {$cpu + [finish_deck $dir $name]}]
        lappend result [char_measure $name $vdd]
    }
    lappend result $cpu
    return $result
}

# fb edge near time t, between the two characterisation runs
proc predict_fb {c7 c8 frac after} {
    set e7 [split [dict get $c7 fb_edges] ,]
    set e8 [split [dict get $c8 fb_edges] ,]
    set p7 [expr {16.0 / [dict get $c7 freq]}]
    set p8 [expr {16.0 / [dict get $c8 freq]}]
    set t7 [lindex $e7 0]
    set t8 [lindex $e8 0]
    if {abs($t7 - $t8) > 0.5 * $p7} { error "loop_bench: fb edges of the two runs do not pair" }
    while {$t7 < $after} {
        set t7 [expr {$t7 + $p7}]
        set t8 [expr {$t8 + $p8}]
    }
    return [expr {$t7 + $frac * ($t8 - $t7)}]
}

# band, coarse and fine code for fout from characterisation pairs: the deck
# with the codes from sources and no logic, at a fine code and one unit above
proc find_preset {dir guess fout vdd} {
    set search_shunts {}
    lassign $guess band coarse units
    if {$units eq ""} { set units 7 }
    set found 0
    set char_cpu 0.0
    set tout [expr {1.0 / $fout}]
    set previous {}
    for {set pass 0} {$pass < 8} {incr pass} {
        lassign [char_pair $dir $band $coarse $units $vdd] lo hi cpu
        set char_cpu [expr {$char_cpu + $cpu}]
        lappend search_shunts $::op_shunt
        set tlo [expr {1.0 / [dict get $lo freq]}]
        set tunit [expr {1.0 / [dict get $hi freq] - $tlo}]
        if {$tunit <= 0} {
            puts stderr "preset: fine code [expr {$units + 1}] is not slower than $units"
            exit 1
        }
        # the period is close to linear in the loading, so interpolate periods
        set code [expr {$units + ($tout - $tlo) / $tunit}]
        puts stderr [format "char: band %d coarse %d fine %d: %.4f GHz, fine %d: %.4f GHz, code %.3f" \
            $band $coarse $units [expr {1e-9 / $tlo}] [expr {$units + 1}] [expr {1e-9 / ($tlo + $tunit)}] $code]
        if {$code >= 3.0 && $code < 11.0} {
            if {int(floor($code)) == $units} {
                set found 1
                break
            }
            set units [expr {int(floor($code))}]
            continue
        }

        # coarse step from the last two codes in this band, else four fine units
        set t7 [expr {$tlo + (7 - $units) * $tunit}]
        set slope [expr {4.0 * $tunit}]
        if {[llength $previous] == 3 && [lindex $previous 0] == $band && [lindex $previous 1] != $coarse} {
            set slope [expr {($t7 - [lindex $previous 2]) / ($coarse - [lindex $previous 1])}]
            if {$slope <= 0} {
                puts stderr "preset: the period does not grow with the coarse code"
                exit 1
            }
        }
        set previous [list $band $coarse $t7]
        set target [expr {$coarse + ($tout - $t7) / $slope}]

        # one band is about a factor 1.35 in frequency
        if {$target < 0 && $band < 3} {
            incr band
            set target [expr {$coarse + ($tout - $t7 / 1.35) / $slope}]
        } elseif {$target > 127 && $band > 0} {
            incr band -1
            set target [expr {$coarse + ($tout - $t7 * 1.35) / $slope}]
        }
        set step [expr {round($target) - $coarse}]
        if {$step == 0} { set step [expr {$code > 7.0 ? 1 : -1}] }
        set coarse [expr {min(127, max(0, $coarse + $step))}]
        set units 7
        if {[llength $previous] == 3 && [lindex $previous 0] == $band && [lindex $previous 1] == $coarse} {
            puts stderr "preset: no band and coarse code reach [expr {$fout / 1e9}] GHz"
            exit 1
        }
    }
    if {!$found} {
        puts stderr "preset: the search did not converge"
        exit 1
    }
    return [dict create band $band coarse $coarse units $units code $code lo $lo hi $hi \
        char_cpu $char_cpu search_shunts $search_shunts]
}

# logic for one run, compiled with that run's parameters
proc compile_logic {dir name params} {
    set sources [lsort [glob [file join $::root rtl *.sv]]]
    set defines {}
    dict for {key value} $params { lappend defines -P pll_cosim.$key=$value }
    exec iverilog -g2012 -o [file join $dir $name] {*}$defines \
        {*}$sources [file join $::root tb cosim pll_cosim.sv]
}

# closed loop with the logic in d_cosim
proc loop_deck {title vvp preset tdelay fref} {
    lassign $preset band coarse integral
    set d [deck_head $title $band $coarse [expr {$integral >> 16}] 1]
    set outputs [lmap n [concat [lreverse $::logic_band] [lreverse $::logic_coarse] [lreverse $::logic_units]] { string cat d_$n }]
    set analog [lmap n [concat [lreverse $::logic_band] [lreverse $::logic_coarse] [lreverse $::logic_units]] { string cat a_$n }]
    # input cells of the logic, about 10 ps
    append d "ain \[rst_logic ref_b fb clk_mod div4 early ref_stop\] \[d_rst d_ref d_fb d_clk d_div4 d_early d_stop\] adcb\n"
    append d ".model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p\n"
    # routed clock-to-output of the logic (design review DR-08)
    append d "alogic \[d_rst d_ref d_fb d_clk d_div4 d_early d_stop\] \[$outputs d_oen d_lock d_lost d_fail\] ctrl\n"
    append d ".model ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=200p\n"
    append d "aout \[$outputs d_oen d_lock\] \[$analog a_oen a_lock\] dacb\n"
    append d ".model dacb dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p\n"
    # output resistance of the logic's driving cells
    foreach n [logic_nets] {
        append d "r_$n a_$n $n 1k\n"
    }
    append d "r_oen a_oen out_en 1k\n"
    # lock is only observed
    append d "r_lock a_lock lock 1k\ncw_lock lock 0 {cwire*cap_scale}\n"
    append d [ref_source $tdelay $fref]
    return $d
}

proc loop_analysis {name step tstop vectors} {
    set d [transient_options]
    append d ".tran $step $tstop 0 $step\n"
    append d ".save [join $vectors]\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt [join $vectors]\nrusage\n.endc\n.end\n"
    return $d
}

proc vectors_of {nets} {
    return [lmap n $nets { string cat v( $n ) }]
}

# run A: acquisition gear from a placed phase error
proc start_run_a {dir name preset tdelay tstop step fref} {
    lassign $preset band coarse integral
    compile_logic $dir ${name}_logic [dict create BAND_RESET $band COARSE_RESET $coarse \
        INTEGRAL_RESET $integral GEAR_RESET 0 MODE_RESET 0 START_STATE 1]
    set body [loop_deck "loop bench $name" ${name}_logic $preset $tdelay $fref]
    set vectors [vectors_of [concat ref_b fb clk_mod early [logic_nets]]]
    start_deck $dir $name $body [loop_analysis $name $step $tstop $vectors]
}

# run B: in lock in the tracking gear, dithered, at the detector's zero, with
# the loop filter's code word logged by the logic's wrapper
proc start_run_b {dir name preset tdelay tstop step fref {mode 0}} {
    lassign $preset band coarse integral
    compile_logic $dir ${name}_logic [dict create BAND_RESET $band COARSE_RESET $coarse \
        INTEGRAL_RESET $integral GEAR_RESET 1 MODE_RESET $mode START_STATE 3 CODE_LOG "\"${name}_code.txt\""]
    set body [loop_deck "loop bench $name" ${name}_logic $preset $tdelay $fref]
    set vectors [vectors_of [concat ref_b fb xtop.outp clk_mod $::logic_units]]
    start_deck $dir $name $body [loop_analysis $name $step $tstop $vectors]
}

# the ring with the modulator and DWA running through the register at a
# fixed code: the tracking gear at gains of 2^-15 unit, which move the code
# by less than 1/500 unit over the run, so the loop is open
proc start_dither {dir name band coarse code tdelay tstop step fref} {
    set integral [expr {round($code * 65536)}]
    compile_logic $dir ${name}_logic [dict create BAND_RESET $band COARSE_RESET $coarse \
        INTEGRAL_RESET $integral GEAR_RESET 1 MODE_RESET 0 START_STATE 3 \
        TRK_KP_SHIFT 15 TRK_KI_SHIFT 15]
    set body [loop_deck "loop bench $name" ${name}_logic [list $band $coarse $integral] $tdelay $fref]
    set vectors [vectors_of [concat ref_b fb xtop.outp clk_mod $::logic_units]]
    start_deck $dir $name $body [loop_analysis $name $step $tstop $vectors]
}

# first fb edge after a time, from the runs' own deck with the reference held
# low. The runs start from one state and code, and until their first update
# the ring runs at the integer code, which an edge extrapolated from a
# characterisation misses by several ps
proc first_fb {dir preset fref vdd after} {
    set name fb_start
    lassign $preset band coarse integral
    compile_logic $dir ${name}_logic [dict create BAND_RESET $band COARSE_RESET $coarse \
        INTEGRAL_RESET $integral GEAR_RESET 1 MODE_RESET 0 START_STATE 3]
    set stop [expr {$after + 1.0 / $fref + 0.5e-9}]
    set body [loop_deck "loop bench $name" ${name}_logic $preset 1.0 $fref]
    start_deck $dir $name $body [loop_analysis $name $::step $stop [vectors_of fb]]
    set cpu [finish_deck $dir $name]
    set edge [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] edge --data $name.txt \
        --signal v(fb) --vth [expr {$vdd / 2}] --after $after]]
    return [list [dict get $edge edge] $cpu]
}

proc measure_dither {name vdd t0} {
    set units [join [vectors_of $::logic_units] ,]
    return [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] rate --data $name.txt \
        --clock v(xtop.outp) --fb v(fb) --vth [expr {$vdd / 2}] --t0 $t0 \
        --capture v(clk_mod) --units $units]]
}

# dithered code for fout from two open-loop dithered runs half a unit either
# side of the static preset, interpolated in period against the applied code.
# A static run at the lower fine code runs beside them and is read over their
# window, so that the offset between the two holds no drift between windows
proc dithered_preset {dir band coarse units static fout vdd tdelay fref {offset 1}} {
    set codes [list [expr {$static - 0.5}] [expr {$static + 0.5}]]
    set names {}
    foreach code $codes index {lo hi} {
        set name dither_$index
        start_dither $dir $name $band $coarse $code $tdelay $::dither_stop $::step $fref
        lappend names $name
    }
    if {$offset} {
        set vectors [vectors_of [concat fb xtop.outp clk_mod $::logic_units]]
        start_deck $dir static_long [char_deck $band $coarse $units] \
            [loop_analysis static_long $::step $::dither_stop $vectors]
    }
    set cpu 0.0
    set runs {}
    foreach name $names code $codes {
        set cpu [expr {$cpu + [finish_deck $dir $name]}]
        set figures [measure_dither $name $vdd $::dither_fit_from]
        # over 30 captures the modulator's mean output differs from its input
        # by up to a few hundredths of a unit, so the frequency is taken over
        # exactly the capture periods whose applied code is averaged
        dict set figures input $code
        dict set figures code [dict get $figures applied_code]
        dict set figures fit [dict get $figures freq]
        dict set figures freq [dict get $figures freq_window]
        lappend runs $figures
        puts stderr [format "dither: code %.4f applied %.4f: %.6f GHz (fitted %.6f, halves %.6f, %.6f)" $code \
            [dict get $figures code] [expr {[dict get $figures freq] * 1e-9}] [expr {[dict get $figures fit] * 1e-9}] \
            [expr {[dict get $figures freq_first] * 1e-9}] [expr {[dict get $figures freq_second] * 1e-9}]]
    }
    lassign $runs lo hi
    set tlo [expr {1.0 / [dict get $lo freq]}]
    set thi [expr {1.0 / [dict get $hi freq]}]
    if {$thi <= $tlo} {
        puts stderr "dither: the higher code does not run slower"
        exit 1
    }
    set clo [dict get $lo code]
    set chi [dict get $hi code]
    set code [expr {$clo + (1.0 / $fout - $tlo) / ($thi - $tlo) * ($chi - $clo)}]

    set result [dict create code $code lo $lo hi $hi cpu $cpu]
    if {!$offset} {
        return $result
    }

    # static code over the same window
    set static_cpu [finish_deck $dir static_long]
    set long [measure_dither static_long $vdd $::dither_fit_from]
    if {[dict get $long applied_code] != $units} {
        puts stderr "dither: static_long applied [dict get $long applied_code] units, not $units"
        exit 1
    }
    set static_freq [dict get $long freq_window]
    set offset [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] offset \
        --static $units,$static_freq \
        --dithered [dict get $lo code],[dict get $lo freq] --dithered [dict get $hi code],[dict get $hi freq]]]
    puts stderr [format "dither: static code %d: %.6f GHz, dithered code there %.4f" \
        $units [expr {$static_freq * 1e-9}] [dict get $offset dithered_code]]
    return [dict merge $result [dict create offset [dict get $offset offset_units] \
        static_units $units static_freq $static_freq static_cpu $static_cpu]]
}

# run C: one steady update short of lock, then a mode switch by a register write
proc start_run_c {dir name preset tdelay tstop step fref write} {
    lassign $preset band coarse integral
    lassign $write after address data
    compile_logic $dir ${name}_logic [dict create BAND_RESET $band COARSE_RESET $coarse \
        INTEGRAL_RESET $integral GEAR_RESET 0 MODE_RESET 0 START_STATE 2 \
        WRITE_AFTER $after WRITE_ADDR $address WRITE_DATA $data]
    set body [loop_deck "loop bench $name" ${name}_logic $preset $tdelay $fref]
    set vectors [vectors_of [concat ref_b fb clk_mod clk_out out_en lock $::logic_units]]
    start_deck $dir $name $body [loop_analysis $name $step $tstop $vectors]
}

proc measure_a {name vdd fref tref0 errors} {
    set bits [join [vectors_of [logic_nets]] ,]
    return [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] loop --data $name.txt \
        --ref v(ref_b) --fb v(fb) --vth [expr {$vdd / 2}] --tref [expr {1.0 / $fref}] \
        --window 8 --limit 10e-12 --t0 [expr {$tref0 - 1e-9}] \
        --clock v(clk_mod) --data-bits $bits --errors-out $errors]]
}

proc measure_b {name vdd fref ratio preset} {
    set units [join [vectors_of $::logic_units] ,]
    return [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] jitter --data $name.txt \
        --clock v(xtop.outp) --ref v(ref_b) --vth [expr {$vdd / 2}] --tref [expr {1.0 / $fref}] \
        --ratio $ratio --cycles 32 --capture v(clk_mod) --units $units \
        --code-log ${name}_code.txt --preset $preset]]
}

# the detector's sweep deck at the loop's step, started beside the
# characterisation; its offset and window place run B and the model
proc start_detector {dir step} {
    set text [read_text [file join $::root tb cells bbpd_sweep.sp]]
    set line "tran 2p 4.25n 0 2p"
    if {[string first $line $text] < 0} { error "loop_bench: no \"$line\" in the detector sweep deck" }
    set ps [format %g [expr {$step * 1e12}]]
    set text [string map [list {$ROOT} $::root $line "tran ${ps}p 4.25n 0 ${ps}p"] $text]
    write_text [file join $dir detector.sp] $text
    while {[dict size $::running] >= $::jobs} {
        finish_deck $dir [lindex [dict keys $::running] 0]
    }
    dict set ::running detector [open |[ngspice_command detector] r]
}

proc detector_figures {dir} {
    set cpu [finish_deck $dir detector]
    set figures [dict create detector_cpu_s $cpu]
    foreach line [split [read_text [file join $dir detector.log]] \n] {
        if {[regexp {^(switch_offset_ps|worst_resolve_ps|hysteresis_points|hold_droop_mv) (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[regexp {^bracket_ps (\S+) (\S+)$} $line -> one zero]} {
            dict set figures window_ps [expr {abs($zero - $one)}]
        }
    }
    foreach key {switch_offset_ps worst_resolve_ps window_ps} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            puts stderr "loop_bench: no $key in detector.log"
            exit 1
        }
    }
    return $figures
}

proc measure_c {name vdd fref ratio tref0} {
    set units [join [vectors_of $::logic_units] ,]
    return [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] switch --data $name.txt \
        --signal v(clk_out) --enable v(out_en) --lock v(lock) --ref v(ref_b) --clock v(clk_mod) \
        --units $units --vth [expr {$vdd / 2}] --tref [expr {1.0 / $fref}] --ratio $ratio \
        --t0 [expr {$tref0 - 0.5 / $fref}]]]
}
