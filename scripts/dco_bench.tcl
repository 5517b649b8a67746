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
run_all $names
measure_table $names $vdd

puts [tuning figures --table tuning.txt]
puts stderr [format "dco_bench: %s, %.0f s of ngspice CPU" $corner $::cpu_total]
exit 0
