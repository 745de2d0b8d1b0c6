# Constraints of pll_logic, for the flow and for the flow bench

# ctrl_clk at the highest fref/2 (fref 230 MHz)
create_clock -name clk -period 8.696 [get_ports clk]

# fb4 is fastest during the band search, at fvco/128 of the top band at ff. The last CI put that
# band's top at 8.051 GHz, and we take 8.2 GHz so that a re-centred oscillator stays inside it.
create_clock -name fb4 -period 15.61 [get_ports fb4]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# register port budgets against the mean clock arrival
source /opt/signoff/sdc.tcl
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The gate enters the fb4 domain through two-flop synchronisers, so only its wire delay is bounded.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb4]

# ack returns through a synchroniser, and the handshake holds both counts steady while they are summed.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk]

# lockwin and rst_n are asynchronous and each enters through a two-flop synchroniser. The input
# delay only makes their paths clocked, so that the bound applies.
set_input_delay 0.0 -clock clk [get_ports {lockwin rst_n}]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {lockwin rst_n}]
set_false_path -hold -from [get_ports {lockwin rst_n}]
