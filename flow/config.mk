export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(LEIRA_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(LEIRA_ROOT)/flow/constraint.sdc

# a pad-less block of a few dozen cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.45

# repair both ends of the supply range, not the typical library alone
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# the kit's slow model of the delay cells' long-channel hvt pfet fails its own parameter check and
# leaks microamps at 105 C, so hold is repaired with plain buffers
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlymetal6s*
