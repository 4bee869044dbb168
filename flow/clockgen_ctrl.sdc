# the 50 MHz reference
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# The divided clock at its fastest: the top band reaches about 1.55 GHz at ff and -40 C, and N = 8 gives
# about 195 MHz during the band search, so 5 ns.
create_clock -name div_clk -period 5.0 [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# after the tree the flow sets clock_tree_built and reads this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation, early and late, on cell and net delays
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set asynchronous [get_ports {rst_n lo hi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs $asynchronous]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref_clk div_clk}]
set_load 0.005 [all_outputs]

# port budgets: 30% of the reference period each side, counted from the clock's mean arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The Gray count crosses from div_clk into ref_clk through two-flop synchronisers, one bit changing an edge:
# the clocks are asynchronous, so the crossing has no hold check and its delay is bounded by one div_clk
# period, which keeps the bits' skew under one count.
set_max_delay -from [get_clocks div_clk] -to [get_clocks ref_clk] -ignore_clock_latency 5.0
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# lo and hi are the window comparators' levels, asynchronous, and reach only the first synchroniser flops
set_false_path -from [get_ports {lo hi}]
# rst_n asserts asynchronously and is released through the two reset synchronisers
set_false_path -from [get_ports rst_n]
