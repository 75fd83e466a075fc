# sram_calibration in the macro, 100 MHz
current_design sram_calibration

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The whole-macro bench drives CLK through an sg13g2_buf_2 and RST_N through an
# sg13g2_buf_1. A unit buffer stands in for the output latch of each column.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n decision[*]}]

# Each output drives one sg13g2_buf_1, whose input is 2.12 fF slow and 2.45 fF fast.
set_load 0.0025 [all_outputs]

# The decisions come from the column latches after SAE, which follows the rising
# edge, and we take them on the falling edge. DEC and Q leave the same latch
# through equal drivers, so the read access limit of 4.0 ns bounds DEC after a
# read. A decision near the trip point can take longer. DEC cannot move before
# the rising edge.
set_input_delay -clock clk -max 4.0 [get_ports {decision[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {decision[*]}]

# Codes, CAL_EN and READY leave on the falling edge and must settle before the
# next rising edge, when SMP and CAL open and the CE flop samples. We keep 1.0 ns
# of that half period for the kit buffer and the DAC switches.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RST_N is asynchronous. Its release reaches the search through the two-flop
# synchroniser, and the flops that it clears directly keep their reset value
# until the second stage rises, so it gets a bound of one period and no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
