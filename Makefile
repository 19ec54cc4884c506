# =============================================================================
# Makefile -- Dalsteer build, tests and benches
# =============================================================================

CONFIG       := signoff/dalsteer.toml
ARRAY_CONFIG := signoff/dalsteer_array.toml

.PHONY: all generate array-netlist check-generated test blocks sine sine-nyquist linearity signoff clean

all: logic layout

include logic/logic.mk
include layout/layout.mk
include layout/row.mk
include layout/bias.mk
include crossings/crossings.mk
include convergence/convergence.mk
include nyquist/nyquist.mk
include mismatch/mismatch.mk
include doc/plots.mk
include model/model.mk
include flow/flow.mk

# the steering row and the bias are part of the layout
layout: $(ROW_GDS)

# -----------------------------------------------------------------------------
# Generated netlists and decks
# -----------------------------------------------------------------------------

generate:
	tclsh gen/dalsteer_map.tcl > cells/dalsteer_array.map
	tclsh gen/dalsteer_array.tcl > cells/dalsteer_array.spice
	tclsh gen/dalsteer_top.tcl > cells/dalsteer.spice
	tclsh gen/dalsteer_bias.tcl > cells/dalsteer_bias.spice
	tclsh gen/dalsteer_row.tcl > cells/dalsteer_row.spice
	tclsh gen/benches.tcl

# the array netlist alone, from the map as it stands
array-netlist:
	tclsh gen/dalsteer_array.tcl > cells/dalsteer_array.spice

# The committed files must be what their generators write now.
check-generated: generate
	git diff --exit-code -- cells benches

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------

test: logic-rtl logic-gl
	tclsh tests/run.tcl

# block benches at tt, outside sign-off
blocks: logic-bench
	cd benches/blocks && ngspice -b latch_tt.sp
	cd benches/blocks && ngspice -b clock_tt.sp

# Every converter bench simulates the extracted array, so the layout comes first.
sine: logic layout
	signoff sim $(CONFIG) sine --corner tt

# The nominal record alone, without the mismatch samples of its rows
sine-nyquist: logic layout
	signoff sim $(CONFIG) sine_nyquist --corner tt --samples 0

linearity: logic layout
	signoff sim $(CONFIG) linearity --corner slow

signoff: logic layout
	signoff run $(CONFIG)
	signoff run $(ARRAY_CONFIG)
	signoff run $(ROW_CONFIG)
	signoff run $(BIAS_CONFIG)

clean: logic-clean layout-clean row-clean
	rm -rf build spec
