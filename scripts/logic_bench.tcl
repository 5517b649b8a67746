#!/usr/bin/env tclsh
# logic bench: pll_ctrl closed around the phase-domain model, and the reset test
#
# usage: tclsh scripts/logic_bench.tcl
# under signoff the run folder is SIGNOFF_DIR; no corner applies

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set dir [file normalize $dir]

set driver [file join $root tb logic bench.py]
if {[catch {exec python3 $driver --work $dir 2>@ stderr} output]} {
    # exec fails on a non-zero exit; pass on what was printed before failing
    foreach line [split $output \n] {
        if {[regexp {^[a-z_]+ = \S+$} $line]} { puts $line }
    }
    puts stderr "logic_bench: driver failed: $::errorCode"
    exit 1
}

set figures 0
foreach line [split $output \n] {
    if {[regexp {^[a-z_]+ = \S+$} $line]} {
        puts $line
        incr figures
    } elseif {[string trim $line] ne ""} {
        puts stderr "logic_bench: unexpected driver output: $line"
        exit 1
    }
}
if {$figures == 0} {
    puts stderr "logic_bench: the driver printed no figures"
    exit 1
}
