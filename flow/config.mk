export DESIGN_NAME = volpin_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/volpin_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/volpin_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no Liberty at 0 or 70 C. The -40 C views are the slower ss and
# the faster ff at 1.6 and 1.95 V, so they bracket the macro's range.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed 60 um square, far above what the cells need, so that the stock grid's
# met4 and met5 straps (27 um pitch) cross the core and the sixteen pins fit.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
