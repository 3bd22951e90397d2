# vt_seq on the stock OpenROAD flow, sky130hd

export DESIGN_NAME = vt_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/vt_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/vt_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.1 ns. Each corner's own extraction afterwards moves the
# slack by a few tens of picoseconds.
export HOLD_SLACK_MARGIN = 0.1

# Keep the core sparse. At 30% and 0.60 the router stuck on three met1
# markers for 13 minutes.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.50

export EQUIVALENCE_CHECK = 0
