#!/usr/bin/env tclsh
# refloss bench: the reference-loss detector on ref_b behind ref_buf, with
# the reference running at 200 and 300 MHz and then stopping low and high
#
# usage: tclsh scripts/refloss_bench.tcl ?-corner NAME? ?-dir DIR? ?-params LIST?

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] refloss_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(params) {}
parse_options refloss_bench opt $argv
lassign [bench_setup refloss $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::jobs 2

set runs {}
foreach fref {200e6 300e6} {
    set name [refloss_deck refloss_[format %.0f [expr {$fref / 1e6}]] $fref]
    ngspice_launch $name
    lappend runs --run $fref:$name.txt
}
foreach name [dict keys $::running] { ngspice_finish $name }

if {[catch {refloss_tool figures --vdd $vdd {*}$runs} out]} {
    puts stderr "refloss_bench: $out"
    exit 1
}
puts $out
puts [format "cpu_s = %.1f" $::cpu]
exit 0
