# CLOCKS
# Both clocks come from RCK through dividers that share their rising edges.
create_clock -name CK125 -period 8.0 [get_ports ck125]
create_clock -name CK250 -period 4.0 [get_ports ck250]
set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# rst_n asserts at once and is released through the reset synchronisers. dll_pd, dll_pd3 and
# zq_cmp pass through two-flop synchronisers, and dll_pd also clocks the rise counter, which is
# not timed here.
set_false_path -from [get_ports {rst_n dll_pd dll_pd3 zq_cmp}]

# PORTS
# The controller and the APB drive and take their signals on CK125, the analog blocks on CK250,
# each from and into flops of its own. A quarter of the period is left outside the logic at each end.
set ck125_inputs  [get_ports {psel penable pwrite paddr* pwdata* rd_en wr_en wr_data*}]
set ck125_outputs [get_ports {prdata* pready pslverr rd_data* rd_valid mem_train* dll_rst dll_force_slow
                              dll_cp_code* zq_en zq_code* locked dll_fail cal_fail train_fail train_done}]
set_input_delay 1.0 -clock CK250 [get_ports {rx_data* rx_edge*}]
set_input_delay 2.0 -clock CK125 $ck125_inputs
set_output_delay 1.0 -clock CK250 [all_outputs]
set_output_delay 2.0 -clock CK125 $ck125_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
