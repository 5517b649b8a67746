# one corner of the routed logic, with only that corner's Liberty loaded
read_db $::env(LOGIC_ODB)
foreach lib $::env(LOGIC_LIBS) {
    read_liberty $lib
}

set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)

sta::redirect_file_begin $::env(LOGIC_REPORT)
report_units
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 2
sta::redirect_file_end
