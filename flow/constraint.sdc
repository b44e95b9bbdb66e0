#----------------------------------------------------------------------
# constraint.sdc  Timing constraints of the sequencer
#----------------------------------------------------------------------
current_design sequencer

# clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# inputs
# test_en and rst_n come from chip-level registers on clk, with a fifth of the period for their wiring
set_input_delay -clock clk -max 20 [get_ports {test_en rst_n}]
set_input_delay -clock clk -min 0  [get_ports {test_en rst_n}]
# flag moves only after the latch phase, through the comparator and the down-shifter, and settles within half a period
set_input_delay -clock clk -max 50 [get_ports flag]
set_input_delay -clock clk -min 2  [get_ports flag]

# outputs
# each phase line drives a level shifter (about 10 fF with its wire), which is given a fifth of the period
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0  [all_outputs]
