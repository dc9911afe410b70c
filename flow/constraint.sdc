current_design sar_logic

# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk pgood band en}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports cmp]

# PGOOD is asynchronous and only clears the synchroniser, whose release is timed inside.
set_false_path -from [get_ports pgood]

# BAND is asynchronous and enters only its own two-flop synchroniser.
set_false_path -from [get_ports band]

# EN is asynchronous. It clears its own two-flop synchroniser and enters nothing else.
set_false_path -from [get_ports en]

# CMP comes from the comparator's latch, which STROBE fires on a clock edge. It moves no
# sooner than a flop and the latch after that edge, and settles within 40 ns at the slow corner.
set_input_delay -clock clk -max 40 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# OUTPUTS
# The outputs drive the input inverters of the analog blocks across the top level,
# and the analog side is given half a cycle to settle.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
