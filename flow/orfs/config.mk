export DESIGN_NAME = la_seq
export PLATFORM = sky130hd

ORFS_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(ORFS_CONFIG_DIR)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/la_seq.sv
export SDC_FILE = $(ORFS_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The kit has no slow Liberty at 1.62 V and no fast one at 1.98 V, so the
# nearest outside the range are used: ss at 1.60 V and ff at 1.95 V, which is
# 30 mV short of the top supply. At 1.60 V the slow cells are slower at -40 C
# than at 100 C, so the flow repairs at -40 C, and flow_bench.py times both
# temperature ends of each corner.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, core on the site grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4

# synthesis: every net is short inside a 60 um block, so the smallest drive
# of each cell is enough, and the half-adder cells are larger than the gates
# that abc finds for a four-bit count
export ADDER_MAP_FILE =
export DONT_USE_CELLS += sky130_fd_sc_hd__*_2 sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_8 \
    sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16

# placement: the slack is many nanoseconds, and timing-driven placement only
# buffers a fanout of four
export GPL_TIMING_DRIVEN = 0

# clock tree: none. The clock gate drives its seventeen loads across the core
# directly, within the slew limits at both corners, and a tree buffer would
# switch at every clock in every transistor bench. Naming the port net, whose
# only load is the gate, leaves CTS nothing to build.
export CTS_ARGS = -clk_nets clk

# The ports are short nets inside the macro, so port buffers would only add
# devices to every transistor bench that simulates the routed netlist; the
# resizer still buffers a port whose load needs it.
export DONT_BUFFER_PORTS = 1
