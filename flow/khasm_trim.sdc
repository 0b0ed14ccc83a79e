source /opt/signoff/sdc.tcl

set period 20.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {RST_N WE WDATA[*]}]
set outputs [get_ports {OFS[*] GAIN[*] RSEL}]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RST_N WE RANGE WDATA[*]}]
set_load 0.01 $outputs

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# budgets
set outside [at_mean_arrival clk]
set output_budget [expr {0.5 * $period}]
set_input_delay {*}$outside -max [expr {0.5 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $output_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# RANGE is asynchronous to CLK and reaches the analog blocks through logic alone. Its zero input
# delay on clk only starts the path at the port, and a max delay of 3 ns inside the block replaces
# the setup check, so the range switches and the new codes settle together, far inside the
# channel's 250 ns settling limit. The output budget is added back because a max delay to an
# output port has the port's output delay subtracted. Hold is cut, because an asynchronous input
# has no hold requirement.
set range_budget 3.0
set_input_delay -clock clk 0.0 [get_ports RANGE]
set_max_delay [expr {$range_budget + $output_budget}] -ignore_clock_latency -from [get_ports RANGE] -to $outputs
set_false_path -hold -from [get_ports RANGE]
