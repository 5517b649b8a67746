# shared helpers for the project's ngspice runs

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::kit [file join $::env(PDK_ROOT) asap7]

# corner table, read from the locked limits
proc corner_table {} {
    set f [open [file join $::root signoff bbpll.limits.toml]]
    set lines [split [read $f] \n]
    close $f
    set table {}
    set name {}
    set in_corner 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[\[*} $line] || [string match {\[*} $line]} {
            set in_corner [expr {$line eq {[[corner]]}}]
            set name {}
            continue
        }
        if {!$in_corner || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "corners: cannot read line: $line"
        }
        if {$key eq "name"} {
            set name [string trim $value {"}]
            dict set table $name {}
            continue
        }
        if {$name eq ""} { error "corners: key $key before name" }
        if {$key eq "params"} {
            set value [string trim $value "{}"]
            foreach pair [split $value ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> pk pv]} {
                    error "corners: cannot read param: $pair"
                }
                dict set table $name param $pk $pv
            }
        } else {
            dict set table $name $key [string trim $value {"}]
        }
    }
    if {[dict size $table] == 0} { error "corners: no corner found" }
    return $table
}

# crossings that the specification's ranges allow, outside the locked corners:
# slow devices cold, fast devices hot at the low supply, capacitors against them
set ::crossing_table {
    slow_cold {process ss vdd 0.665 temp -40 param {cap_scale 0.85 cwire 0.15e-15 vt_sigma 0.020}}
    fast_hot {process ff vdd 0.665 temp 125 param {cap_scale 1.15 cwire 0.15e-15 vt_sigma 0.020}}
}

# the highest band that the band search reaches, where coarse 0 is the fastest
# ring the search visits
set ::search_top_band {tt 2 ss 3 ff 1 slow_cold 2 fast_hot 2}

proc search_top_band {corner} {
    if {![dict exists $::search_top_band $corner]} { error "corners: no top band for corner $corner" }
    return [dict get $::search_top_band $corner]
}

proc corner_get {corner} {
    set table [corner_table]
    if {[dict exists $table $corner]} { return [dict get $table $corner] }
    if {[dict exists $::crossing_table $corner]} { return [dict get $::crossing_table $corner] }
    error "corners: unknown corner $corner"
}

proc model_file {process} {
    set map {tt TT ss SS ff FF}
    if {![dict exists $map $process]} { error "corners: unknown process $process" }
    return [file join $::kit models ngspice 7nm_[dict get $map $process].pm]
}

# header as signoff writes it; the run's own params (name=value) replace the
# corner's, as signoff's --at does
proc write_header {dir corner extra} {
    set c [corner_get $corner]
    set params [dict get $c param]
    foreach p $extra {
        if {![regexp {^(\w+)=(\S+)$} $p -> key value]} { error "corners: cannot read param $p" }
        dict set params $key $value
    }
    set f [open [file join $dir header.spice] w]
    puts $f "* $corner"
    puts $f ".include [model_file [dict get $c process]]"
    puts $f ".option seed=1"
    puts $f ".temp [dict get $c temp]"
    puts $f ".param vdd=[dict get $c vdd]"
    dict for {k v} $params { puts $f ".param $k=$v" }
    close $f
    write_spiceinit $dir
}

proc write_spiceinit {dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ngbehavior=hsa"
    puts $f "osdi [file join $::kit models osdi bsimcmg.osdi]"
    close $f
}

# every netlisted leaf cell in one file
proc write_cells {dir} {
    set cells [lsort [glob -nocomplain [file join $::root build cells *.spice]]]
    if {[llength $cells] == 0} { error "no netlisted cells in build/cells: run make cells" }
    set f [open [file join $dir cells.spice] w]
    foreach c $cells {
        set in [open $c]
        puts $f [read $in]
        close $in
    }
    close $f
}

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# name = value lines of a measurement; any other line is an error
proc parse_figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $line -> key value]} {
            error "cannot read figure line: $line"
        }
        dict set result $key $value
    }
    return $result
}

