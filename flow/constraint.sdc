current_design boclin_tune

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# switch gates of twenty banks, the i and q paths, 136 fF per unit weight, and 2 x 140 fF of line
set_load 0.416 [get_ports {code[0]}]
set_load 0.552 [get_ports {code[1]}]
set_load 0.824 [get_ports {code[2]}]
set_load 1.368 [get_ports {code[3]}]
set_load 2.456 [get_ports {code[4]}]

# switches of one copy of bank 3 in the loop's replica, 2.2 um of nfet_01v8 per unit weight at 1.5 fF per um, and 20 fF of line
set_load 0.023 [get_ports {trial[0]}]
set_load 0.027 [get_ports {trial[1]}]
set_load 0.033 [get_ports {trial[2]}]
set_load 0.046 [get_ports {trial[3]}]
set_load 0.073 [get_ports {trial[4]}]

# the replica's reset switch, the comparator's clock and the loop's power-down
set_load 0.05 [get_ports ramp_reset]
set_load 0.05 [get_ports sample]
set_load 0.05 [get_ports loop_pd]

# host wires
set_load 0.02 [get_ports {code_out[*]}]
set_load 0.02 [get_ports cal_done]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# host register interface and loop, half of the period on each side of the ports
# the host may change its lines right at its edge, so the minimum is zero
# rst_n and pd are released by the host's clocked logic, so they take the same budget and recovery and removal are timed
# from them; decision comes from the loop's latch, clocked by sample, and takes the same budget, as does ref_ok from the
# loop's reference check, which only its synchroniser takes
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 12.5 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 12.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
