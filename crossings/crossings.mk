# =============================================================================
# crossings.mk -- corner crossings of the converter, outside CI
# =============================================================================

CROSSINGS_CONFIG        := crossings/dalsteer_crossings.toml
CROSSINGS_CORNERS       := fast_hot_low_supply,slow_hot,slow_cold_low_passives,fast_hot_high_passives
CROSSINGS_BENCHES       := fullscale settle glitch
CROSSINGS_OUT           := build/crossings

# The mode benches run at the same four crossings and at the timer's two
# extremes, at nominal devices (mismatch runs at the configuration's corners).
CROSSINGS_MODE_CORNERS  := $(CROSSINGS_CORNERS),slow_cold_high_supply_high_passives,fast_hot_low_supply_low_passives
CROSSINGS_MODE_BENCHES  := gain wake gain_step
CROSSINGS_MODE_OUT      := build/crossings_modes

.PHONY: crossings crossings-modes crossings-converter

crossings: crossings-converter crossings-modes

# Two simulations at a time, so that the run can share the machine. signoff
# empties its output folder first, so the log is kept beside it.
crossings-converter: logic layout
	mkdir -p build
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  -j 2 --out $(CROSSINGS_OUT) > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

crossings-modes: layout
	mkdir -p build
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_MODE_BENCHES) --corner $(CROSSINGS_MODE_CORNERS) \
	  --samples 0 -j 2 --out $(CROSSINGS_MODE_OUT) > build/crossings_modes.log 2>&1; \
	  status=$$?; cat build/crossings_modes.log; exit $$status
