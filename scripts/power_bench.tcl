#!/usr/bin/env tclsh
# power bench: the transistor deck in lock at 4 GHz, each group of blocks on its
# own supply source, plus the synthesised logic's power from OpenSTA with the
# RTL's switching activity in lock under the phase-domain model
#
# usage: tclsh scripts/power_bench.tcl ?-corner NAME? ?-dir DIR? ?-jobs N?
#        ?-params LIST? ?-cycles N? ?-window N?

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] loop_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(jobs) 2
set opt(params) {}
set opt(fref) 250e6
set opt(ratio) 16
set opt(cycles) 6
set opt(window) 4
set opt(step) 2e-12
set opt(activity_cycles) 200
parse_options power_bench opt $argv
set ::jobs $opt(jobs)
set ::step $opt(step)
lassign [bench_setup power $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::stand {}
set t0 [clock milliseconds]

# block groups of the supply, by instance, at the two levels that hold them
set groups {
    pll_analog {xref detector xpd detector xloss detector xret register xdiv divider xdco {}
                xbp output xbn output xg output xob output}
    dco {xstage1 ring xstage2 ring xstage3 ring xstage4 ring xstart ring
         xdrvb0 drivers xdrvb1 drivers
         xdrvc0 drivers xdrvc1 drivers xdrvc2 drivers xdrvc3 drivers xdrvc4 drivers
         xdrvc5a drivers xdrvc5b drivers xdrvc6a drivers xdrvc6b drivers xdrvc6c drivers xdrvc6d drivers
         xphase0 drivers xphase1 drivers xphase2 drivers xphase3 drivers xphase4 drivers xphase5 drivers
         xphase6 drivers xphase7 drivers xphase8 drivers xphase9 drivers xphase10 drivers xphase11 drivers
         xphase12 drivers xphase13 drivers xphase14 drivers xphase15 drivers
         xdrvu0 drivers xdrvu1 drivers xdrvu2 drivers xdrvu3 drivers xdrvu4 drivers xdrvu5 drivers xdrvu6 drivers
         xdrvu7 drivers xdrvu8 drivers xdrvu9 drivers xdrvu10 drivers xdrvu11 drivers xdrvu12 drivers
         xdrvu13 drivers xdrvu14 drivers xdrvu15 drivers xfine drivers}
}
set supplies {
    ring xtop.xdco.v_ring drivers xtop.xdco.v_drivers register xtop.v_register
    divider xtop.v_divider detector xtop.v_detector output xtop.v_output rest vdd
}

# each group of instances on its own source at vdd; every instance that takes
# vdd must be in a group, and an empty group leaves it on vdd to be split a
# level down. zero-volt ammeters in series with vdd made the transient stop
# on a too small step at tt, so the groups get sources of their own instead.
# the detector's source alone still stopped it, on the spikes of its small
# current, and 1 ohm in series with it (under 1 mV at its mean current) let
# the run through
proc split_supplies {path groups} {
    set lines [split [read_text $path] \n]
    set out {}
    set subckt {}
    set seen {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set subckt $name }
        if {[regexp -nocase {^\.ends} $line] && [dict exists $groups $subckt]} {
            foreach group [lsort -unique [dict values [dict get $groups $subckt]]] {
                if {$group eq "detector"} {
                    lappend out "v_$group vdd_${group}_source vss {vdd}" "r_$group vdd_${group}_source vdd_$group 1"
                } elseif {$group ne ""} {
                    lappend out "v_$group vdd_$group vss {vdd}"
                }
            }
            set subckt {}
        }
        if {![dict exists $groups $subckt] || ![regexp -nocase {^(x\S+)} $line -> instance]} {
            lappend out $line
            continue
        }
        # an instance statement with its continuation lines
        set statement [list $line]
        while {[string match +* [lindex $lines [expr {$i + 1}]]]} {
            lappend statement [lindex $lines [incr i]]
        }
        set map [dict get $groups $subckt]
        set text [join $statement \n]
        set instance [string tolower $instance]
        if {![regexp {\mvdd\M} $text]} {
            lappend out {*}$statement
            continue
        }
        if {![regexp {\mvdd\s+vss\s+\S+\s*$} $text]} {
            error "power_bench: $subckt $instance does not end in vdd vss CELL"
        }
        if {![dict exists $map $instance]} {
            error "power_bench: $subckt $instance is in no supply group"
        }
        set group [dict get $map $instance]
        if {$group ne ""} {
            regsub {\mvdd(\s+vss\s+\S+\s*)$} $text "vdd_$group\\1" text
        }
        lappend out {*}[split $text \n]
        dict set seen $subckt $instance 1
    }
    dict for {subckt map} $groups {
        foreach instance [dict keys $map] {
            if {![dict exists $seen $subckt $instance]} {
                error "power_bench: no instance $instance in $subckt"
            }
        }
    }
    write_text $path [join $out \n]
}

