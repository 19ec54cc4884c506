# =============================================================================
# plots.mk -- datasheet plots from a sign-off run folder
# =============================================================================

# The including Makefile keeps its default goal.
PLOTS_SAVED_GOAL := $(.DEFAULT_GOAL)

RUN       ?= build/signoff/dalsteer
RUN_LABEL ?= run in $(RUN)
PLOTS_OUT := doc

.PHONY: plots

# Needs gnuplot with the pngcairo terminal and Icarus for the model's transfer.
plots:
	tclsh doc/plots.tcl $(RUN) -label "$(RUN_LABEL)" -out $(PLOTS_OUT) -work build/plots

.DEFAULT_GOAL := $(PLOTS_SAVED_GOAL)
