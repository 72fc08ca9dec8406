# ---------------------------------------------------------------------------
# chopgen.sdc  chopper sequence generator, fast mode
# ---------------------------------------------------------------------------
set period 244.14

# clock
create_clock -name chclk -period $period [get_ports clk]

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock chclk -max 2.0 [get_ports rst_n]
set_input_delay -clock chclk -min 0.1 [get_ports rst_n]

# output: ch valid within 3.0 ns of the rising edge, the rest of the 10 ns interphase gap being the driver's and margin
set_load 0.010 [get_ports ch]
set_output_delay -clock chclk -max [expr {$period - 3.0}] [get_ports ch]
set_output_delay -clock chclk -min 0.0 [get_ports ch]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
