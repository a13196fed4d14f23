# nailrf_bist timing at 100 MHz
current_design nailrf_bist

# clock: 10 ns; the macro's CLK pin is tied to this block's CLK pin, ahead of the tree
create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cells and nets 5 % at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro figures from the corner runs (generated; ORFS copies this file, so the path comes from
# the environment)
source $::env(NAILRF_FLOW)/macro_timing.sdc

# macro inputs: its registers capture at CLK rise, setup and hold at its pins
set macro_inputs [get_ports {RE RA[*] WE WA[*] D[*]}]
set_output_delay -clock clk -max $macro_setup_ns $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold_ns}] $macro_inputs
# one register's D and its wire
set_load 0.005 $macro_inputs

# macro output Q: CLK rise to Q at 50 %, over all corners and both temperature ends
set macro_outputs [get_ports {Q[*]}]
set_input_delay -clock clk -max $macro_clk_q_max_ns $macro_outputs
set_input_delay -clock clk -min $macro_clk_q_min_ns $macro_outputs
# Q's driver (1.26/0.63) is about an inv_1; the delays above were measured with Q on a
# dfxtp_1 D pin plus 5 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $macro_outputs

# user port and test controls, launched by the user's registers at CLK rise: the least is under
# a dfxtp_1's 0.18 ns clock-to-Q at the fast corner, the most leaves 2.4 ns of the user's logic
# after its 0.56 ns at the slow corner
set user_inputs [get_ports {RE_I RA_I[*] WE_I WA_I[*] D_I[*] TEST_EN RST_N}]
set_input_delay -clock clk -max 3.0 $user_inputs
set_input_delay -clock clk -min 0.15 $user_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $user_inputs

# status outputs to the tester's registers
set status_outputs [get_ports {DONE FAIL FAIL_ADDR[*] FAIL_BIT[*]}]
set_output_delay -clock clk -max 3.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs
set_load 0.01 $status_outputs
