current_design nutsa_bist

create_clock -name clk -period 4.0 [get_ports clk]

set macro_inputs [get_ports {a[*] cen wen d[*] bwen[*]}]
set status_outputs [get_ports {done pass fail fail_address[*]}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# the macro's published setup and hold at its pins
set_output_delay -clock clk -max 0.10 $macro_inputs
set_output_delay -clock clk -min -0.15 $macro_inputs

# q is valid from the fastest access time to the access time limit
set_input_delay -clock clk -max 3.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {q[*]}]

# reset and status
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

set_output_delay -clock clk -max 1.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# 5 % on cell and wire delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
