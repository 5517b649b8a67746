#!/usr/bin/env tclsh
# mismatch bench: every clocked cell that passes or holds a level through a
# single device, with its clock and data drivers, and the reference-loss
# detector, under threshold offsets
#
# usage: tclsh scripts/mismatch_bench.tcl ?-corner NAME? ?-dir DIR? ?-jobs N? ?-samples N? ?-params LIST?

source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] tuning_decks.tcl]
source [file join [file dirname [info script]] loop_decks.tcl]
source [file join [file dirname [info script]] refloss_decks.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(jobs) 3
set opt(samples) 200
set opt(params) {}
parse_options mismatch_bench opt $argv
lassign [bench_setup mismatch $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::jobs $opt(jobs)

proc fail {message} {
    puts stderr "mismatch_bench: $message"
    exit 1
}

# every device of a sample draws DELVTRAND from a normal distribution of
# sigma vt_sigma/sqrt(nfin), 20 mV for one fin, each cell from its own seed
set seeds {phase 1 retime 2 retime_set 3 tspc 4 gate 5 loss 6}

# the fastest ring the loop uses is the top of the output range
set loop_ghz 4.8

# at 5 ps the phase deck's margins moved by 1.6 mV against 2 ps at slow_cold,
# at 60% of the cpu; at 10 ps the retiming deck's moved by 23 mV
set step 5e-12

# the loss detector's ramps take nanoseconds, and its trip times at 20 ps
# stayed within 0.1 ps of a 2 ps run at tt, at an eighth of the cpu
set cell_step {loss 20e-12}

# the loss detector holds each reference level for the longest time a 200 MHz
# reference with a duty of 0.48 to 0.52 can hold it
set loss_period 5e-9

# each sign-off corner takes the crossing at the other end of its temperature range
set crossing {tt {} ss slow_cold ff fast_hot}

proc mismatch_tool {args} {
    if {[catch {exec 2>@ stderr python3 [file join $::root tb mismatch.py] {*}$args} out]} {
        fail "mismatch.py [lindex $args 0] failed"
    }
    return [parse_figures $out]
}

# the ring at a code, with the slowest 10-90% edge of p1, p3 and outp as a
# share of its period
proc ring_at {name band coarse} {
    set codes "[code_lines c 7 [list $coarse] {0}][code_lines u 16 [list [expr {(1 << 7) - 1}]] {0}]"
    set d [ring_top "mismatch bench ring, band $band, coarse $coarse, fine 7" $band $codes]
    append d [ring_transient $name [lindex $::max_step $band] 1.5e-9 {v(outp) v(xdco.p1) v(xdco.p3)}]
    write_text $name.sp $d
    ngspice_launch $name
    ngspice_finish $name
    set result {}
    foreach node {outp xdco.p1 xdco.p3} {
        set edges [mismatch_tool ring --data $name.txt --clock v($node) --vdd $::point_vdd --t0 0.5e-9]
        if {$result eq "" || [dict get $edges fraction] > [dict get $result fraction]} { set result $edges }
    }
    return $result
}

# the search's top code gives the point's fastest ring, and a code near the
# loop's fastest output the edges that shape the phase trapezoids
proc run_point {point} {
    if {[catch {search_top_band $point} band]} { fail $band }
    set ring [ring_at ring $band 0]
    if {[catch {start_guess $point} guess]} { fail $guess }
    lassign $guess band4 coarse4
    set coarse [expr {max(0, $coarse4 - int(round(log($::loop_ghz / 4.0) / $::coarse_step)))}]
    set loop_ring [ring_at ring_loop $band4 $coarse]
    dict set ::rings $point [list $ring $loop_ring]
    set top_period [expr {[dict get $ring period_ps] * 1e-12}]
    set loop_period [expr {1e-9 / $::loop_ghz}]
    # the reference path at the point, whose ref_b edges shape the loss detector's reference
    ngspice_launch [refloss_deck loss_path 200e6]
    ngspice_finish loss_path
    if {[catch {parse_figures [refloss_tool figures --vdd $::point_vdd --run 200e6:loss_path.txt]} path]} {
        fail "loss detector's reference path: $path"
    }
    dict set ::loss_edges $point [dict get $path ref_edge_ps]

    set periods [dict create phase $loop_period gate $loop_period tspc $top_period \
        retime [expr {8 * $top_period}] retime_set [expr {8 * $top_period}] loss $::loss_period]
    set fractions [dict create phase [dict get $loop_ring fraction] gate [dict get $loop_ring fraction] \
        tspc [dict get $ring fraction] retime [dict get $ring fraction] retime_set [dict get $ring fraction] \
        loss [expr {[dict get $path ref_edge_ps] * 1e-12 / $::loss_period}]]

    set names {}
    dict for {cell seed} $::seeds {
        set step [expr {[dict exists $::cell_step $cell] ? [dict get $::cell_step $cell] : $::step}]
        set figures [mismatch_tool deck --cell $cell --samples $::opt(samples) --seed $seed \
            --period [dict get $periods $cell] --fraction [dict get $fractions $cell] --step $step \
            --cells cells.spice --out $cell.sp --plan $cell.json]
        dict set ::devices $point $cell [dict get $figures sample_devices]
        lappend names $cell
    }
    # the loss deck is the longest, so it starts first
    set names [concat loss [lsearch -all -inline -not -exact $names loss]]
    foreach name $names { ngspice_launch $name }
    foreach name $names {
        ngspice_finish $name
        dict set ::cell_cpu $point $name [process_cpu $name]
    }

    set result {}
    foreach cell $names {
        set figures [mismatch_tool judge --data $cell.txt --plan $cell.json --vdd $::point_vdd]
        puts stderr "mismatch_bench: $point $cell: least margin at [dict get $figures worst_event]"
        dict set result $cell $figures
    }
    return $result
}

set points [list $corner]
if {[dict exists $crossing $corner] && [dict get $crossing $corner] ne ""} {
    lappend points [dict get $crossing $corner]
}

set results {}
set devices {}
set rings {}
set loss_edges {}
set cell_cpu {}
foreach point $points {
    if {$point ne $corner} {
        set sub [file join $dir $point]
        file mkdir $sub
        write_header $sub $point {}
        file copy -force [file join $dir cells.spice] [file join $sub cells.spice]
    }
    set header [file join $dir [expr {$point eq $corner ? "" : $point}] header.spice]
    if {![regexp -line {^\.param\s+vt_sigma\s*=\s*(\S+)\s*$} [read_text $header] -> sigma]} {
        fail "no vt_sigma in $header"
    }
    if {$point eq $corner} { set vt_sigma $sigma }
    if {$sigma != $vt_sigma} { fail "$point draws a vt_sigma of $sigma against $vt_sigma at $corner" }
}
foreach point $points {
    if {$point eq $corner} {
        set ::point_vdd $vdd
        cd $dir
    } else {
        set ::point_vdd [dict get [corner_get $point] vdd]
        cd [file join $dir $point]
    }
    dict set results $point [run_point $point]
}
cd $dir

# the rows take the worst point and cell; the figures of each come after
set failures 0
set worst {}
dict for {point result} $results {
    dict for {cell figures} $result {
        incr failures [dict get $figures failures]
        set sigma [dict get $figures margin_sigma]
        if {$worst eq "" || $sigma < [lindex $worst 0]} { set worst [list $sigma $point $cell] }
    }
}
puts "failures = $failures"
puts [format "margin_sigma = %.3f" [lindex $worst 0]]
puts stderr "mismatch_bench: least margin at [lindex $worst 1] in [lindex $worst 2]"
puts "samples = $opt(samples)"
puts [format "vt_sigma_mv = %.1f" [expr {1000 * $vt_sigma}]]
dict for {cell count} [dict get $devices $corner] {
    puts "${cell}_devices = $count"
}
dict for {point result} $results {
    set suffix [expr {$point eq $corner ? "" : "_$point"}]
    lassign [dict get $rings $point] ring loop_ring
    puts [format "top_ring_ghz%s = %.4f" $suffix [dict get $ring freq_ghz]]
    puts [format "edge_fraction%s = %.4f" $suffix [dict get $ring fraction]]
    puts [format "loop_ring_ghz%s = %.4f" $suffix [dict get $loop_ring freq_ghz]]
    puts [format "loop_edge_fraction%s = %.4f" $suffix [dict get $loop_ring fraction]]
    dict for {cell figures} $result {
        puts "${cell}_failures$suffix = [dict get $figures failures]"
        puts [format "%s_sigma%s = %.3f" $cell $suffix [dict get $figures margin_sigma]]
        if {$cell eq "loss"} {
            puts [format "loss_margin_ns%s = %.3f" $suffix [dict get $figures margin_mean_ns]]
            puts [format "loss_spread_ns%s = %.4f" $suffix [dict get $figures margin_spread_ns]]
            foreach level {low high} {
                puts [format "loss_trip_%s_mean_ns%s = %.3f" $level $suffix [dict get $figures trip_${level}_mean_ns]]
                puts [format "loss_trip_%s_spread_ns%s = %.4f" $level $suffix [dict get $figures trip_${level}_spread_ns]]
            }
            puts [format "loss_ref_edge_ps%s = %.2f" $suffix [dict get $loss_edges $point]]
            puts [format "loss_cpu_s%s = %.1f" $suffix [dict get $cell_cpu $point loss]]
            continue
        }
        puts [format "%s_margin_mv%s = %.1f" $cell $suffix [dict get $figures margin_mean_mv]]
        puts [format "%s_spread_mv%s = %.2f" $cell $suffix [dict get $figures margin_spread_mv]]
    }
}
puts [format "cpu_s = %.1f" $::cpu]
exit 0
