#!/usr/bin/env tclsh
# loop bench: DCO characterisation at the corner, then runs A, B and C (and D
# on request) of the closed transistor loop with the logic in d_cosim, side by side
#
# usage: tclsh scripts/loop_bench.tcl ?-corner NAME? ?-dir DIR? ?-standin LIST?
#        ?-runs LIST? ?-jobs N? ?-guess {BAND COARSE ?FINE?}? ?-params LIST?
#        ?-step SECONDS? ?-klu 0|1? ?-dithered 0|1? ?-offset 0|1? ?-cycles_a N? ...
# every deck runs at one maximum step, because the simulated ring's frequency
# moves with it; under signoff the corner, run folder, header and netlist
# come from SIGNOFF_*

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] loop_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(standin) {}
# run D, run B's twin in thermometer mode, is run by make loop_therm
set opt(runs) {a b c}
set opt(fref) 250e6
set opt(ratio) 16
set opt(phase) 40e-12
# one settling band for every corner, above both loops' limit cycles and
# undershoots about the detector's zero
set opt(settle_band) 15e-12
set opt(cycles_a) 36
set opt(cycles_b) 36
set opt(cycles_d) 36
# run C: the gear shift comes in cycle 2 and the mode switch in cycle 6, and
# over the last 3 cycles of 12 no pulse was shorter than before (CI of commit
# 51a3b73, every corner)
set opt(cycles_c) 9
set opt(step) 2e-12
set opt(klu) 1
set opt(dithered) 1
# the static run beside the dithered pair, for loop.dither_offset_units only
set opt(offset) 0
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
set ::step $opt(step)
set ::klu $opt(klu)
# the dithered runs: 72 ns, fitted from 12 ns on, after the plates settle;
# cut to 60 ns they move the preset by 0.003 to 0.006 unit, as much as
# preset_error has left of its limit, so they keep their full length
set ::dither_stop 72e-9
set ::dither_fit_from 12e-9
lassign [bench_setup loop $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
foreach run $opt(runs) {
    if {$run ni {a b c d}} {
        puts stderr "loop_bench: unknown run $run"
        exit 2
    }
}

set stand [split $opt(standin) ,]
set ::stand $stand
prepare_cells $dir $stand
set fout [expr {$opt(fref) * $opt(ratio)}]
set tref [expr {1.0 / $opt(fref)}]

# the detector's offset and window at the loop's step, beside the characterisation
start_detector $dir $::step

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

# reference timing for the dithered runs, whose phase does not matter
set static $code
set tfb [predict_fb $lo $hi [expr {$code - $units}] 4.5e-9]
set refbuf [dict get $lo refbuf_delay]

# the ring's frequency with the modulator and DWA running, which is what the
# loop applies; the runs are then preset at the dithered code
set dither_cpu 0.0
if {$opt(dithered)} {
    set dithered [dithered_preset $dir $band $coarse $units $static $fout $vdd [expr {$tfb - $refbuf}] \
        $opt(fref) $opt(offset)]
    set code [dict get $dithered code]
    set dither_cpu [dict get $dithered cpu]
    set dlo [dict get $dithered lo]
    set dhi [dict get $dithered hi]
}
set integral [expr {round($code * 65536)}]
set preset [list $band $coarse $integral]
lassign [first_fb $dir $preset $opt(fref) $vdd 4.5e-9] tfb start_cpu

# run B starts at the detector's zero: fb after the reference by its offset
set detector [detector_figures $dir]
set offset [expr {[dict get $detector switch_offset_ps] * 1e-12}]
set tref_a [expr {$tfb - $opt(phase)}]
set tref_b [expr {$tfb - $offset}]
set tref_c $tfb
set tref_d $tref_b
set stop_a [expr {$tref_a + ($opt(cycles_a) - 0.75) * $tref}]
set stop_b [expr {$tref_b + ($opt(cycles_b) - 0.75) * $tref}]
set stop_c [expr {$tref_c + ($opt(cycles_c) - 0.75) * $tref}]
set stop_d [expr {$tref_d + ($opt(cycles_d) - 0.75) * $tref}]

# run B ends the longest chain, so it starts first
set t0 [clock milliseconds]
set names {}
if {"b" in $opt(runs)} {
    start_run_b $dir run_b $preset [expr {$tref_b - $refbuf}] $stop_b $::step $opt(fref)
    lappend names run_b
    lappend shunts $::op_shunt
}
if {"d" in $opt(runs)} {
    start_run_b $dir run_d $preset [expr {$tref_d - $refbuf}] $stop_d $::step $opt(fref) 1
    lappend names run_d
    lappend shunts $::op_shunt
}
if {"a" in $opt(runs)} {
    start_run_a $dir run_a $preset [expr {$tref_a - $refbuf}] $stop_a $::step $opt(fref)
    lappend names run_a
    lappend shunts $::op_shunt
}
if {"c" in $opt(runs)} {
    set write [list $opt(write_after) $opt(write_addr) $opt(write_data)]
    start_run_c $dir run_c $preset [expr {$tref_c - $refbuf}] $stop_c $::step $opt(fref) $write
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
# the model on run A's start: its codes, its measured first phase error and
# the fine gain of the characterisation that preset it
if {"a" in $opt(runs)} {
    if {$opt(dithered)} {
        set clo [dict get $dlo code]
        set unit_period [expr {(1.0 / [dict get $dhi freq] - 1.0 / [dict get $dlo freq]) / ([dict get $dhi code] - $clo)}]
        set model_units [expr {int(floor($code))}]
        set period [expr {1.0 / [dict get $dlo freq] + ($model_units - $clo) * $unit_period}]
        set model_freq [expr {1.0 / $period}]
        set model_next [expr {1.0 / ($period + $unit_period)}]
    } else {
        set model_units $units
        set model_freq [dict get $lo freq]
        set model_next [dict get $hi freq]
    }
    set model [parse_figures [exec 2>@ stderr python3 [file join $::root model bench.py] settle \
        --corner $corner --band $band --coarse $coarse --units $model_units \
        --freq $model_freq --freq-next $model_next --code [expr {$integral / 65536.0}] \
        --fref $opt(fref) --phase $opt(phase) --cycles $opt(cycles_a) \
        --detector [file join $dir detector.log] --settle-band $opt(settle_band) \
        --transistor-errors [file join $dir errors.txt] --t0 $tref_a --work [file join $dir model]]]
    dict for {key value} $model { dict set figures $key $value }
}
# run D, run B's twin in thermometer mode, gives that mode's jitter beside it
foreach {run jitter} {b dj_dither_ps d dj_therm_ps} {
    if {$run ni $opt(runs)} continue
    set tracked [measure_b run_$run $vdd $opt(fref) $opt(ratio) [expr {$integral / 65536.0}]]
    dict set figures $jitter [dict get $tracked dj_dither_ps]
    if {$run eq "b"} {
        dict set figures preset_error_units [dict get $tracked preset_error_units]
    }
    foreach key {edges applied_code code_word early_share tie_slope_ps} {
        dict set figures run_${run}_$key [dict get $tracked $key]
    }
}
if {"c" in $opt(runs)} {
    set c [measure_c run_c $vdd $opt(fref) $opt(ratio) $tref_c]
    dict set figures min_pulse_pct [dict get $c min_pulse_pct]
    foreach key {lock_cycle gate_cycle mode_cycle cycles} {
        dict set figures run_c_$key [dict get $c $key]
    }
}

puts [format "step_ps = %g" [expr {$::step * 1e12}]]
puts "klu = $::klu"
puts "band_preset = $band"
puts "coarse_preset = $coarse"
puts [format "static_preset = %.4f" $static]
puts [format "fine_preset = %.4f" [expr {$integral / 65536.0}]]
if {$opt(dithered) && $opt(offset)} {
    puts [format "dither_offset_units = %.4f" [dict get $dithered offset]]
    puts "static_long_units = [dict get $dithered static_units]"
    puts [format "static_long_ghz = %.6f" [expr {[dict get $dithered static_freq] * 1e-9}]]
}
if {$opt(dithered)} {
    foreach run [list $dlo $dhi] index {lo hi} {
        puts [format "dither_%s_input = %.4f" $index [dict get $run input]]
        puts [format "dither_%s_applied = %.4f" $index [dict get $run code]]
        puts [format "dither_%s_ghz = %.6f" $index [expr {[dict get $run freq] * 1e-9}]]
    }
}
puts "detector_offset_ps = [dict get $detector switch_offset_ps]"
puts "detector_window_ps = [dict get $detector window_ps]"
puts "detector_resolve_ps = [dict get $detector worst_resolve_ps]"
puts "devices = [count_devices $dir $stand]"
# shunt of the operating-point runs only, the least used
set used [lsort -real [lsearch -all -inline -not -exact $shunts 0]]
if {[llength $used] == 0} { set used 0 }
puts "op_shunt_ohm = [lindex $used 0]"
puts [format "char_cpu_s = %.1f" $char_cpu]
puts [format "detector_cpu_s = %.1f" [dict get $detector detector_cpu_s]]
puts [format "dither_cpu_s = %.1f" $dither_cpu]
if {$opt(dithered) && $opt(offset)} {
    puts [format "static_long_cpu_s = %.1f" [dict get $dithered static_cpu]]
}
puts [format "fb_start_cpu_s = %.1f" $start_cpu]
dict for {name value} $cpu {
    puts [format "%s_cpu_s = %.1f" $name $value]
}
puts [format "runs_wall_s = %.1f" $wall]
dict for {key value} $figures {
    puts "$key = $value"
}
exit 0
