# device noise of the ring and the reference path for the phase-domain model

set ring_nodes {p1 n1 p2 n2 p3 n3 outp outn}
set kicked_nodes {p1 p2}
set kick_count 16
set kick_spacing 3
# about 1.5% of C*vdd at p1 (28 fF at mid-rail at tt); half the charge moved
# the isf of p1 by 1.4% rms at tt, so the kicks are small enough to be linear
set kick_charge 0.3e-15
set kick_ramp 1e-12
set kick_top 1e-12
set ring_step 1e-12
set kick_settle 1.25e-9
set start_length 2.5e-9
set bias_count 16
set noise_sweep {dec 10 1e3 1e9}
set stage_sweep {dec 10 1e3 1e12}
set ref_step 0.5e-12
set ref_period 4e-9
# the stage decks' operating point from a 3 ns transient at 1 ps steps:
# newton and gmin stepping fail at ff, and ngspice's own transient fallback
# (100 ns steps) stops on timestep too small
set ref_optran "optran 0 0 0 1p 3n 0"

proc noise_tool {args} {
    set script [file join $::root model ring_noise.py]
    if {[catch {exec 2>@ stderr python3 $script {*}$args} out]} {
        error "model_noise: ring_noise.py [lindex $args 0] failed"
    }
    return $out
}

# tuning table: fine codes 1 and 13 at five coarse codes in every band
proc tuning_table_decks {} {
    set names {}
    for {set band 0} {$band < 4} {incr band} {
        foreach fine {1 13} {
            set name tune_b${band}_f$fine
            run_deck $name $band [lmap code {127 96 64 32 0} { list $code $fine }]
            lappend names $name
        }
    }
    return $names
}

# detector offset and resolving time
proc detector_deck {} {
    set text [read_text [file join $::root tb cells bbpd_sweep.sp]]
    write_text detector.sp [string map [list {$ROOT} $::root] $text]
    lappend ::log_only detector
    return detector
}

# the search's 4 GHz point from the tuning table, as the model takes it
proc lock_point {corner} {
    set out [exec 2>@ stderr python3 [file join $::root model bench.py] params \
        --corner $corner --tuning tuning.txt --detector detector.log --out params.json]
    return [parse_figures $out]
}

# band, coarse code and the whole fine code nearest the lock point
proc lock_codes {lock} {
    set units [expr {int(round([dict get $lock fine_4g]))}]
    return [list [dict get $lock band_4g] [dict get $lock code_4g] [expr {min(13, max(1, $units))}]]
}

proc ring_net {node} {
    return [expr {$node in {outp outn} ? $node : "ring_$node"}]
}

# a copy of a subckt with internal nets added as leading ports
proc probe_subckt {text name probe nets} {
    if {![regexp -nocase -indices "(?n)^\\.subckt\\s+$name\\s" $text where]} {
        error "model_noise: no .subckt $name"
    }
    set start [lindex $where 0]
    if {![regexp -nocase -indices -start $start {(?n)^\.ends\M[^\n]*} $text end]} {
        error "model_noise: no .ends after .subckt $name"
    }
    set body [string range $text [lindex $where 1] [lindex $end 1]]
    return ".subckt $probe $nets $body\n"
}

# the dco bench's ring with p1 to n3 brought out for kick and hold sources
proc ring_probe_deck {title band coarse units} {
    set codes [code_lines c 7 [list $coarse] {0}]
    append codes [code_lines u 16 [list [expr {(1 << $units) - 1}]] {0}]
    set deck [ring_top $title $band $codes]
    set inner [lrange $::ring_nodes 0 5]
    set nets [lmap node $inner { ring_net $node }]
    if {[regsub {\nxdco ([^\n]*) dco\n} $deck "\nxdco $nets \\1 dco_probe\n" deck] != 1} {
        error "model_noise: dco instance not found in ring_top"
    }
    write_text dco_probe.sp [probe_subckt [read_text [file join $::root spice dco.sp]] dco dco_probe $inner]
    append deck ".include dco_probe.sp\n"
    return $deck
}

proc ring_ic {} {
    set levels {p1 1 n1 0 p2 1 n2 0 p3 1 n3 0 outp 1 outn 0}
    set d ".ic"
    foreach {node level} $levels {
        append d " v([ring_net $node])=[expr {$level ? "{vdd}" : "0"}]"
    }
    return "$d\n"
}

