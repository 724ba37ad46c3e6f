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

# Keep the netlist as synthesised. The flow adds no port buffers, places without timing
# (which would first remove the output buffers), builds no clock tree on CLK and repairs
# neither setup nor hold after CTS or global routing. The floorplan's setup repair runs
# in every flow; its margin of a whole period ends it before it moves a cell. Antenna
# diodes are not inserted: the final antenna check still counts every violation.
export DONT_BUFFER_PORTS             = 1
export GPL_TIMING_DRIVEN             = 0
export PRE_CTS_TCL                   = $(YD_ROOT)/flow/yd_seq_cts.tcl
export SKIP_CTS_REPAIR_TIMING        = 1
export SKIP_INCREMENTAL_REPAIR       = 1
export SKIP_ANTENNA_REPAIR           = 1
export SKIP_ANTENNA_REPAIR_POST_DRT  = 1
export SETUP_SLACK_MARGIN            = -10.0
