# clock_ok counter constraints

set clk_period 30517.6
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {amp_ok rst_n}]
set_output_delay $io_delay -clock clk [get_ports clock_ok]
