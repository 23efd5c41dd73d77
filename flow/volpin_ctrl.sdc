current_design volpin_ctrl

# VIRTUAL CLOCK
# The pins are static in use, so a virtual clock only bounds the input to
# output delay, with a fifth of the period left on either side.
set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]
create_clock -name virtual_clock -period $clk_period

# PORTS
set_input_delay $io_delay -clock virtual_clock [all_inputs]
set_output_delay $io_delay -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]  ;# switch gates of the trim, test and curvature paths, about 10 fF

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
