# amp_cal timing constraints

current_design amp_cal

# Search clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# clk and en come from sg13g2_buf_2 cells in the analog top level, and cmp
# from the comparator's NAND latch, which is drawn at the size of sg13g2_nand2_1.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_load 0.005 [get_ports {code[*]}]
set_load 0.010 [get_ports done]

# Comparator decision
# The comparator shares the buffered clock and evaluates while clk is high,
# and its NAND latch holds once the falling edge resets the latch nodes. So cmp
# can move from the rising edge at the clk port until half a period later, with
# 0.3 ns allowed for the reset inverters and the latch.
set_input_delay -clock clk -max 2.8 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Code and done
# The amplitude has only the rest of the cycle to settle before the comparator
# samples it, so the code must reach the bit drivers within 1.5 ns of the edge.
# No register downstream is clocked by this edge, so there is no early limit.
set_output_delay -clock clk -max 3.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Enable
# en is asynchronous. Every register resets to the value that it holds, so a
# release near a clock edge can only upset the first synchroniser flop, and
# recovery and removal need no clock relation. The release must still reach
# every register within one period, before the synchroniser passes it on.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Derates at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
