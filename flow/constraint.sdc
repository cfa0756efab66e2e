current_design boxhold_ctl

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# speed_req and rst_n are asynchronous to CLK and each enters through its own two-flop synchroniser
set_false_path -from [get_ports {speed_req rst_n}]

set_output_delay 10.0 -clock clk [get_ports {speed ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {speed_req rst_n}]
set_load 0.02 [get_ports {speed ready}]
