# ==============================================================================
# constraint.sdc  32 MHz clock and asynchronous PULSE of the counter
# ==============================================================================

current_design period_counter

set clock_period 31.25
set io_delay     [expr {0.2 * $clock_period}]

# system clock
create_clock -name clk -period $clock_period [get_ports clk]

# PULSE
# PULSE clocks the toggle flop alone, so it is a clock of its own with a
# 20 ns high time, shorter than any reset seen on the channel. Its toggle
# reaches clk only through the two-flop synchroniser, so the groups are cut.
create_clock -name pulse -period 1000 -waveform {0 20} [get_ports pulse]
set_clock_groups -asynchronous -group clk -group pulse

# reset
# rst_n is asserted at any time and released into clk through its own
# synchroniser; the synchronised reset is timed from there.
set_false_path -from [get_ports rst_n]

# host interface on clk
set_input_delay  $io_delay -clock clk [get_ports periods16]
set_output_delay $io_delay -clock clk [get_ports {count[*] done overflow}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {periods16 rst_n}]
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
