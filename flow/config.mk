# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for havel_capture
# ---------------------------------------------------------------------------

export DESIGN_NAME     = havel_capture
export DESIGN_NICKNAME = havel_capture
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/havel_capture.sv
export SDC_FILE           = $(DESIGN_DIR)/havel_capture.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the kit's slow and fast Liberty. At 1.60 V the ss cells are
# slower at -40 C than at 100 C (temperature inversion), so the cold view
# is the slow corner.
LIBERTY_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 47 flops and their logic
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5 5 65 65
export PLACE_DENSITY = 0.5
