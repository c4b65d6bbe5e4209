# clock_ok counter flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = clock_ok_counter
export DESIGN_NICKNAME = clock_ok_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/clock_ok_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Map with single-drive cells only, because leakage and not speed counts at 32.768 kHz.
# The stock speed script is kept, because on this counter it gives fewer cells and less leakage
# than the area script.
export ABC_AREA = 0
export DONT_USE_CELLS = \
  sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 \
  sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 \
  sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 \
  sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 \
  sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 \
  sg13g2_dfrbpq_2 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_2 \
  sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8 sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8

# Repair both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Small floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Faster routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# Leave the ports unbuffered, since each buffer leaks and the pins drive short wires
export DONT_BUFFER_PORTS = 1

# Fill only: the decap cells leak 52 pA/um2
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Grid on the lower metals, with a ring just outside the rows
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export CORE_MARGIN = 8
