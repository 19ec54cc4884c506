# =============================================================================
# model.mk -- model parameter sets, speed and tone sweep
# =============================================================================

MODEL_CONFIG  := model/dalsteer_model.toml
MODEL_CORNERS := tt,slow,fast
MODEL_JOBS    := 2
MODEL_RUN     := build/model-parameters
MODEL_COMMAND := signoff sim $(MODEL_CONFIG) cellruns --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) \
                 --out $(MODEL_RUN)

.PHONY: model-parameters

# Two corners at a time, each running its decks one after the other, so that
# the run can share the machine. signoff empties its output folder first, so
# the log is kept beside it.
model-parameters: logic layout
	mkdir -p build
	$(MODEL_COMMAND) > build/model-parameters.log 2>&1; \
	  status=$$?; cat build/model-parameters.log; exit $$status
	tclsh model/parameter_sets.tcl $(MODEL_RUN) -command "$(MODEL_COMMAND)" \
	  -corners "$(MODEL_CORNERS)"

# -----------------------------------------------------------------------------
# Speed
# -----------------------------------------------------------------------------

.PHONY: model-speed

SPEED_RUN ?= build/signoff/dalsteer

# A benchmark on the committed tt set. It fails when the run folder holds no
# CPU time of the transistor sine.
model-speed:
	tclsh model/speed.tcl -parameters model/dalsteer_tt.par -run $(SPEED_RUN) -work build/model-speed

# -----------------------------------------------------------------------------
# Tone sweep
# -----------------------------------------------------------------------------

.PHONY: sweep

# RUN counts only when given, not as the plots' default.
SWEEP_RUN   = $(if $(filter command line environment,$(origin RUN)),$(RUN))
SWEEP_LABEL = $(if $(SWEEP_RUN),$(RUN_LABEL))

# The model at 16 tones and three corners from the committed sets. RUN adds
# the transistor sines of a sign-off run folder. Needs gnuplot with the
# pngcairo terminal.
sweep:
	tclsh model/sweep.tcl -run "$(SWEEP_RUN)" -label "$(SWEEP_LABEL)" -out build/sweep \
	  -plot doc/dynamic_sweep.png
