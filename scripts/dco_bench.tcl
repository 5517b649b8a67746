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
measure_tuning $names $vdd

# the creep run beside the code steps at the 4 GHz point: the point's off bits
# on for 3 ns, then off through the drivers, and read to 150 ns after that
lassign [tuning creep-point --table tuning.txt] band coarse fine start
set lead 3e-9
set creep [creep_deck creep $band $coarse $fine $start $lead 150e-9]

# units switched every clk_mod period at the point that the table picks for
# 4 GHz, through the register and the phase flops; the fine code comes from
# the steps measured there, so the phase run starts beside the creep run as
# soon as the steps end
proc start_phase {} {
    measure_step $::vdd
    lassign [tuning target --table tuning.txt] ::phase_band ::phase_coarse ::phase_fine
    return [list [phase_deck phase $::phase_band $::phase_coarse $::phase_fine]]
}
set step [step_deck]
run_all [list $creep $step] [dict create $step start_phase]

# the fine plates start at 0 V and must settle within the dwell that the
# first code of every tuning deck is given from the start
set level [expr {$vdd / 2}]
set settle_text [tuning settle $creep.txt --vth $level --before $lead]
set dwell_ns [expr {$::first_settle * [period_bound $band $start] * 1e9}]
puts $settle_text
puts [format "dwell_ns = %.4g" $dwell_ns]
set plate_settle_ns [dict get [parse_figures $settle_text] plate_settle_ns]
if {$plate_settle_ns > $dwell_ns} {
    puts stderr "dco_bench: the fine plates settle after $plate_settle_ns ns, longer than the $dwell_ns ns dwell"
    exit 1
}
puts "creep_from_code = $start"
puts [tuning creep $creep --table tuning.txt --vth $level --swing $level]

puts "phase_band = $::phase_band\nphase_coarse = $::phase_coarse\nphase_fine = $::phase_fine"
puts [fine_switch phase $vdd]

puts [tuning figures --table tuning.txt]
puts stderr [format "dco_bench: %s, %.0f s of ngspice CPU" $corner $::cpu_total]
exit 0
