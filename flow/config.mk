# ----------------------------------------------------------------------
# config.mk  ORFS settings of the sequencer
# ----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/sequencer.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# The fast mode runs from 1.62 V, so the slow corner is ss at 1.60 V. Of
# its two temperatures, -40 C is the slower, because at this supply the
# cells are slower cold than hot. On the routed sequencer the worst clock
# to output was 2.92 ns cold against 2.72 ns at 100 C, the setup slack
# 2.08 ns against 2.28 ns, and the hold slack within 10 ps.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The low-voltage mode runs the same cells from 1.40 V at 25 MHz. The flow
# does not repair at this corner; its clock to output, hold, register setup
# and recovery are reported.
export LV_LIB_FILES   = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Only the inputs get port buffers, and those are named, because
# buffer_ports otherwise picks the delay cell clkdlybuf4s15_1. The outputs
# are driven by their own gates: a buf_2 at each added 0.3 ns at ss.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# RST_N gates each strobe after its XOR. ABC maps that gate to an and2, a
# NAND with an inverter, which adds 0.12 ns to WL_EN at ss_n40C_1v60 and
# takes it past 2.2 ns. Without and2 it maps XNOR2 into NOR2B, whose path
# is as fast as the former XOR2 alone (2.12 ns). No other logic uses and2.
export DONT_USE_CELLS += sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__and2_1 \
                         sky130_fd_sc_hd__and2_2 sky130_fd_sc_hd__and2_4

# ----------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.1
