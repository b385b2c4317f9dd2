current_design boclin_tune

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# switch gates of the ten banks, 45.4 um of nfet_01v8 per unit weight at an estimated 1.5 fF per um when on, and 60 fF of line
set_load 0.13 [get_ports {code[0]}]
set_load 0.20 [get_ports {code[1]}]
set_load 0.34 [get_ports {code[2]}]
set_load 0.61 [get_ports {code[3]}]
set_load 1.16 [get_ports {code[4]}]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# host register interface, half of the period on each side of the ports
# the host may change its lines right at its edge, so the minimum is zero
# rst_n is released by the host's clocked logic, so it takes the same budget and recovery and removal are timed from it
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
