# ctrl: ORFS design configuration

export DESIGN_NAME = ctrl
export PLATFORM = sky130hd

# Paths follow DESIGN_DIR, which ORFS sets to this file's folder.
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's delay target is in ps, while the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.30

# repair at both Liberty corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The simulated netlist is this flow's final one, and every cell of it draws from VPUMP at the ring's
# rate: four flops need no port buffers and no more than the smallest clock buffer.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
