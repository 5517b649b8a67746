#!/usr/bin/env tclsh
# dco tuning bench: the ring with its banks and drivers, codes stepped through
# the drivers, the frequency read in a window after each step
#
# usage: tclsh scripts/dco_bench.tcl ?-corner NAME? ?-dir DIR? ?-jobs N?

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] tuning_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(jobs) 2
set opt(params) {}
parse_options dco_bench opt $argv
lassign [bench_setup dco $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::jobs $opt(jobs)

# every band at fine codes 1 and 13, the whole range from the top down
set names {}
for {set band 0} {$band < 4} {incr band} {
    set fast {{127 1}}
    foreach low $pairs {
        if {$low + 1 < 127} { lappend fast [list [expr {$low + 1}] 1] }
        lappend fast [list $low 1]
    }
    set slow {{127 13} {126 13} {95 13} {64 13} {63 13} {31 13} {0 13}}
    run_deck band${band}_fine1 $band $fast
    run_deck band${band}_fine13 $band $slow
    lappend names band${band}_fine1 band${band}_fine13
}
# the static run sets no dwell of its own: it checks that the fine plates
# settle within the dwell that every code step of the decks above is given
set static [settle_deck static 1 64 7 60e-9]
run_all [concat $static $names]
measure_table $names $vdd
set static_text [tuning settle $static.txt --vth [expr {$vdd / 2}]]
set static_figures [parse_figures $static_text]
set dwell_ns [expr {$::settle * [period_bound 1 64] * 1e9}]
puts $static_text
puts [format "dwell_ns = %.4g" $dwell_ns]
if {[dict get $static_figures plate_settle_ns] > $dwell_ns} {
    puts stderr "dco_bench: the fine plates settle after [dict get $static_figures plate_settle_ns] ns, longer than the $dwell_ns ns dwell"
    exit 1
}

# units switched every clk_mod period at the point that the table picks for
# 4 GHz, through the register and the phase flops
lassign [tuning target --table tuning.txt] band coarse fine
run_all [list [phase_deck phase $band $coarse $fine]]
puts "phase_band = $band\nphase_coarse = $coarse\nphase_fine = $fine"
puts [fine_switch phase $vdd]

puts [tuning figures --table tuning.txt]
puts stderr [format "dco_bench: %s, %.0f s of ngspice CPU" $corner $::cpu_total]
exit 0
