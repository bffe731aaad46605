export DESIGN_NAME = nemwakesar_ctrl
export PLATFORM    = sky130hd

PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/nemwakesar_ctrl.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# No half or full adder cells. The frame counter's increment maps to plain gates, which leak less than the
# 16 to 21 nW of an ha_1.
export ADDER_MAP_FILE =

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

# Every register sits behind the controller's own clock gate, so only the gate's clock pin toggles while asleep.
# The tree is built on the gated net alone and the port drives the gate directly. Small buffers, no dummy loads
# and no latency balancing keep the gated tree small. The skew to the ports is left to hold repair.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 -clk_nets gated_clk

# With tens of nanoseconds of slack, timing-driven placement and ABC's fanout buffers only add cells that leak.
# The resizer puts back what slew and capacitance need.
export GPL_TIMING_DRIVEN  = 0
export REMOVE_ABC_BUFFERS = 1

# Inverters come from the low-leakage clock inverter, and no logic cell is stronger than drive 2. An inv_1 with its
# input high leaks about 14 nW in the fast Liberty and a clkinvlp_2 under 0.5 nW, and a buf_8 leaks 23 nW against
# 11 nW for a buf_2. The weaker drive costs nothing at 2 MHz. The patterns also match fill and decap cells, which
# only the filler placement uses, by name.
export DONT_USE_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__clkinv_1 \
    sky130_fd_sc_hd__clkinv_2 $(foreach drive,4 6 8 12 16,sky130_fd_sc_hd__*_$(drive))
