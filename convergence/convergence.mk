# =============================================================================
# convergence.mk -- time-step convergence of the converter benches, outside CI
# =============================================================================

CONVERGENCE_CONFIG  := convergence/dalsteer_convergence.toml
CONVERGENCE_CORNERS := tt,slow,fast
CONVERGENCE_BENCHES := sine sine_nyquist glitch settle fullscale
CONVERGENCE_JOBS    := 4
CONVERGENCE_RAMP_JOBS := 1
CONVERGENCE_OUT     := build/convergence
CONVERGENCE_TABLE   := doc/convergence.rst
CONVERGENCE_RAMP    := yes

# CONVERGENCE_RAMP=no leaves the ramp out, for a rerun of some records alone.
CONVERGENCE_COMMA   := ,
CONVERGENCE_EMPTY   :=
CONVERGENCE_SPACE   := $(CONVERGENCE_EMPTY) $(CONVERGENCE_EMPTY)
CONVERGENCE_WITH_RAMP = $(filter yes,$(CONVERGENCE_RAMP))
CONVERGENCE_LISTED  = $(strip $(CONVERGENCE_BENCHES) $(if $(CONVERGENCE_WITH_RAMP),ramp))
CONVERGENCE_COMPARE = tclsh tools/convergence.tcl -run $(CONVERGENCE_OUT)/run.txt \
  -out $(CONVERGENCE_TABLE) -corners $(CONVERGENCE_CORNERS) \
  -benches $(subst $(CONVERGENCE_SPACE),$(CONVERGENCE_COMMA),$(CONVERGENCE_LISTED)) \
  $(CONVERGENCE_OUT)/corners/spec $(if $(CONVERGENCE_WITH_RAMP),$(CONVERGENCE_OUT)/ramp/spec)

.PHONY: convergence convergence-table

# Nominal devices only: without --samples 0, signoff sim would also run the
# mismatch samples of the near-Nyquist rows, at every corner given.
# The ramp sweeps its segments at tt alone, so it runs in its own signoff
# sim beside the corners. signoff empties each output folder first, so the
# logs are kept beside them. A failed simulation still leaves the table to be
# written, and the comparison then names every run that is missing.
convergence: logic layout
	mkdir -p $(CONVERGENCE_OUT)
	echo "make convergence CONVERGENCE_RAMP=$(CONVERGENCE_RAMP) CONVERGENCE_BENCHES=\"$(CONVERGENCE_BENCHES)\", commit $$(git describe --always --dirty), $$(date -u '+%Y-%m-%d %H:%M UTC')" \
	  > $(CONVERGENCE_OUT)/run.txt
	tclsh gen/benches.tcl -control tight -out $(CONVERGENCE_OUT)/decks
	status=0; \
	$(if $(CONVERGENCE_WITH_RAMP),signoff sim $(CONVERGENCE_CONFIG) ramp_tight ramp --corner tt \
	  --at segment=0$(CONVERGENCE_COMMA)1$(CONVERGENCE_COMMA)2$(CONVERGENCE_COMMA)3 \
	  -j $(CONVERGENCE_RAMP_JOBS) --out $(CONVERGENCE_OUT)/ramp > $(CONVERGENCE_OUT)/ramp.log 2>&1 & \
	ramp=$$!;) \
	signoff sim $(CONVERGENCE_CONFIG) $(foreach bench,$(CONVERGENCE_BENCHES),$(bench)_tight $(bench)) \
	  --corner $(CONVERGENCE_CORNERS) --samples 0 -j $(CONVERGENCE_JOBS) --out $(CONVERGENCE_OUT)/corners \
	  > $(CONVERGENCE_OUT)/corners.log 2>&1 || status=1; \
	$(if $(CONVERGENCE_WITH_RAMP),wait $$ramp || status=1;) \
	cat $(CONVERGENCE_OUT)/corners.log $(if $(CONVERGENCE_WITH_RAMP),$(CONVERGENCE_OUT)/ramp.log); \
	$(CONVERGENCE_COMPARE) || status=1; \
	exit $$status

convergence-table:
	$(CONVERGENCE_COMPARE)
