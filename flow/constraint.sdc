current_design isabo_cal

# line clock at 50 kHz, registers on its falling edge
# the period stays a literal here, because synthesis reads it from this line
create_clock -name CLK -period 20000 [get_ports CLK]
set period [get_property [get_clocks CLK] period]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# budgets against the falling edge, a fifth of the line each way
set budget [expr {0.2 * $period}]
set inputs [get_ports {CAL_EN COMP}]
set outputs [all_outputs]
set_input_delay -clock CLK -clock_fall -max $budget $inputs
set_input_delay -clock CLK -clock_fall -min 0 $inputs
set_output_delay -clock CLK -clock_fall -max $budget $outputs
set_output_delay -clock CLK -clock_fall -min 0 $outputs

# the reset is released at any phase of CLK, and only one state bit moves on the
# first edge after it, so removal is not checked; recovery keeps the same budget
set_input_delay -clock CLK -clock_fall -max $budget [get_ports RST_N]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# STBY is an asynchronous set of the standby flag and also picks one state bit
# at the edge, so it keeps the reset's recovery budget. A fall close to an edge
# leaves either ARM or IDLE with the first trial, at worst a line late, so its
# removal and hold are not checked
set_input_delay -clock CLK -clock_fall -max $budget [get_ports STBY]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports STBY]
set_false_path -hold -from [get_ports STBY]

# level shifters drive the inputs and the clock, kit buffers take the outputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 $outputs

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
