# Constraints of the macro flow's demonstration top
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {row_in pre_n_in}]
set_input_delay 4.0 -clock clk [get_ports {row_in pre_n_in}]
set_output_delay 4.0 -clock clk [get_ports {bl_out blb_out}]
set_load 0.01 [get_ports {bl_out blb_out}]
