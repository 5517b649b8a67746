# power of the routed logic at the typical corner, with activity from a VCD of the RTL
#
# usage: tclsh flow/power.tcl ?-synthesis? WORK VCD SCOPE
# WORK is a flow/run.tcl work folder and SCOPE the VCD scope of pll_ctrl (pll_ctrl for the model's VCD);
# -synthesis takes the synthesised netlist of a -synthesis run, with no wire parasitics

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

# tclsh hands the arguments to openroad, which takes none of its own
if {[info commands read_db] eq ""} {
    set ::env(LOGIC_STAGE) routed
    if {[lindex $argv 0] eq "-synthesis"} {
        set ::env(LOGIC_STAGE) synthesis
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 3} {
        fail "usage: tclsh flow/power.tcl ?-synthesis? WORK VCD SCOPE"
    }
    lassign $argv work vcd scope
    set ::env(LOGIC_WORK) [file normalize $work]
    set ::env(LOGIC_VCD) [file normalize $vcd]
    set ::env(LOGIC_SCOPE) $scope
    if {[auto_execok openroad] eq ""} {
        fail "openroad not found"
    }
    set failed [catch {exec openroad -no_init -no_splash -threads 1 -exit [info script] 2>@ stderr} output]
    # openroad logs to stdout, and only the figures go on
    foreach line [split $output \n] {
        if {!$failed && [regexp {^(logic_mw|annotated_pct) = [0-9.]+$} $line]} {
            puts $line
        } elseif {$line ne ""} {
            puts stderr $line
        }
    }
    exit $failed
}

foreach name {LOGIC_WORK LOGIC_VCD LOGIC_SCOPE LOGIC_STAGE} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set work $::env(LOGIC_WORK)
set results [file join $work results asap7 pll_ctrl base]
set routed [expr {$::env(LOGIC_STAGE) eq "routed"}]
set odb [file join $results [expr {$routed ? "6_final.odb" : "1_synth.odb"}]]
set spef [file join $results 6_final.spef]
set libraries [file join $work check libraries.txt]
foreach path [concat $odb [expr {$routed ? $spef : ""}] $libraries $::env(LOGIC_VCD)] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}

set in [open $libraries]
set typical [dict get [read $in] typical]
close $in

# the typical views must be those of 0.7 V
foreach lib $typical {
    set in [open $lib rb]
    set text [read $in]
    close $in
    if {[string match *.gz $lib]} {
        set text [zlib gunzip $text]
    }
    if {![regexp {voltage_map\s*\(\s*VDD\s*,\s*([0-9.]+)\s*\)} $text -> supply] || $supply != 0.7} {
        fail "$lib is not characterised at 0.7 V"
    }
}

read_db $odb
foreach lib $typical {
    read_liberty $lib
}
if {$routed} {
    read_spef $spef
}

# locked: 4 GHz divided by 8, and a 250 MHz reference
create_clock -name clk_mod -period 2000 [get_ports clk_mod]
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
set_propagated_clock [all_clocks]

if {[catch {read_vcd -scope $::env(LOGIC_SCOPE) $::env(LOGIC_VCD)} message]} {
    fail "the VCD could not be read: $message"
}

# annotation counts
set report [file join $work check power.rpt]
report_activity_annotation > $report
set in [open $report]
set annotation [read $in]
close $in
if {![regexp -line {^vcd\s+(\d+)\s*$} $annotation -> annotated]} {
    set annotated 0
}
if {![regexp -line {^unannotated\s+(\d+)\s*$} $annotation -> unannotated]} {
    fail "no count of unannotated pins in $report"
}
if {$annotated == 0} {
    fail "the VCD annotated no pin under scope $::env(LOGIC_SCOPE)"
}

report_power >> $report
set total [lindex [sta::design_power [lindex [sta::scenes] 0]] 3]
if {![string is double -strict $total] || $total <= 0} {
    fail "no total power"
}

puts "logic_mw = [format %.4f [expr {$total * 1e3}]]"
puts "annotated_pct = [format %.2f [expr {100.0 * $annotated / ($annotated + $unannotated)}]]"