proc ring_tran {name stop saves} {
    set step $::ring_step
    set d [ring_ic]
    append d [transient_options]
    append d ".tran $step [format %.6e $stop] 0 $step uic\n"
    append d ".save [join $saves]\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata $name.txt [join $saves]\nrusage time\n.endc\n.end\n"
    return $d
}

# trapezoid current pulses, each of the given charge, into a node
proc kick_source {node centres charge} {
    set amplitude [expr {$charge / ($::kick_ramp + $::kick_top)}]
    set half [expr {0.5 * $::kick_top + $::kick_ramp}]
    set points "0 0"
    foreach centre $centres {
        set t0 [expr {$centre - $half}]
        set t1 [expr {$t0 + $::kick_ramp}]
        set t2 [expr {$t1 + $::kick_top}]
        set t3 [expr {$t2 + $::kick_ramp}]
        append points [format "\n+ %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" $t0 $t1 $amplitude $t2 $amplitude $t3]
    }
    # current flows from ground through the source into the node, so a kick adds charge
    return "ikick_$node 0 [ring_net $node] pwl($points)\n"
}

proc cpu_of {names} {
    set total 0.0
    foreach name $names {
        set total [expr {$total + [process_cpu $name]}]
    }
    return $total
}

proc ring_title {band coarse units} {
    if {$units < 1 || $units > 13} { error "model_noise: fine code $units outside 1 to 13" }
    return "ring noise, band $band coarse $coarse fine $units"
}

# free-running start for the period and the bias points
proc ring_start_deck {band coarse units} {
    set saves [lmap node $::ring_nodes { format "v(%s)" [ring_net $node] }]
    write_text ring_start.sp "[ring_probe_deck [ring_title $band $coarse $units] $band $coarse $units][ring_tran ring_start $::start_length $saves]"
    return ring_start
}

# kick, free and bias-point decks from the start deck's record
proc ring_decks {band coarse units vdd} {
    set title [ring_title $band $coarse $units]
    set plan [parse_figures [noise_tool plan ring_start.txt --vdd $vdd --points $::bias_count \
        --nodes [join $::ring_nodes ,] --out ring_bias.txt]]
    set period [dict get $plan period]
    set edge [dict get $plan edge]

    # kicks one cycle fraction apart in phase and kick_spacing cycles apart in
    # time, the first after the ring has settled; every run repeats the start
    # from the same .ic, so the unkicked run is the reference of both kick runs
    set first [expr {$edge + ceil(($::kick_settle - $edge) / $period) * $period}]
    set pitch [expr {($::kick_spacing + 1.0 / $::kick_count) * $period}]
    set centres {}
    for {set k 0} {$k < $::kick_count} {incr k} { lappend centres [expr {$first + $k * $pitch}] }
    set stop [expr {$first + $::kick_count * $pitch + 0.25 * $period}]
    set half [expr {0.5 * $::kick_top + $::kick_ramp}]
    set kicks "node start_s centre_s charge_c\n"
    foreach node $::kicked_nodes {
        foreach centre $centres {
            append kicks [format "%s %.9e %.9e %.6e\n" $node [expr {$centre - $half}] $centre $::kick_charge]
        }
    }
    write_text ring_kicks.txt $kicks

    set deck [ring_probe_deck $title $band $coarse $units]
    write_text ring_free.sp "$deck[ring_tran ring_free $stop {v(outp)}]"
    set names {ring_free}
    foreach node $::kicked_nodes {
        write_text ring_kick_$node.sp "$deck[kick_source $node $centres $::kick_charge][ring_tran ring_kick_$node $stop {v(outp)}]"
        lappend names ring_kick_$node
    }

    # short-circuit noise current into the held ring nodes at each bias point
    set bias [noise_bias ring_bias.txt]
    set split [expr {($::bias_count + 1) / 2}]
    set groups [list [lrange $bias 0 [expr {$split - 1}]] [lrange $bias $split end]]
    foreach group $groups index {a b} {
        write_text ring_op_$index.sp [noise_deck $title $band $coarse $units $group ring_op_$index]
        file delete ring_op_$index.txt
        lappend names ring_op_$index
    }
    return $names
}

proc ring_result {band coarse units vdd names} {
    set kicked {}
    foreach node $::kicked_nodes { lappend kicked $node=ring_kick_$node.txt }
    set cpu [cpu_of [concat ring_start $names]]
    noise_tool ring --free ring_free.txt --kicks ring_kicks.txt \
        --kicked {*}$kicked --bias ring_bias.txt --noise ring_op_a.txt ring_op_b.txt \
        --vdd $vdd --band $band --coarse $coarse --fine $units --cpu $cpu --out ring_noise.json
    return $cpu
}

