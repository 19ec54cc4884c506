# =============================================================================
# Makefile -- Dalsteer build, tests and benches
# =============================================================================

CONFIG := signoff/dalsteer.toml

.PHONY: all generate check-generated test sine signoff clean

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

test: logic-rtl
	tclsh tests/run.tcl

sine: logic
	signoff sim $(CONFIG) sine --corner tt

signoff: logic
	signoff run $(CONFIG)

clean: logic-clean
	rm -rf build spec
