# Conversion control constraints

current_design conversion_control

set clock_period 62.5
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports timed against CLK
set_input_delay $io_delay -clock clk [get_ports NPER*]
set_output_delay $io_delay -clock clk [get_ports {DONE FAULT COUNT*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# PD, OSC and the release of RST_N enter through synchronisers, and PD
# also clocks the release flag, so no path from them is timed.
set_false_path -from [get_ports {PD OSC RST_N}]
