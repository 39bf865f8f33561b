# The platform reads abc's target from this line
set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports clk]

# The clock gates (sg13g2_lgcp_1) pass clk's own edges, so no generated clock is declared: every gated domain
# is timed as clk, one period from edge to edge, which is pessimistic for the domains that tick every 2 cycles
# or fewer often.

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load [get_property [lindex [get_lib_pins */sg13g2_buf_2/A] 0] capacitance] [get_ports pclk]
set_load 0.005 [get_ports run]

# en and por are asynchronous, and spread changes only while en is low: they are bounded and get no hold check
set_input_delay 0.0 -clock clk [get_ports {en por spread}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en por spread}]
set_false_path -hold -from [get_ports {en por spread}]

# pclk is low in either mode while en is low, so a change of spread never reaches it
set_false_path -from [get_ports spread] -to [get_ports pclk]

# Both outputs follow either edge of clk (half changes on the falling edge), so each must arrive within
# 5 ns of the edge that launched it, checked against the next edge of either kind.
set outside [expr {$clk_period / 2 - 5.0}]
set_output_delay -clock clk -max $outside [get_ports {pclk run}]
set_output_delay -clock clk -max $outside -clock_fall -add_delay [get_ports {pclk run}]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {pclk run}]
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay [get_ports {pclk run}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
