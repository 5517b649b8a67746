# antennas and cell area of the routed logic
read_db $::env(LOGIC_ODB)

check_antennas -report_file $::env(LOGIC_ANTENNA_REPORT)

# fill, decaps and taps are left out of the count
set cells 0
set area 0.0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set type [$master getType]
    if {![string match CORE* $type] || $type in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set out [open $::env(LOGIC_CELL_REPORT) w]
puts $out "cells $cells"
puts $out "area_um2 [format %.3f $area]"
close $out