# bias points as lists of index, phase and node voltages
proc noise_bias {path} {
    set rows {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        lappend rows $line
    }
    if {[llength $rows] != $::bias_count} { error "model_noise: $path holds [llength $rows] bias points" }
    return $rows
}

# every ring node held by a source, the kicked nodes' source currents sensed
# by a noiseless ccvs of 1 ohm; the sparse solver, because klu breaks .noise.
# each noise analysis solves its own operating point, which takes most of the
# time here, so only the kicked nodes are taken and the others follow by the
# ring's symmetry as their isf does.
# the operating point comes from a 2 ns transient at 10 ps steps: newton, gmin
# and source stepping fail at some bias points and ngspice then falls back to
# its own 10 us transient, which takes minutes; at two bias points where both
# converge the noise fits agree within 1e-5
proc noise_deck {title band coarse units bias name} {
    set d [ring_probe_deck "$title, bias points" $band $coarse $units]
    foreach node $::ring_nodes {
        append d "vhold_$node [ring_net $node] 0 dc 0\n"
    }
    foreach node $::kicked_nodes {
        append d "hsense_$node sense_$node 0 vhold_$node 1\n"
    }
    append d "vnoise_in noise_in 0 dc 0 ac 1\n"
    append d ".options sparse\n.control\noptran 0 0 0 10p 2n 0\n"
    append d "set wr_vecnames\nset appendwrite\noption numdgt=12\n"
    foreach row $bias {
        set voltages [lrange $row 2 end]
        foreach node $::ring_nodes value $voltages {
            append d "alter vhold_$node dc = $value\n"
        }
        foreach node $::kicked_nodes {
            append d "noise v(sense_$node) vnoise_in $::noise_sweep\n"
            append d "setplot previous\nwrdata $name.txt onoise_spectrum\n"
        }
    }
    append d "rusage time\n.endc\n.end\n"
    return $d
}

# reference path: the two inverters of ref_buf and the two ahead of the
# detector's latch, each with its input held and its real load
set ref_sets {
    ref_buf_1 in_a mid_a mid fall
    ref_buf_2 mid_b out_b clk rise
    bbpd_fb_1 fb_c fbb_c fbb fall
    bbpd_fb_2 fbb_d fbd_d fbd rise
}

proc divider_output_stage {input output} {
    set lines {}
    foreach line [split [read_text [file join $::root spice div16.sp]] \n] {
        if {[regexp {^(Nd16_\w+)\s+div16\s+qb4\s+(\w+)\s+(\w+)\s+(.*)$} $line -> name supply bulk rest]} {
            set supply [string map {vss 0} $supply]
            set bulk [string map {vss 0} $bulk]
            lappend lines "$name $output $input $supply $bulk $rest"
        }
    }
    if {[llength $lines] != 2} { error "model_noise: div16 output inverter not found" }
    return [join $lines \n]
}

proc ref_probes {} {
    set cells [read_text cells.spice]
    set d [probe_subckt $cells ref_buf ref_buf_probe mid]
    append d [probe_subckt $cells bbpd bbpd_probe {fbb fbd}]
    write_text ref_probes.sp $d
    return ".include ref_probes.sp\n"
}

# the four stages side by side, inputs held at the given voltages
proc ref_stage_deck {title held {ac ""}} {
    set d "$title\n.include header.spice\n.include cells.spice\n[ref_probes]"
    append d "vdd vdd 0 {vdd}\n"
    foreach {stage input output net edge} $::ref_sets value $held {
        append d "vhold_$stage $input 0 dc $value $ac\n"
    }
    foreach net {fb_a in_b fb_b clk_c clk_d fb_d} { append d "vlow_$net $net 0 0\n" }
    append d "xrb_a mid_a in_a out_a vdd 0 ref_buf_probe\n"
    append d "xpd_a fbb_a fbd_a out_a fb_a early_a late_a vdd 0 bbpd_probe\n"
    # the loss detector loads ref_b with gate capacitance alone, so only the
    # noise deck carries it; with it, the trip points' DC sweep at ff found
    # no point on the bbpd's fb stage
    if {$ac ne ""} { append d "xloss_a out_a lost_a vdd 0 ref_loss\n" }
    append d "xrb_b mid_b in_b out_b vdd 0 ref_buf_probe\n"
    append d "xpd_b fbb_b fbd_b out_b fb_b early_b late_b vdd 0 bbpd_probe\n"
    if {$ac ne ""} { append d "xloss_b out_b lost_b vdd 0 ref_loss\n" }
    append d "xpd_c fbb_c fbd_c clk_c fb_c early_c late_c vdd 0 bbpd_probe\n"
    append d "xpd_d fbb_d fbd_d clk_d fb_d early_d late_d vdd 0 bbpd_probe\n"
    foreach net {in_a out_a out_b fb_c fb_d} { append d "cw_$net $net 0 {cwire*cap_scale}\n" }
    if {$ac ne ""} { append d "cw_lost_a lost_a 0 {cwire*cap_scale}\ncw_lost_b lost_b 0 {cwire*cap_scale}\n" }
    return $d
}

