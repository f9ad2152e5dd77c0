current_design nutsa_bist

create_clock -name clk -period 4.0 [get_ports clk]

set macro_inputs [get_ports {a[*] cen wen d[*] bwen[*]}]
set status_outputs [get_ports {done pass fail fail_address[*]}]

# the macro's published setup and hold (datasheet, Timing)
set macro_setup 0.10
set macro_hold 0.15

# clock to q of the macro: the earliest bit of any read for the minimum (fast, -40 C), the latest for the maximum
# (slow, 85 C, VDDA tied to VDD), from the read bench (datasheet, Timing)
set macro_access_min 0.73
set macro_access_max 1.57

# The macro's CLK pin is a sink of the BIST's own tree, so its pins are timed against a virtual clock that carries
# the tree's insertion delay. The flow repairs against the fast corner's mean, 0.20 ns in its own routed tree,
# because hold at the macro binds there. sta.tcl replaces it with the routed tree's mean at each corner.
# It is a source latency, because the flow's set_propagated_clock drops a network latency.
create_clock -name macro_clk -period 4.0
set_clock_latency -source 0.20 [get_clocks macro_clk]
set_clock_uncertainty -from [get_clocks clk] -to [get_clocks macro_clk] 0.10
set_clock_uncertainty -from [get_clocks macro_clk] -to [get_clocks clk] 0.10

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# macro pins
set_output_delay -clock macro_clk -max $macro_setup $macro_inputs
set_output_delay -clock macro_clk -min [expr {-$macro_hold}] $macro_inputs
set_input_delay -clock macro_clk -max $macro_access_max [get_ports {q[*]}]
set_input_delay -clock macro_clk -min $macro_access_min [get_ports {q[*]}]

# reset and status
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

set_output_delay -clock clk -max 1.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# 5 % on cell and wire delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
