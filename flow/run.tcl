#!/usr/bin/env tclsh
# physical flow of pll_ctrl on asap7, with its slack, DRC and antenna figures
#
# usage: tclsh flow/run.tcl ?-synthesis? ?WORK?
# under signoff the work folder is SIGNOFF_DIR; otherwise WORK, or build/flow.
# -synthesis stops after the flow's synthesis and prints nothing

set root [file normalize [file join [file dirname [info script]] ..]]
set synthesis_only [expr {[lindex $argv 0] eq "-synthesis"}]
if {$synthesis_only} { set argv [lrange $argv 1 end] }
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set dir [lindex $argv 0]
} elseif {[llength $argv] == 0} {
    set dir [file join $root build flow]
} else {
    puts stderr "usage: tclsh flow/run.tcl ?-synthesis? ?WORK?"
    exit 2
}
file mkdir $dir
set dir [file normalize $dir]
set start [clock milliseconds]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {path} {
    if {[file isfile $path]} {
        set in [open $path]
        set lines [split [string trimright [read $in]] \n]
        close $in
        puts stderr [join [lrange $lines end-30 end] \n]
    }
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point to OpenROAD-flow-scripts"
}
foreach tool {make openroad yosys klayout python3 time} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# a stale step would otherwise be taken as done
foreach folder {logs objects reports results check} {
    file delete -force [file join $dir $folder]
}
set check [file join $dir check]
file mkdir $check

# variables given on a calling make's command line (make power CORNER=tt)
# reach a sub-make through MAKEFLAGS, and the kit's flow reads CORNER as its
# own library corner, so the flow's make starts without them
foreach name {MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL CORNER} {
    unset -nocomplain env($name)
}
set make [list make -C $dir -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$dir PROJECT_ROOT=$root \
    FLOW_HOME=$env(FLOW_HOME) NUM_CORES=2]

# liberty of each corner, as the flow sets it
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-TC_NLDM_LIB_FILES 2>@ stderr} output]} {
    fail "the flow's Liberty lists could not be read: $output"
}
set libraries {}
foreach {corner variable} {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TC_NLDM_LIB_FILES} {
    if {![regexp -line "^$variable: (.+)$" $output -> files] || [llength $files] == 0} {
        fail "no $variable in the flow's settings"
    }
    foreach file $files {
        if {![file isfile $file]} {
            fail "missing Liberty $file"
        }
    }
    dict set libraries $corner $files
}
set out [open [file join $check libraries.txt] w]
dict for {corner files} $libraries {
    puts $out [list $corner $files]
}
close $out

# stock flow
set flow_log [file join $dir flow.log]
set results [file join $dir results asap7 pll_ctrl base]
if {$synthesis_only} {
    if {[catch {exec {*}$make synth > $flow_log 2>@1}]} {
        log_tail $flow_log
        fail "the flow's synthesis failed, see $flow_log"
    }
    if {![file isfile [file join $results 1_synth.odb]]} {
        fail "the flow's synthesis left no 1_synth.odb"
    }
    exit 0
}
if {[catch {exec {*}$make finish > $flow_log 2>@1}]} {
    log_tail $flow_log
    fail "the stock flow failed, see $flow_log"
}
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# sessions of our own, timed like the flow's steps
set time_format {Elapsed time: %E. CPU time: user %U sys %S (%P).}
proc session {log script variables} {
    global root time_format
    foreach {name value} $variables {
        set ::env($name) $value
    }
    set command [list time -f $time_format openroad -no_init -no_splash -threads 1 -exit [file join $root flow $script]]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        log_tail $log
        fail "[file tail $log] failed"
    }
}

foreach corner {slow fast} {
    session [file join $check timing_$corner.log] timing.tcl [list \
        LOGIC_ODB [file join $results 6_final.odb] \
        LOGIC_SPEF [file join $results 6_final.spef] \
        LOGIC_SDC [file join $root flow pll_ctrl.sdc] \
        LOGIC_LIBS [dict get $libraries $corner] \
        LOGIC_REPORT [file join $check timing_$corner.rpt]]
}
session [file join $check layout.log] layout.tcl [list \
    LOGIC_ODB [file join $results 6_final.odb] \
    LOGIC_ANTENNA_REPORT [file join $check antennas.rpt] \
    LOGIC_CELL_REPORT [file join $check cells.txt]]

# figures
if {[catch {exec python3 [file join $root flow reports.py] $dir 2>@ stderr} output]} {
    fail "the reports could not be read"
}
set figures {}
foreach line [split $output \n] {
    if {[regexp {^([a-z_0-9]+) = -?[0-9.]+$} $line -> name]} {
        dict set figures $name $line
    } elseif {[string trim $line] ne ""} {
        fail "unexpected output from reports.py: $line"
    }
}
foreach name {setup_slack_ns hold_slack_ns drc_violations antenna_violations} {
    if {![dict exists $figures $name]} {
        fail "reports.py printed no $name"
    }
}
foreach line [dict values $figures] {
    puts $line
}
puts stderr "flow: [expr {([clock milliseconds] - $start) / 1000}] s wall in $dir"