# trip points from a dc sweep of every stage's input
proc ref_trip_deck {vdd} {
    set deck [ref_stage_deck "reference path, trip points" [lrepeat 4 0]]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nset appendwrite\noption numdgt=12\n"
    foreach {stage input output net edge} $::ref_sets {
        append deck "dc vhold_$stage [expr {0.3 * $vdd}] [expr {0.7 * $vdd}] 1m\nwrdata ref_trip.txt v($input) v($output)\n"
    }
    append deck "rusage time\n.endc\n.end\n"
    write_text ref_trip.sp $deck
    file delete ref_trip.txt
    return ref_trip
}

proc ref_path_decks {vdd} {
    set trips [noise_tool trip ref_trip.txt]
    if {[llength $trips] != 4} { error "model_noise: [llength $trips] trip points, expected 4" }

    # output noise of every stage at its trip point, and the edges of the
    # path from a 250 MHz reference through 50 ohm; fb comes from the
    # divider's output inverter, its input stepped with the reference so that
    # fb rises with the detector clock as in lock
    set deck [ref_stage_deck "reference path, noise at the trip points" $trips "ac 1"]
    append deck ".options sparse\n.control\n$::ref_optran\nset wr_vecnames\nset appendwrite\noption numdgt=12\n"
    foreach {stage input output net edge} $::ref_sets {
        append deck "noise v($output) vhold_$stage $::stage_sweep\nsetplot previous\nwrdata ref_noise.txt onoise_spectrum\n"
    }
    append deck "rusage time\n.endc\n.end\n"
    write_text ref_noise.sp $deck
    file delete ref_noise.txt

    set d "reference path, edges\n.include header.spice\n.include cells.spice\n[ref_probes]"
    append d "vdd vdd 0 {vdd}\n"
    set high [expr {$::ref_period / 2 - 20e-12}]
    append d "vref src 0 pulse 0 {vdd} 1n 20p 20p [format %.4e $high] [format %.4e $::ref_period]\n"
    append d "rsrc src in 50\nxrb mid in clk vdd 0 ref_buf_probe\n"
    append d "xpd fbb fbd clk fb early early_b vdd 0 bbpd_probe\n"
    append d "xloss clk lost vdd 0 ref_loss\n"
    append d "vqb qb 0 pulse {vdd} 0 1n 20p 20p [format %.4e $high] [format %.4e $::ref_period]\n"
    append d [divider_output_stage qb fb] \n
    foreach net {in clk fb early early_b lost} { append d "cw_$net $net 0 {cwire*cap_scale}\n" }
    # started from rest with uic, since its operating point fails like the stage decks';
    # edges are read from 0.5 ns, clear of that start and before the first stimulus edge
    set ::ref_read_from 0.5e-9
    set stop [expr {$::ref_period + 1.5e-9}]
    append d ".tran $::ref_step [format %.4e $stop] 0 $::ref_step uic\n.save v(mid) v(clk) v(fbb) v(fbd)\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append d "wrdata ref_edges.txt v(mid) v(clk) v(fbb) v(fbd)\nrusage time\n.endc\n.end\n"
    write_text ref_edges.sp $d
    set ::ref_trips $trips
    return {ref_noise ref_edges}
}

proc ref_path_result {vdd} {
    set trips $::ref_trips
    set cpu [cpu_of {ref_trip ref_noise ref_edges}]

    set stages {}
    foreach {stage input output net edge} $::ref_sets trip $trips {
        lappend stages $stage:$net:$edge:$trip
    }
    noise_tool reference --noise ref_noise.txt --edges ref_edges.txt --stages {*}$stages \
        --start $::ref_read_from --vdd $vdd --cpu $cpu --out reference_noise.json
    return $cpu
}
