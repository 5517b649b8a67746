#!/usr/bin/env tclsh
# loop bench: DCO characterisation at the corner, then runs A, B and C of the
# closed transistor loop with the logic in d_cosim, side by side
#
# usage: tclsh scripts/loop_bench.tcl ?-corner NAME? ?-dir DIR? ?-standin LIST?
#        ?-runs LIST? ?-jobs N? ?-guess {BAND COARSE ?FINE?}? ?-params LIST? ?-step_a SECONDS?
#        ?-compare_step SECONDS? ?-cycles_a N? ...
# -compare_step adds a second run A at that maximum step, printed as a2_*
# under signoff the corner, run folder, header and netlist come from SIGNOFF_*

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] loop_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(standin) {}
set opt(runs) {a b c}
set opt(fref) 250e6
set opt(ratio) 16
set opt(phase) 40e-12
set opt(cycles_a) 28
set opt(cycles_b) 36
set opt(cycles_c) 12
set opt(step_a) 1e-12
set opt(step_b) 1.25e-12
set opt(step_c) {}
set opt(compare_step) {}
# mode switch to thermometer in the tracking gear, 12 clk_mod edges (six
# reference cycles) after reset release
set opt(write_after) 12
set opt(write_addr) 4
set opt(write_data) 3
set opt(jobs) 4
set opt(guess) {}
set opt(params) {}
parse_options loop_bench opt $argv
set ::jobs $opt(jobs)
lassign [bench_setup loop $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
if {$opt(step_c) eq ""} { set opt(step_c) $opt(step_a) }
foreach run $opt(runs) {
    if {$run ni {a b c}} {
        puts stderr "loop_bench: unknown run $run"
        exit 2
    }
}

set stand [split $opt(standin) ,]
set ::stand $stand
prepare_cells $dir $stand
set fout [expr {$opt(fref) * $opt(ratio)}]
set tref [expr {1.0 / $opt(fref)}]

# characterisation: the same deck with the codes from sources and no logic
if {$opt(guess) eq ""} { set opt(guess) [start_guess $corner] }
set preset_search [find_preset $dir $opt(guess) $fout $vdd]
dict with preset_search {}
set shunts $search_shunts

# the logic's outputs settle 0.2 ns after time zero, before the first capture
if {[dict get $lo first_fall] < 0.3e-9} {
    puts stderr "loop_bench: clk_mod falls at [dict get $lo first_fall] s, before the logic's outputs settle"
    exit 1
}

# reference timing: fb edge predicted from the two characterisation runs
set frac [expr {$code - $units}]
set tfb [predict_fb $lo $hi $frac 4.5e-9]
set refbuf [dict get $lo refbuf_delay]
set preset [list $band $coarse [expr {round($code * 65536)}]]

set tref_a [expr {$tfb - $opt(phase)}]
set tref_b $tfb
set tref_c $tfb
set stop_a [expr {$tref_a + ($opt(cycles_a) - 0.75) * $tref}]
set stop_b [expr {$tref_b + ($opt(cycles_b) - 0.75) * $tref}]
set stop_c [expr {$tref_c + ($opt(cycles_c) - 0.75) * $tref}]

set t0 [clock milliseconds]
set names {}
if {"a" in $opt(runs)} {
    start_run_a $dir run_a $preset [expr {$tref_a - $refbuf}] $stop_a $opt(step_a) $opt(fref)
    lappend names run_a
    lappend shunts $::op_shunt
}
if {$opt(compare_step) ne ""} {
    start_run_a $dir run_a2 $preset [expr {$tref_a - $refbuf}] $stop_a $opt(compare_step) $opt(fref)
    lappend names run_a2
    lappend shunts $::op_shunt
}
if {"b" in $opt(runs)} {
    start_run_b $dir run_b $preset [expr {$tref_b - $refbuf}] $stop_b $opt(step_b) $opt(fref)
    lappend names run_b
    lappend shunts $::op_shunt
}
if {"c" in $opt(runs)} {
    set write [list $opt(write_after) $opt(write_addr) $opt(write_data)]
    start_run_c $dir run_c $preset [expr {$tref_c - $refbuf}] $stop_c $opt(step_c) $opt(fref) $write
    lappend names run_c
    lappend shunts $::op_shunt
}
set cpu {}
foreach name $names {
    dict set cpu $name [finish_deck $dir $name]
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

# measurements, every one before any figure is printed
set figures {}
if {"a" in $opt(runs)} {
    set figures [measure_a run_a $vdd $opt(fref) $tref_a errors.txt]
}
# the model on run A's start, with the fine gain that the characterisation measured
if {"a" in $opt(runs) && [dict exists $figures settle_ns]} {
    set model [parse_figures [exec 2>@ stderr python3 [file join $::root model bench.py] settle \
        --corner $corner --band $band --coarse $coarse --units $units \
        --freq [dict get $lo freq] --freq-next [dict get $hi freq] --code $code \
        --fref $opt(fref) --phase $opt(phase) --cycles $opt(cycles_a) \
        --transistor-settle-ns [dict get $figures settle_ns] --work [file join $dir model]]]
    dict for {key value} $model { dict set figures $key $value }
}
if {$opt(compare_step) ne ""} {
    dict for {key value} [measure_a run_a2 $vdd $opt(fref) $tref_a errors_a2.txt] {
        dict set figures a2_$key $value
    }
    dict set figures a2_step_ps [expr {$opt(compare_step) * 1e12}]
}
if {"b" in $opt(runs)} {
    set b [measure_b run_b $vdd $opt(fref) $opt(ratio)]
    dict set figures dj_dither_ps [dict get $b dj_dither_ps]
    dict set figures run_b_edges [dict get $b edges]
}
if {"c" in $opt(runs)} {
    set c [measure_c run_c $vdd $opt(fref) $opt(ratio) $tref_c]
    dict set figures min_pulse_pct [dict get $c min_pulse_pct]
    foreach key {lock_cycle gate_cycle mode_cycle cycles} {
        dict set figures run_c_$key [dict get $c $key]
    }
}

puts "band_preset = $band"
puts "coarse_preset = $coarse"
puts [format "fine_preset = %.4f" $code]
puts "devices = [count_devices $dir $stand]"
# shunt of the operating-point runs only, the least used
set used [lsort -real [lsearch -all -inline -not -exact $shunts 0]]
if {[llength $used] == 0} { set used 0 }
puts "op_shunt_ohm = [lindex $used 0]"
puts [format "char_cpu_s = %.1f" $char_cpu]
dict for {name value} $cpu {
    puts [format "%s_cpu_s = %.1f" $name $value]
}
puts [format "runs_wall_s = %.1f" $wall]
dict for {key value} $figures {
    puts "$key = $value"
}
exit 0
