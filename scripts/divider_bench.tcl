#!/usr/bin/env tclsh
# divider bench: the transistor divider on the ring at the top code of the
# search, and the logic's reading of {fb, clk_mod, div4} swept across a divider cycle
#
# usage: tclsh scripts/divider_bench.tcl ?-corner NAME? ?-dir DIR? ?-band N? ?-params LIST?

source [file join [file dirname [info script]] corners.tcl]

set opt(corner) tt
set opt(dir) {}
set opt(band) {}
set opt(params) {}
parse_options divider_bench opt $argv
lassign [bench_setup divider $opt(corner) $opt(dir) [split $opt(params) ,]] corner dir vdd
set ::jobs 1

proc fail {message} {
    puts stderr "divider_bench: $message"
    exit 1
}

set band $opt(band)
if {$band eq ""} {
    if {[catch {search_top_band $corner} band]} { fail "no top band for corner $corner, give -band" }
}

set text [read_text [file join $::root tb cells div.sp]]
set line ".param band=0 coarse=0 fine=7 stop=12n"
if {[string first $line $text] < 0} { fail "no \"$line\" in tb/cells/div.sp" }
set text [string map [list {$ROOT} $::root $line ".param band=$band coarse=0 fine=7 stop=12n"] $text]
write_text div.sp $text
file delete -force div.txt
ngspice_launch div
ngspice_finish div

# the deck's own ratio check
set figures {}
foreach row [split [read_text div.log] \n] {
    if {[regexp {^(div_ok|f_ring_ghz) = (\S+)$} $row -> key value]} { dict set figures $key $value }
}
foreach key {div_ok f_ring_ghz} {
    if {![dict exists $figures $key]} { fail "no $key in div.log" }
}

# the ring starts within 2 ns of the reset release
file delete -force sweep.txt
set status [catch {exec 2>@ stderr python3 [file join $::root tb divider_sweep.py] --data div.txt \
    --clock v(div8) --fb v(div16) --div4 v(div4) --vth [expr {$vdd / 2}] --t0 4e-9 > sweep.txt}]
if {[catch {parse_figures [read_text sweep.txt]} sweep] || [dict size $sweep] == 0} {
    fail "divider_sweep.py gave no figures"
}

puts "band = $band"
puts [format "f_ring_ghz = %.4f" [dict get $figures f_ring_ghz]]
puts "div_ok = [expr {round([dict get $figures div_ok])}]"
dict for {key value} $sweep { puts "$key = $value" }
puts [format "cpu_s = %.1f" $::cpu]
if {$status != 0 || ![dict get $figures div_ok]} { exit 1 }
exit 0
