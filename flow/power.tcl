# Logic power at 50 MHz with the typical Liberty, on the routed netlist and its parasitics.
# The flow's own power report is at its slow and fast corners only.
set results $::env(LHS_RESULTS_DIR)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design lhs_ctrl
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# In lock div_clk runs at the reference frequency, so both clocks are taken at 50 MHz.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div_clk -period 20.0 [get_ports div_clk]
set_propagated_clock [all_clocks]

report_power -digits 6
