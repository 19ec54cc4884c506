# =============================================================================
# Makefile -- Dalsteer build, tests and benches
# =============================================================================

CONFIG := signoff/dalsteer.toml

.PHONY: all generate check-generated test blocks sine signoff clean

all: logic

include logic/logic.mk

# -----------------------------------------------------------------------------
# Generated netlists and decks
# -----------------------------------------------------------------------------

generate:
	tclsh gen/dalsteer_array.tcl > cells/dalsteer_array.spice
	tclsh gen/dalsteer_top.tcl > cells/dalsteer.spice
	tclsh gen/benches.tcl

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

sine: logic
	signoff sim $(CONFIG) sine --corner tt

signoff: logic
	signoff run $(CONFIG)

clean: logic-clean
	rm -rf build spec
