# DWA logic on sky130hd

export DESIGN_NAME = nemsd_dwa
export DESIGN_NICKNAME = nemsd_dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(NEMSD_ROOT)/rtl/nemsd_dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NEMSD_ROOT)/flow/constraint.sdc

# Time and repair at both Liberty corners
# The views are the kit's nearest outside the modulator's 1.7 to 1.9 V, both at -40 C. On the routed
# logic they gave less setup and hold slack than the 100 C views at the same supplies.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is fixed rather than set by utilisation, because the block has about a hundred cells and
# the power straps on met4 and met5 need a core wider than their 27 um pitch.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# Report figures in the final session
export POST_FINAL_REPORT_TCL = $(NEMSD_ROOT)/flow/report.tcl
