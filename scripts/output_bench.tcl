#!/usr/bin/env tclsh
# output bench: pre-buffers, clock gates and output buffer on the transistor
# dco near 4 GHz, into the spine load
#
# usage: tclsh scripts/output_bench.tcl ?-corner NAME? ?-dir DIR? ?-jobs N? ?-params LIST?

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] tuning_decks.tcl]
source [file join [file dirname [info script]] loop_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(jobs) 3
set opt(params) {}
parse_options output_bench opt $argv
lassign [bench_setup output $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::jobs $opt(jobs)
set ::dir $dir

set target_ghz 4.0
set fine 7
set seeds 20
set phases 8
set enable_edge 15e-12

# the ring starts from its preset state and settles within a cycle, and the
# output path within 100 ps
set frequency_stop 1.25e-9
set settle 0.5e-9
set seed_stop 1.5e-9

proc fail {message} {
    puts stderr "output_bench: $message"
    exit 1
}

# every device draws DELVTRAND from a normal distribution of sigma
# vt_sigma/sqrt(nfin), vt_sigma being the corner's parameter (0.020 V)
if {![regexp -line {^\.param\s+vt_sigma\s*=\s*(\S+)\s*$} [read_text header.spice] -> vt_sigma]} {
    fail "no vt_sigma in header.spice"
}

proc output_tool {args} {
    if {[catch {exec 2>@ stderr python3 [file join $::root tb output.py] {*}$args} out]} {
        fail "output.py [lindex $args 0] failed"
    }
    return [parse_figures $out]
}

# ring at a fixed code with the output path and the spine load, and the
# enable driven like the logic's out_en through its output resistance
proc write_deck {name band coarse enable stop seed} {
    set codes "[code_lines c 7 [list $coarse] {0}][code_lines u 16 [list [expr {(1 << $::fine) - 1}]] {0}]"
    set d [ring_top "output bench $name, band $band, coarse $coarse, fine $::fine" $band $codes]
    append d "ven sen 0 $enable\nren sen en 1k\n"
    append d "xg bufp bufn en gp gn vdd 0 clk_gate\n"
    append d "xob gp gn clk_out vdd 0 out_buf\n"
    foreach net {en gp gn clk_out} {
        append d "cw_$net $net 0 {cwire*cap_scale}\n"
    }
    append d "c_spine clk_out 0 {20f*cap_scale}\n"
    append d ".ic v(xdco.p1)={vdd} v(xdco.n1)=0 v(xdco.p2)={vdd} v(xdco.n2)=0\n"
    append d ".ic v(xdco.p3)={vdd} v(xdco.n3)=0 v(outp)={vdd} v(outn)=0\n"
    append d ".options method=trap\n[transient_options]"
    append d ".tran 1p [format %.6e $stop] 0 1p uic\n.save v(outp) v(en) v(clk_out)\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt v(outp) v(en) v(clk_out)\nrusage time\n.endc\n.end\n"
    write_text ${name}_top.sp $d

    set flags [list --deck ${name}_top.sp --library cells.spice --library [file join $::root spice dco.sp] --out $name.sp]
    if {$seed ne ""} { lappend flags --seed $seed }
    set figures [output_tool flatten {*}$flags]
    set ::devices [dict get $figures devices]
    dict set ::stops $name $stop
}

set stops {}

proc run_decks {names} {
    foreach name $names { ngspice_launch $name }
    foreach name $names {
        ngspice_finish $name
        if {![file exists $name.txt]} { fail "$name.sp wrote no $name.txt" }
    }
}

proc cpu_estimate {names} {
    set ps 0.0
    foreach name $names { set ps [expr {$ps + [dict get $::stops $name] * 1e12}] }
    return [expr {28e-6 * $::devices * $ps}]
}

proc frequency_at {band coarse} {
    set name freq_b${band}_c$coarse
    write_deck $name $band $coarse 0 $::frequency_stop {}
    run_decks $name
    return [dict get [output_tool frequency --data $name.txt --clock v(outp) --vth [expr {$::vdd / 2}] --t0 0.25e-9] freq_ghz]
}

# band and coarse code near 4 GHz
if {[catch {start_guess $corner} guess]} { fail "no band and coarse guess for corner $corner" }
lassign $guess band coarse
set freq [frequency_at $band $coarse]
puts stderr [format "output_bench: band %d coarse %d at %.4f GHz" $band $coarse $freq]
if {abs($freq / $target_ghz - 1) > 0.01} {
    set moved [expr {$coarse + int(round(log($freq / $target_ghz) / $coarse_step))}]
    set moved [expr {min(127, max(0, $moved))}]
    if {$moved != $coarse} {
        set second [frequency_at $band $moved]
        puts stderr [format "output_bench: band %d coarse %d at %.4f GHz" $band $moved $second]
        if {abs($second / $target_ghz - 1) < abs($freq / $target_ghz - 1)} {
            set coarse $moved
            set freq $second
        }
    }
}
if {abs($freq / $target_ghz - 1) > 0.03} {
    fail [format "band %d coarse %d runs at %.3f GHz, more than 3%% from %.1f GHz" $band $coarse $freq $target_ghz]
}
set period [expr {1e-9 / $freq}]

# two on and off pairs in each sweep run, and every run starts from the same
# preset state, so the eight runs place sixteen enable and sixteen disable
# edges at even steps across the period
set sweep {}
for {set k 0} {$k < $phases} {incr k} {
    set on1 [expr {$settle + $k * $period / $phases}]
    set off1 [expr {$on1 + 2.5 * $period}]
    set on2 [expr {$on1 + (5.0 + 0.5 / $phases) * $period}]
    set off2 [expr {$on2 + 2.5 * $period}]
    set points "0 0"
    foreach {from to} [list $on1 $off1 $on2 $off2] {
        append points [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" \
            $from [expr {$from + $enable_edge}] $to [expr {$to + $enable_edge}]]
    }
    # the gate can close three periods after the enable falls (ff with doubled
    # wire loads), and a pulse cut by the end of the record reads as a runt
    set name sweep_$k
    write_deck $name $band $coarse "pwl($points)" [expr {$off2 + 4 * $period}] {}
    lappend sweep $name
}

# seeds with the output enabled throughout
set mismatch {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set name seed_$seed
    write_deck $name $band $coarse "{vdd}" $seed_stop $seed
    lappend mismatch $name
}

puts stderr [format "output_bench: %d devices, about %.0f s of cpu planned" $devices [cpu_estimate [concat $sweep $mismatch]]]
run_decks [concat $sweep $mismatch]

set gate_flags [list --clock v(outp) --enable v(en) --signal v(clk_out) --vdd $vdd --t0 [expr {$settle - 0.05e-9}] --phases [expr {2 * $phases}]]
foreach name $sweep { lappend gate_flags --data $name.txt }
set gate [output_tool gate {*}$gate_flags]
puts stderr "output_bench: sweep $gate"

set duty_flags [list --signal v(clk_out) --vth [expr {$vdd / 2}] --t0 $settle]
foreach name $mismatch { lappend duty_flags --data $name.txt }
set duty [output_tool duty {*}$duty_flags]
puts stderr "output_bench: seeds $duty"

puts [format "min_pulse_pct = %.3f" [dict get $gate min_pulse_pct]]
puts [format "duty_min_pct = %.3f" [dict get $duty duty_min_pct]]
puts [format "duty_max_pct = %.3f" [dict get $duty duty_max_pct]]
puts [format "vt_sigma_mv = %.1f" [expr {1000 * $vt_sigma}]]
puts [format "freq_ghz = %.4f" [dict get $gate freq_ghz]]
puts [format "cpu_s = %.1f" $cpu]
exit 0
