#!/usr/bin/env tclsh
# the model's ring noise estimate against one transient of the free-running
# ring with seeded noise sources sized from the same .noise
#
# usage: tclsh scripts/ring_noise_bench.tcl ?-corner NAME? ?-dir DIR? ?-jobs N? ?-stop S? ?-seed N?

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] tuning_decks.tcl]
source [file join [file dirname [info script]] model_noise.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(jobs) 4
set opt(stop) 400e-9
set opt(seed) 1
parse_options ring_noise_bench opt $argv
lassign [bench_setup ring_noise $opt(corner) $opt(dir)] corner dir vdd
set ::jobs $opt(jobs)

# the settings of the check live in one array, apart from the globals of the
# deck libraries (tuning_decks.tcl has its own settle and window)
#
# white samples 5 ps apart stay flat to well past the isf's harmonics; flicker
# drawn every 100 ps and cut at f0/8, so that none of it reaches the isf's
# first harmonic and it converts to phase only by the cycle average, as in
# the estimate
set check(white_step) 5e-12
set check(flicker_step) 100e-12
set check(flicker_cut) 0.125
# flicker is scaled up by 10 in amplitude and the fit divides it out: at its
# own level its corner lies near 1 MHz, below what a run this long resolves
set check(boost) 10
# the off plates of the banks settle over the first nanoseconds
set check(settle) 5e-9
# the ring's own supply, apart from the output loads
set check(supply) i(vsupply_dco)
set check(limit_db) 3.0

proc fail {message} {
    puts stderr "ring_noise_bench: $message"
    exit 1
}

# the 4 GHz point, as the model bench finds it
set tuning_names [tuning_table_decks]
run_all [concat $tuning_names [detector_deck]]
measure_tuning $tuning_names $vdd
run_all [step_deck]
measure_step $vdd
lassign [lock_codes [lock_point $corner]] band coarse units
set lock_cpu [cpu_of [concat $tuning_names detector step]]

# the estimate from kicks and .noise at the bias points
run_all [ring_start_deck $band $coarse $units]
set names [ring_decks $band $coarse $units $vdd]
run_all $names
set estimate_cpu [ring_result $band $coarse $units $vdd $names]

# the seeded transient
set nets [join [lmap node $::ring_nodes { format %s=%s $node [ring_net $node] }] ,]
set sources [noise_tool sources --start ring_start.txt --estimate ring_noise.json --nets $nets --vdd $vdd \
    --stop $opt(stop) --seed $opt(seed) --white-step $check(white_step) --flicker-step $check(flicker_step) \
    --flicker-cut-fraction $check(flicker_cut) --boost $check(boost) --out ring_sources.sp]
set deck [ring_probe_deck "[ring_title $band $coarse $units], seeded noise sources" $band $coarse $units]
if {[regsub { vdd 0 dco_probe\n} $deck " vdd_dco 0 dco_probe\nvsupply_dco vdd vdd_dco 0\n" deck] != 1} {
    fail "dco_probe instance not found in the ring deck"
}
append deck ".include ring_sources.sp\n"
append deck [ring_tran ring_noisy $opt(stop) [list v(outp) $check(supply)]]
write_text ring_noisy.sp $deck
run_all ring_noisy
set transient_cpu [process_cpu ring_noisy]

set out [noise_tool transient --record ring_noisy.txt --estimate ring_noise.json --vdd $vdd \
    --settle $check(settle) --stop $opt(stop) --boost $check(boost) --flicker-cut-fraction $check(flicker_cut) \
    --supply $check(supply) --cpu $transient_cpu --out ring_check.json]
set figures [parse_figures $out]
puts "band = $band"
puts "coarse = $coarse"
puts "fine = $units"
puts $sources
puts $out
puts [format "lock_point_cpu_s = %.1f" $lock_cpu]
puts [format "estimate_cpu_s = %.1f" $estimate_cpu]
puts [format "transient_cpu_s = %.1f" $transient_cpu]

foreach offset {1mhz 10mhz} {
    set difference [dict get $figures difference_${offset}_db]
    if {abs($difference) > $check(limit_db)} {
        fail "estimate and transient differ by $difference dB at $offset"
    }
}
exit 0
