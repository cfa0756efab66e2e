current_design boxhold_ctl

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# speed_req, rst_n and pon are asynchronous to CLK, each entering through a two-flop synchroniser
set_false_path -from [get_ports {speed_req rst_n pon}]

set_output_delay 10.0 -clock clk [get_ports {speed ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {speed_req rst_n pon}]
set_load 0.02 [get_ports {speed ready}]
