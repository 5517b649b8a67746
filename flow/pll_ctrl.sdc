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

# register writes come from flops on clk_mod beside the logic
set_input_delay -clock clk_mod -max 200 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_mod -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

set_input_delay -clock clk_mod -max 400 [get_ports rst_n]
set_input_delay -clock clk_mod -min 0 [get_ports rst_n]
# The release of rst_n is asynchronous to both clocks, so no removal check is made from it.
# The clk_mod side takes it through the reset synchroniser.
set_false_path -hold -from [get_ports rst_n]

# outputs
# the analog retiming register samples on the falling clk_mod edge
set_output_delay -clock clk_mod -clock_fall -max 0 [get_ports {band[*] coarse[*] unit[*] out_en lock ref_lost cal_fail}]
set_output_delay -clock clk_mod -clock_fall -min 0 [get_ports {band[*] coarse[*] unit[*] out_en lock ref_lost cal_fail}]

# read-back is captured beside the logic on the next rising edge
set_output_delay -clock clk_mod -max 200 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_mod -min 0 [get_ports {reg_rdata[*]}]