# logic flow and the RTL's activity start first and run beside the deck
proc launch {name command} {
    set pipe [open |[list sh -c "exec $command > $name.out 2> $name.log"] r]
    dict set ::side $name $pipe
}

proc collect {name} {
    set pipe [dict get $::side $name]
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        puts stderr "power_bench: $name failed, see [file join $::dir_run $name.log]"
        exit 1
    }
    return [parse_figures [read_text $name.out]]
}

set ::dir_run $dir
set logic_params [file join $::root tests cases logic $corner.json]
if {![file exists $logic_params]} {
    puts stderr "power_bench: no logic parameter set for corner $corner ($logic_params)"
    exit 1
}
# The logic's power is taken from the flow's synthesised netlist, without wire
# parasitics, because a second routed flow in CI would cost about 30 minutes
# of two cores. The flow takes SIGNOFF_DIR over its argument, so it is hidden.
launch flow [list env -u SIGNOFF_DIR tclsh [file join $::root flow run.tcl] -synthesis [file join $dir flow]]
launch activity [list python3 [file join $::root model bench.py] activity --params $logic_params \
    --fref $opt(fref) --cycles $opt(activity_cycles) --vcd [file join $dir logic.vcd] \
    --work [file join $dir activity]]

# preset at 4 GHz, then the deck in lock with every block's supply split
prepare_cells $dir {}
split_supplies [file join $dir levels.spice] $groups
set fout [expr {$opt(fref) * $opt(ratio)}]
set search [find_preset $dir [start_guess $corner] $fout $vdd]
dict with search {}
set tfb [predict_fb $lo $hi [expr {$code - $units}] 4.5e-9]
set refbuf [dict get $lo refbuf_delay]
set preset [list $band $coarse [expr {round($code * 65536)}]]
set tstop [expr {$tfb + ($opt(cycles) - 0.75) / $opt(fref)}]

compile_logic $dir run_p_logic [dict create BAND_RESET $band COARSE_RESET $coarse \
    INTEGRAL_RESET [lindex $preset 2] GEAR_RESET 1 MODE_RESET 0 START_STATE 3]
set body [loop_deck "power bench, in lock" run_p_logic $preset [expr {$tfb - $refbuf}] $opt(fref)]
set currents [lmap {group source} $supplies {
    expr {$source eq "vdd" ? "i(vdd)" : "i(v.$source)"}
}]
set vectors [concat [vectors_of {ref_b xtop.outp out_en}] $currents]
start_deck $dir run_p $body [loop_analysis run_p $opt(step) $tstop $vectors]
set deck_cpu [finish_deck $dir run_p]

set arguments {}
foreach {group source} $supplies current $currents { lappend arguments --supply $group=$current }
set analog [parse_figures [exec 2>@ stderr python3 [file join $::root tb measure.py] power \
    --data run_p.txt --vdd $vdd {*}$arguments --ref v(ref_b) --clock v(xtop.outp) \
    --vth [expr {$vdd / 2}] --ratio $opt(ratio) --cycles $opt(window) --skip 1]]

# routed logic with the activity of the RTL in lock
set activity [collect activity]
collect flow
set logic [parse_figures [exec 2>@ stderr tclsh [file join $::root flow power.tcl] -synthesis \
    [file join $dir flow] [file join $dir logic.vcd] pll_ctrl]]
foreach key {logic_mw annotated_pct} {
    if {![dict exists $logic $key]} {
        puts stderr "power_bench: the logic's power report gave no $key"
        exit 1
    }
}

set total [expr {[dict get $analog supply_mw] + [dict get $logic logic_mw]}]
puts [format "total_mw = %.4f" $total]
puts [format "analog_mw = %.4f" [dict get $analog supply_mw]]
dict for {group source} $supplies {
    puts [format "%s_mw = %.4f" $group [dict get $analog ${group}_mw]]
}
puts [format "logic_mw = %.4f" [dict get $logic logic_mw]]
puts [format "logic_annotated_pct = %.1f" [dict get $logic annotated_pct]]
puts [format "fout_ghz = %.4f" [dict get $analog fout_ghz]]
puts [format "window_ns = %.3f" [dict get $analog window_ns]]
puts "band_preset = $band"
puts "coarse_preset = $coarse"
puts [format "fine_preset = %.4f" $code]
puts "activity_cycles = [dict get $activity activity_cycles]"
puts [format "char_cpu_s = %.1f" $char_cpu]
puts [format "run_p_cpu_s = %.1f" $deck_cpu]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit 0
