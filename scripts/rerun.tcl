#!/usr/bin/env tclsh
# benches run again away from their signoff conditions, side by side: doubled
# wire loads, or the crossings of the corners
#
# usage: tclsh scripts/rerun.tcl -name NAME -benches LIST -corners LIST ?-params LIST?
# a bench is a command bench's name or deck:PATH for a block deck run by sim.tcl;
# each run's figures go to build/NAME/BENCH-CORNER.txt and its log beside it

source [file join [file dirname [info script]] corners.tcl]

set opt(name) {}
set opt(benches) {}
set opt(corners) {tt ss ff}
set opt(params) {}
parse_options rerun opt $argv
if {$opt(name) eq "" || [llength $opt(benches)] == 0} {
    puts stderr "rerun: -name and -benches are needed"
    exit 2
}
foreach corner $opt(corners) { corner_get $corner }

set out [file join $::root build $opt(name)]
file mkdir $out
set pending {}
set results {}

proc finish {key pipe} {
    global pending results
    if {![eof $pipe]} {
        read $pipe
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    dict set results $key $status
    set pending [lsearch -all -inline -not -exact $pending $key]
}

# every bench and corner at once: the benches share the cores by their own -jobs
foreach bench $opt(benches) {
    if {[string match deck:* $bench]} {
        set deck [file join $::root [string range $bench 5 end]]
        set bench [file rootname [file tail $deck]]
        set script [file join $::root scripts sim.tcl]
    } else {
        set deck {}
        set script [file join $::root scripts ${bench}_bench.tcl]
    }
    if {![file exists $script] || ($deck ne "" && ![file exists $deck])} {
        puts stderr "rerun: no bench $bench"
        exit 2
    }
    foreach corner $opt(corners) {
        set key $bench-$corner
        set dir [file join $out $bench $corner]
        file mkdir $dir
        if {$deck ne ""} {
            set command [list tclsh $script -corner $corner]
            foreach p $opt(params) { lappend command -param $p }
            lappend command $deck
        } else {
            set command [list tclsh $script -corner $corner -dir $dir]
            if {$opt(params) ne ""} { lappend command -params [join $opt(params) ,] }
        }
        set redirect "exec $command > [file join $out $key.txt] 2> [file join $out $key.log]"
        set pipe [open |[list sh -c $redirect] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $key $pipe]
        lappend pending $key
    }
}
while {[llength $pending] > 0} { vwait pending }

set failed 0
foreach key [lsort [dict keys $results]] {
    set text [string trim [read_text [file join $out $key.txt]]]
    if {[dict get $results $key] != 0} {
        puts "$key: failed (log in build/$opt(name)/$key.log)"
        incr failed
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { puts "$key: $name = $value" }
    }
}
exit [expr {$failed > 0}]
