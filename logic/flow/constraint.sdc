current_design gm_trim

set clock_period 20.0
set io_fraction 0.2

create_clock -name trim_clock -period $clock_period [get_ports CLK]

# serial port driven and read by the chip's logic
set_input_delay [expr {$clock_period * $io_fraction}] -clock trim_clock [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock trim_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
