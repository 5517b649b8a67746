# clocks
create_clock -name clk_mod -period 800 [get_ports clk_mod]
create_clock -name ref_clk -period 3333 [get_ports ref_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings
# Only two-flop synchronisers, and the window length held from before its request toggles,
# cross between the clocks. Each crossing keeps a bound of one clk_mod period rather than a cut.
set_max_delay 800 -ignore_clock_latency -from [get_clocks clk_mod] -to [get_clocks ref_clk]
set_max_delay 800 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_mod]
set_false_path -hold -from [get_clocks clk_mod] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_mod]
# The divider's phase at the window's reference edges is sampled asynchronously, and the
# count reads it only after the window's end has crossed, two clk_mod periods or more later.
set_false_path -to [get_cells {u_ref_window.phase_open* u_ref_window.phase_close*}]
set_false_path -from [get_cells {u_ref_window.phase_open* u_ref_window.phase_close*}]

# loop registers
# The filter, the held sum, the modulator, the DWA pointer with its applied code and the code
# mean capture only while the loop is closed, and hold through the search. The loop closes
# only at the codes of a finished search, or at band and coarse codes written for the output
# range, where the ring runs at 4.8 GHz plus the fine range or less, so clk_mod has a period of
# 1.64 ns or more whenever they change. Every path into them, and every path from them to a
# register, is timed at two search-clock periods. The unit word is not one of them, because
# it leaves on every edge and must reach the retiming register by the falling edge.
set loop_registers [get_cells -filter "ref_name =~ DFF*" {u_filter.* u_dsm.* u_dwa.pointer* u_dwa.code_applied* u_mean.*}]
set_multicycle_path -setup 2 -to $loop_registers
set_multicycle_path -hold 1 -to $loop_registers
set_multicycle_path -setup 2 -from $loop_registers -to [all_registers]
set_multicycle_path -hold 1 -from $loop_registers -to [all_registers]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
# Every output drives one flop of the retiming register or of the register bank, about 2 fF with its wire.
set_load 2 [all_outputs]

# inputs
# The decision settles long before its capture edge, so half a period is left to the wire.
set_input_delay -clock clk_mod -max 400 [get_ports early]
set_input_delay -clock clk_mod -min 0 [get_ports early]

# fb leaves the divider one flop behind clk_mod and is sampled as data.
set_input_delay -clock clk_mod -max 100 [get_ports fb]
set_input_delay -clock clk_mod -min 0 [get_ports fb]

# register writes come from flops on clk_mod beside the logic, on the same tree, so their
# budget counts from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set beside [at_mean_arrival clk_mod]
set_input_delay {*}$beside -max 200 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$beside -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

# The missing-edge flag comes from the analog detector with no clock. It clocks the loss hold
# and is taken into clk_mod through two-flop synchronisers, so no path from it is timed.
set_false_path -from [get_ports ref_stop]

set_input_delay -clock clk_mod -max 400 [get_ports rst_n]
set_input_delay -clock clk_mod -min 0 [get_ports rst_n]
# The release of rst_n is asynchronous to both clocks, so no removal check is made from it.
# The clk_mod side takes it through the reset synchroniser.
set_false_path -hold -from [get_ports rst_n]

# outputs
# the analog retiming register samples on the falling clk_mod edge
set_output_delay -clock clk_mod -clock_fall -max 0 [get_ports {band[*] coarse[*] unit[*] out_en lock ref_lost cal_fail}]
set_output_delay -clock clk_mod -clock_fall -min 0 [get_ports {band[*] coarse[*] unit[*] out_en lock ref_lost cal_fail}]

# read-back is captured beside the logic on the next rising edge, on the same tree
set_output_delay {*}$beside -max 200 [get_ports {reg_rdata[*]}]
set_output_delay {*}$beside -min 0 [get_ports {reg_rdata[*]}]
