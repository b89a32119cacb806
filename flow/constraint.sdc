# Trim search constraints

current_design trim_sar

# Clock
# The trim clock is 10 MHz from the chip, and the benches drive it with 1 ns edges.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en vddh_ok out_ok cmp}]
set_load 0.02 [all_outputs]

# Comparator
# CMP answers 250 ns after each trial code and is sampled 300 ns after it, so it is settled
# 50 ns after the clock edge before the sample. It changes at the earliest through its own
# power-down gate, about 1 ns after CMP_PD leaves the logic.
set_input_delay -clock clk -max 50.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# Headroom flags
# VDDH_OK and OUT_OK come from continuous-time comparators with no relation to the clock. Each
# enters only the first flop of a two-flop synchroniser, so the path to it is not timed.
set_input_delay -clock clk 0.0 [get_ports {vddh_ok out_ok}]
set_false_path -from [get_ports {vddh_ok out_ok}]

# Enable
# EN comes from the chip's control register on the same clock, and reaches only asynchronous
# clears: the reset synchroniser and the two headroom filters. Its release is timed as recovery
# and removal. The search itself leaves reset through the synchroniser.
set_input_delay -clock clk -max 30.0 [get_ports en]
set_input_delay -clock clk -min 2.0 [get_ports en]

# Outputs to the analog blocks
# The trim DAC's 200 ns settling budget starts at the clock edge, so every output must reach its
# kit buffer within 10 ns of the edge. No analog input has a hold time.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