# the KLU solver for transients, about twice as fast on the ring decks with
# the same frequency to five digits; never for .noise, which it breaks
set ::klu 1

proc transient_options {} {
    return [expr {$::klu ? ".options klu\n" : ""}]
}

# ngspice under /usr/bin/time, which writes the process's own user and
# system time to NAME.cpu, because ngspice's "Total analysis time" is wall time
proc ngspice_command {name} {
    return [list sh -c "exec /usr/bin/time -f '%U %S' -o $name.cpu ngspice -b $name.sp > $name.log 2>&1"]
}

proc process_cpu {name} {
    if {[catch {read_text $name.cpu} text]
        || ![regexp {(?:^|\n)([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)\s*$} $text -> user system]} {
        error "no process cpu time in [file join [pwd] $name.cpu]"
    }
    return [expr {$user + $system}]
}

# ngspice exits 0 on several fatal errors, so read the log
proc sim_failed {text status} {
    foreach pattern {
        {timestep too small} {simulation(s) aborted}
        {Error:} {error:} {no such vector} {could not find} {Transient solution failed}
    } {
        if {[string first $pattern $text] >= 0} {
            puts stderr "simulation failed: $pattern"
            return 1
        }
    }
    if {$status != 0} { return 1 }
    return 0
}

# options of a command bench, as -key value pairs over the defaults in optvar
proc parse_options {name optvar argv} {
    upvar $optvar opt
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {![info exists opt($key)]} {
            puts stderr "$name: unknown option -$key"
            exit 2
        }
        set opt($key) $value
    }
}

# run folder, header and netlist: signoff's under signoff, else our own with
# the corner's params replaced by extra (name=value, as for wire loads);
# returns corner, folder and supply, and leaves the caller in the folder
proc bench_setup {name corner dir {extra {}}} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set corner $env(SIGNOFF_CORNER)
        set dir $env(SIGNOFF_DIR)
        file copy -force $env(SIGNOFF_HEADER) [file join $dir header.spice]
        file copy -force $env(SIGNOFF_NETLIST) [file join $dir cells.spice]
        write_spiceinit $dir
        set vdd $env(SIGNOFF_VDD)
    } else {
        if {$dir eq ""} { set dir [file join $::root build $name $corner] }
        file mkdir $dir
        write_header $dir $corner $extra
        write_cells $dir
        set vdd [dict get [corner_get $corner] vdd]
    }
    set dir [file normalize $dir]
    cd $dir
    return [list $corner $dir $vdd]
}


# ngspice decks side by side in the run folder, at most ::jobs at once; a
# finished deck adds its analysis time to ::cpu, and a failed one stops the bench
set ::running {}
set ::cpu 0.0

proc ngspice_launch {name} {
    while {[dict size $::running] >= $::jobs} {
        ngspice_finish [lindex [dict keys $::running] 0]
    }
    dict set ::running $name [open |[ngspice_command $name] r]
}

proc ngspice_finish {name} {
    if {![dict exists $::running $name]} return
    set status [catch {close [dict get $::running $name]}]
    dict unset ::running $name
    set log [file join [pwd] $name.log]
    if {[catch {read_text $name.log} text] || [sim_failed $text $status]} {
        puts stderr "[file rootname [file tail $::argv0]]: $name.sp failed, see $log"
        exit 1
    }
    set seconds [process_cpu $name]
    puts stderr [format "%s: %.1f s" $name $seconds]
    set ::cpu [expr {$::cpu + $seconds}]
}

# the ripple divider at count 1 with its input high, the state that the loop
# and dco benches start it from; path is its instance, as xtop.xdiv
proc divider_state {path} {
    set lines ""
    foreach {node value} {
        ck 0 qb1 1 q1 0 qb2 0 q2 1 qb3 0 q3 1 qb4 0 q4 1
        x1.a 0 x1.b 1 x2.a 1 x2.b 1 x3.a 0 x3.b 1 x4.a 0 x4.b 1
    } {
        append lines ".ic v($path.$node)=[expr {$value ? "{vdd}" : "0"}]\n"
    }
    return $lines
}
