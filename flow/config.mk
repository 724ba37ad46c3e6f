# yd_seq through the stock OpenROAD flow, platform sky130hd
export DESIGN_NAME = yd_seq
export PLATFORM    = sky130hd

# Place and route the netlist that flow/synth.tcl writes, so the layout holds exactly the
# cells that the benches simulate as transistors.
export SYNTH_NETLIST_FILES = $(YD_ROOT)/build/seq/yd_seq.v
export SDC_FILE            = $(YD_ROOT)/flow/yd_seq.sdc

# Timing corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
