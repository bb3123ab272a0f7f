# times in ps, loads in fF

set ref_period 4000
set fb_period 1000
set io_delay 1000

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
# reference jitter shortens a cycle, and hold compares one edge with itself
set_clock_uncertainty -setup 20 [all_clocks]

# every cell delay and wire delay within 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [list early reg_we {reg_addr[*]} {reg_wdata[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]

set_input_delay -clock ref_clk -max $io_delay [get_ports $data_inputs]
set_input_delay -clock ref_clk -min 100 [get_ports $data_inputs]
# The loop's outputs settle within 500 ps of the edge that launches them (3480 ps of output delay in
# a 4 ns cycle, less the setup uncertainty), because the model and the DCO's code capture count on
# that. The code bus and its load request leave on the falling edge of ref, so their bound is taken
# from that edge. The capture's window opens at least 2.5 ring periods after the request toggles,
# 595 ps at the shortest period of 238 ps, which covers the bus's latest settling (500 ps) less the
# request's earliest arrival (0 ps, the minimum output delay) and leaves 95 ps for the latches'
# setup. The register read is combinational from reg_addr and keeps the interface's own budget.
set code_outputs [list {coarse_t[*]} {fine[*]} code_load]
set edge_outputs [list dco_en rep_en {rep_fine[*]} cal_mode pd_clear {n_sel[*]} div_rst out_en locked]
set_output_delay -clock ref_clk -max $io_delay [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -max 3480 [get_ports $edge_outputs]
set_output_delay -clock ref_clk -min 0 [get_ports $edge_outputs]
set_output_delay -clock ref_clk -clock_fall -max 3480 [get_ports $code_outputs]
set_output_delay -clock ref_clk -clock_fall -min 0 [get_ports $code_outputs]

# rst_n asserts at any time, and reset_sync retimes its release to ref_clk
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# window_full and the Gray fb count cross into ref_clk through two-flop synchronisers. The path is
# held to one fb period so that each settles well before the second stage, and the bound also keeps
# the skew between the count's bits under a period. Hold has no meaning here.
set_max_delay $fb_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# window_clear is released only while the divider holds fb low, and the first fb edge comes at
# least a reference cycle later. The clear is held to one fb period, and removal against fb is
# not checked.
set_max_delay $fb_period -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
