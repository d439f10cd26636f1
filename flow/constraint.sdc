# DWA logic timing

current_design nemsd_dwa

# Figures from the project's benches (ns)
set period 390.625
set strobe_to_p2 9.0
set comparator_delay 4.0
set arrival_margin 1.0
set p2d_least 20.5
set sel_gating 0.47

# Clock P2 and derates
create_clock -name p2 -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Comparator decisions
set_input_delay -clock p2 -max [expr {$period - $strobe_to_p2 + $comparator_delay + $arrival_margin}] [get_ports {therm[*]}]
set_input_delay -clock p2 -min $p2d_least [get_ports {therm[*]}]

# SEL and CODE
set_output_delay -clock p2 -max [expr {$period - ($p2d_least - $sel_gating)}] [get_ports {sel[*] code[*]}]
set_output_delay -clock p2 -min 0 [get_ports {sel[*] code[*]}]

# Reset pass-through
set_multicycle_path -setup 2 -from [get_ports {therm[*]}] -to [get_ports {sel[*] code[*]}]
set_multicycle_path -hold 1 -from [get_ports {therm[*]}] -to [get_ports {sel[*] code[*]}]

# Asynchronous reset
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers]
set_false_path -hold -from [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_ports {sel[*] code[*]}]
