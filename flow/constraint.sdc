current_design sequencer

# CLOCK
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set inputs [get_ports {rst_n enable range_request}]
set comparators [get_ports {dout_a dout_b}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs $comparators]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# range_request and ready form the host's handshake, which the max delay below
# bounds on its own, so they take no budget against clk.
set_input_delay -clock clk -max 1000 [get_ports {rst_n enable}]
set_input_delay -clock clk -min 0 [get_ports {rst_n enable}]
set_input_delay -clock clk 0 [get_ports range_request]
set_output_delay -clock clk -max 1000 [get_ports {en lpf_rst range}]
set_output_delay -clock clk -min 0 [get_ports {en lpf_rst range}]
set_output_delay -clock clk 0 [get_ports ready]

# SEARCH PORTS
# The comparators decide on cal_strobe, which rises with clk, and are read
# on the falling edge. The tuner's controls and the codes take the same
# budget as en, against the rising edge, so those launched on the falling
# edge have half a period.
set search_outputs [get_ports {cal_en cal_pol cal_clr cal_store cal_strobe trim_a[*] trim_b[*]}]
set_input_delay -clock clk -max 1000 $comparators
set_input_delay -clock clk -min 0 $comparators
set_output_delay -clock clk -max 1000 $search_outputs
set_output_delay -clock clk -min 0 $search_outputs

# ASYNCHRONOUS INPUTS
# rst_n, enable and range_request are synchronized inside, so they keep the
# setup bound of one period but get no hold or removal check.
set_false_path -hold -from $inputs

# RANGE REQUEST TO READY
# ready falls without the clock while range_request differs from range, and
# the host may read it on the next edge of its own clock after it moves
# range_request. 5 ns is half a cycle of a host clocked at up to 100 MHz,
# which leaves the other half for the host's own flop and wiring.
set_max_delay 5 -from [get_ports range_request] -to [get_ports ready]
