# Control logic constraints: ref_clk and the divider's output clock
current_design lhs_ctrl

set ref_period 20.0
set div_period 6.0
set io_delay [expr {0.2 * $ref_period}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# -allow_paths keeps the paths between the two clocks timed, so the Gray bound below binds.
# A plain asynchronous group, or false paths between the clocks, would drop it.
set_clock_groups -name domains -asynchronous -allow_paths -group [get_clocks ref_clk] -group [get_clocks div_clk]

# 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# Budgets count from the mean clock arrival at the registers, once the tree is built.
source /opt/signoff/sdc.tcl
set_load 0.02 [all_outputs]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside $io_delay [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_n}]
set_output_delay {*}$outside $io_delay [all_outputs]

# rst_n is asserted at any time and released into the synchroniser, so its delay is only
# bounded to one reference period.
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count is sampled on ref_clk at any phase of div_clk. Its bits must reach the first
# ref_clk stage within one div_clk period, or a sample can mix two counts, so the data delay
# alone is bounded there and hold is left out. Synthesis merges the top Gray flop with the top
# count flop, so the launch is named by its clock.
set gray_capture [get_pins {u_div_counter.gray_meta[*]$_DFF_PN0_/D}]
set_max_delay -ignore_clock_latency 6 -from [get_clocks div_clk] -to $gray_capture
set_false_path -hold -from [get_clocks div_clk] -to $gray_capture

# The synchronised reset is released while the divider is held and div_clk is idle.
set_false_path -to [all_registers -clock div_clk -async_pins]
