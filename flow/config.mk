# =============================================================================
# config.mk -- ORFS design settings for dalsteer_logic
# =============================================================================

DALSTEER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
DALSTEER_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = dalsteer_logic
export DESIGN_NICKNAME    = dalsteer_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(DALSTEER_ROOT)/rtl/dalsteer_logic.sv \
                            $(DALSTEER_ROOT)/rtl/dalsteer_clock_gate_kit.sv
export SDC_FILE           = $(DALSTEER_ROOT)/flow/dalsteer_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(DALSTEER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(DALSTEER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims past zero at both corners, because it works on estimated
# parasitics and the slack is read again after extraction.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# -----------------------------------------------------------------------------
# Clock tree and outputs
# -----------------------------------------------------------------------------

# The register's clock passes the clock gate, so every buffer ahead of the
# flip-flops comes out of the half period that T, B and SLEEP_Q have before
# the falling edge. The tree is built on the gated net alone, since the clock
# port has only two sinks (the gate and the sleep flip-flop) and a tree there
# added two buffers. Output ports get no buffer, so each output is a
# flip-flop's Q, sized by the resizer for the port load.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -clk_nets register_clk
export BUFFER_PORTS_ARGS  = -inputs
