# rivtoll_trim: 80 MHz trim clock and the tester's pin budgets

current_design rivtoll_trim

# The platform takes ABC's target from a line 'set clk_period', so the name must stay.
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester drive and load
set inputs [get_ports {rst_n trim_start scan_en scan_in code_load}]
set outputs [get_ports {code[*] det_rst trim_done scan_out}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $inputs [get_ports cmp]]
set_load 0.01 $outputs

# The tester drives and strobes at 80 MHz through about 1 ns of board trace, with up to 2 ns
# of its own skew and strobe setup, so we give each side 3 ns of the 12.5 ns cycle.
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 3.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# cmp comes from the comparator's latch at any time and is sampled only by cmp_sync. We drop
# its hold check and keep a 2 ns bound from the pin to the first stage instead of a full false
# path, so that the pair keeps most of a cycle to resolve.
set_input_delay -clock clk 0.0 [get_ports cmp]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
