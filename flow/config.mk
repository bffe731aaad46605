export DESIGN_NAME = nemwakesar_ctrl
export PLATFORM    = sky130hd

PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/nemwakesar_ctrl.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.15

# FLOORPLAN
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.45

# SLEEP POWER
# Ports get no buffers. Their leakage would count while asleep, and at 2 MHz the ports need no extra drive.
export DONT_BUFFER_PORTS = 1

# While asleep only the ungated part of the tree toggles. Small buffers, no dummy loads and no latency balancing
# keep that part to three buffers. The skew to the gated tree is left to hold repair, whose cells only leak.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2
