# Controller constraints

# Define the clock
create_clock -name clk125 -period 8.0 [get_ports clk125]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Time the ports from the mean clock arrival at the registers
# Before the tree this is the clock itself, after it a register near the mean.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk125]

# rst_n is asserted asynchronously and reaches only the reset synchroniser, so it has no input delay.
set timed_inputs [get_ports {addr[*] wdata[*] we count[*] vctrl_high vctrl_low}]
set_input_delay {*}$outside -max 2.0 $timed_inputs
set_input_delay {*}$outside -min 0.1 $timed_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
