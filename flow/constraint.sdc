# dumsd2 sinc3 decimator constraints

current_design dumsd2_sinc3

# The bit clock runs at 64 kHz (15,625 ns), but it is constrained at 100 ns.
# The kit's slowest library is at 1.08 V and the decimator runs from 0.9 V, so the
# tighter period leaves a factor of 150 for the slowdown that no library
# models, and the slack still reflects the depth of the adder chain.
set clk_period 100
create_clock -name bit_clock -period $clk_period [get_ports clk]

# Budget the ports
set_input_delay [expr {0.2 * $clk_period}] -clock bit_clock [get_ports {rst_n bit_in}]
set_output_delay [expr {0.2 * $clk_period}] -clock bit_clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n bit_in}]
set_load 0.01 [all_outputs]
