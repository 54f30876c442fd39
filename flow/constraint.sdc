source /opt/signoff/sdc.tcl

set clk_period 1000.0
set inputs [get_ports {PD D[*]}]
set outputs [all_outputs]

# CLOCK
create_clock -name clk -period $clk_period [get_ports CLK]

# ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PD D[*]}]
set_load 0.01 $outputs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# PD clears the registers at once and its release passes the two-stage synchroniser,
# so its release keeps the recovery bound of the input budget but no removal check.
set_false_path -hold -from [get_ports PD]
