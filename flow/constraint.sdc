# DWA logic timing

current_design nemsd_dwa

# Times measured on the analog side (ns)
# The interval from STROBE rise to P2 rise is the clock generator's non-overlap gap, which is
# shortest with fast silicon and low passives. cmp_hold prints it with the latest comparator output
# after STROBE, both at VDD/2. Over its runs at the three sign-off corners and the five corners of
# crossings/nemsd_crossings.toml, the least interval was 6.59 at ff_1v9_m40 and the latest output
# 1.29 at ss_1v7_m40_low, a decision with at most 1.2 mV of overdrive. The own rows strobe_to_capture
# and decision_delay hold cmp_hold to strobe_to_p2 and comparator_delay below at the sign-off
# corners. The 3 ns margin covers slower decisions and the wires from the quantizer.
set period 390.625
set strobe_to_p2 6.59
set comparator_delay 1.30
set arrival_margin 3.0

# P2D rises 20.5 after P2 at the ff_1v9_m40 crossing, the least that settle has printed. SEL is
# gated with P2D in nemsd_int1_unit by inv_1, nand2_1 and inv_1, which take 0.47 in OpenSTA on the
# ss_n40C_1v60 Liberty with 5 fF on each node and a 0.3 ns input slew.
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
# The comparators enter reset at P2D rise, the earliest time an output can move.
set_input_delay -clock p2 -max [expr {$period - $strobe_to_p2 + $comparator_delay + $arrival_margin}] [get_ports {therm[*]}]
set_input_delay -clock p2 -min $p2d_least [get_ports {therm[*]}]

# SEL and CODE
# CODE takes the SEL budget although only SEL meets P2D. The DAC is released at P2 fall, half a
# cycle before SEL can change again, so no hold budget is needed beyond the clock edge.
set_output_delay -clock p2 -max [expr {$period - ($p2d_least - $sel_gating)}] [get_ports {sel[*] code[*]}]
set_output_delay -clock p2 -min 0 [get_ports {sel[*] code[*]}]

# Reset pass-through
# While RST_N is low the decisions of a strobe reach SEL at the P2D rise that follows it, one P2
# edge after the input delay's reference, so setup is checked one cycle later and hold stays at
# the launch edge.
set_multicycle_path -setup 2 -from [get_ports {therm[*]}] -to [get_ports {sel[*] code[*]}]
set_multicycle_path -hold 1 -from [get_ports {therm[*]}] -to [get_ports {sel[*] code[*]}]

# Asynchronous reset
# RST_N is not synchronised to P2. A release close to a capture only moves the first DWA cycle by
# one clock, because the pointer stays at 0 until the capture after RUNNING is set, so its paths
# only carry a 20 ns bound. Its assertion reaches SEL and CODE through the reset mux while the
# integrators idle, so those paths are not timed.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers]
set_false_path -hold -from [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_ports {sel[*] code[*]}]
