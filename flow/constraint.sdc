# Sequencer constraints

# Constrain clk at 50 MHz, five times the stage's clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Leave en untimed
# en is asynchronous to clk. Its release reaches bias_en through the two-flop
# synchroniser, and every other flop it releases holds its reset value until
# bias_en rises, so no path from en has a cycle to meet.
set_false_path -from [get_ports en]

# Budget the outputs into the stage
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
