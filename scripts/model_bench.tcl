#!/usr/bin/env tclsh
# model bench: block benches at the corner for the phase-domain model's
# parameters, then the model with the RTL around it
#
# usage: tclsh scripts/model_bench.tcl ?-corner NAME? ?-dir DIR? ?-jobs N?
# under signoff the corner, run folder, header and netlist come from SIGNOFF_*

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] tuning_decks.tcl]
source [file join [file dirname [info script]] model_noise.tcl]
source [file join [file dirname [info script]] refloss_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(jobs) 4
set opt(params) {}
parse_options model_bench opt $argv
lassign [bench_setup model $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::jobs $opt(jobs)
set ::cpu_total 0.0

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

set tuning_names [tuning_table_decks]

# fine unit against the thresholds of its gate and hold, at 4 GHz and
# mid-rail: the unit on np as netlisted, every device of it offset by -3, 0
# and +3 sigma together
proc unit_lines {} {
    set body [dict get [subckts_of [read_text cells.spice]] fine_unit_high]
    set lines {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [string index [lindex $fields 0] 0] in {* .}} continue
        set rename {node np u u0 ub ub0 pl pl0}
        set nets [lmap field [lrange $fields 1 end] {
            expr {[dict exists $rename $field] ? [dict get $rename $field] : $field}
        }]
        lappend lines [join [concat [lindex $fields 0] $nets]]
    }
    set devices [llength [lsearch -all -regexp $lines {^[Nn]}]]
    if {[llength $lines] != 5 || $devices != 3} {
        fail "fine_unit_high: not two capacitors, a transmission gate and a hold"
    }
    return $lines
}

# a cell netlisted with its parent comes again on its own; ngspice keeps the
# first definition, so a repeat must match it
proc subckts_of {text} {
    set result {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} {
            set name [string tolower $n]
            set body ""
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line] && $name ne ""} {
            if {[dict exists $result $name] && [dict get $result $name] ne $body} {
                fail "subcircuit $name is defined twice, differently"
            }
            if {![dict exists $result $name]} { dict set result $name $body }
            set name {}
            continue
        }
        if {$name ne ""} { append body "$line\n" }
    }
    return $result
}

set d "fine unit admittance against switch threshold\n.include header.spice\n"
append d ".param shift=0 gate=vdd\nvn np 0 dc {vdd/2} ac 1\nvdd vdd 0 {vdd}\nvu u0 0 {gate}\nvub ub0 0 {vdd-gate}\n"
foreach line [unit_lines] {
    set line [regsub {\s+m=1\s*$} [string map {vss 0} $line] {}]
    if {[string match -nocase n* $line]} { append line " delvtrand={shift*vt_sigma}" }
    append d "$line\n"
}
append d ".control\n"
foreach {shift gate} {-3 vdd 0 vdd 3 vdd 0 0} {
    append d "alterparam shift = $shift\nalterparam gate = $gate\nreset\n"
    append d "ac lin 1 4e9 4e9\nlet ceff = -imag(i(vn))/(2*pi*4e9)\necho \"unit_load \$&ceff\"\n"
}
append d ".endc\n.end\n"
write_text unit.sp $d
lappend ::log_only unit

# the decks as a pool, in four waves: every deck that needs nothing, then
# those that need the tuning table or the trip points, then the ring's start
# at the 4 GHz point, then the kicks and bias points that its record places
run_all [concat $tuning_names [detector_deck] unit [ref_trip_deck $vdd] [refloss_deck ref_loss 300e6]]
measure_tuning $tuning_names $vdd
set tuning_cpu [cpu_of $tuning_names]
set detector_cpu [cpu_of detector]

# trip and clear times of the reference-loss detector, nominal, for the model's flag
if {[catch {refloss_tool params --vdd $vdd --run 300e6:ref_loss.txt --out ref_loss.json} out]} { fail $out }
set ref_loss_cpu [cpu_of ref_loss]

run_all [concat [step_deck] [ref_path_decks $vdd]]
measure_step $vdd
set tuning_cpu [expr {$tuning_cpu + [cpu_of step]}]

set loads [lmap {- value} [regexp -all -inline {unit_load ([-0-9.eE+]+)} [read_text unit.log]] { set value }]
if {[llength $loads] != 4} { fail "unit.log holds [llength $loads] unit loads, not 4" }
lassign $loads unit(unit_on_low_f) unit(unit_on_f) unit(unit_on_high_f) unit(unit_off_f)
set step [expr {$unit(unit_on_f) - $unit(unit_off_f)}]
if {$step <= 0} { fail "the fine unit adds no load when on" }
# one-fin devices, so each threshold sigma is vt_sigma itself, here shifted
# together, which bounds the unit's spread from above
set unit_sigma [expr {abs($unit(unit_on_high_f) - $unit(unit_on_low_f)) / 6.0 / $step}]
write_text unit.json "{\"unit_sigma\": $unit_sigma, \"unit_on_f\": $unit(unit_on_f), \"unit_off_f\": $unit(unit_off_f)}\n"

# device noise at the 4 GHz point and along the reference path
set lock [lock_point $corner]
lassign [lock_codes $lock] band_4g code_4g units
run_all [ring_start_deck $band_4g $code_4g $units]
set ring_names [ring_decks $band_4g $code_4g $units $vdd]
run_all $ring_names
set noise_cpu [ring_result $band_4g $code_4g $units $vdd $ring_names]
set noise_cpu [expr {$noise_cpu + [ref_path_result $vdd]}]

# the model
set extra {}
foreach key {ring_noise reference_noise unit ref_loss} {
    lappend extra --json $key=$key.json
}
exec 2>@ stderr python3 [file join $::root model bench.py] params --corner $corner \
    --tuning tuning.txt --detector detector.log {*}$extra --out params.json
set t0 [clock milliseconds]
if {[catch {exec 2>@ stderr python3 [file join $::root model bench.py] run --params params.json --work [pwd]} out]} {
    fail "model run failed"
}
set model_wall [expr {([clock milliseconds] - $t0) / 1000.0}]

puts [format "tuning_cpu_s = %.1f" $tuning_cpu]
puts [format "detector_cpu_s = %.1f" $detector_cpu]
puts [format "ref_loss_cpu_s = %.1f" $ref_loss_cpu]
puts [format "noise_cpu_s = %.1f" $noise_cpu]
puts [format "model_wall_s = %.1f" $model_wall]
puts [format "unit_sigma_pct = %.4g" [expr {100.0 * $unit_sigma}]]
dict for {key value} $lock { puts "$key = $value" }
puts $out
exit 0
