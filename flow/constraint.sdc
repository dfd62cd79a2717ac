current_design sequencer

# CLOCK
# 1 MHz from the bench. The ones counter takes bs on the falling edge, so both edges are timed.
create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set host_inputs [get_ports {rst_n start len[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# The comparator sets bs within 50 ns of the rising edge.
set_input_delay -clock clk -max 50 [get_ports bs]
set_input_delay -clock clk -min 0 [get_ports bs]

# The host drives rst_n, start and len from the rising edge and may take a fifth of the cycle.
set_input_delay -clock clk -max 200 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# OUTPUTS
set clock_controls [get_ports {en run chop int_rst}]
set host_outputs [get_ports {done result[*]}]
set_load 0.02 [all_outputs]

# The clock generator samples run, chop and int_rst on a clock delayed by about 10 ns, so these and
# en must settle within 5 ns of the rising edge (995 ns ahead of the next one).
set_output_delay -clock clk -max 995 $clock_controls
set_output_delay -clock clk -min 0 $clock_controls

set_output_delay -clock clk -max 200 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs
