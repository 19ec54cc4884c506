# =============================================================================
# crossings.mk -- corner crossings of the converter, outside CI
# =============================================================================

CROSSINGS_CONFIG  := crossings/dalsteer_crossings.toml
CROSSINGS_CORNERS := fast_hot_low_supply,slow_hot,slow_cold_low_passives,fast_hot_high_passives
CROSSINGS_BENCHES := fullscale settle glitch
CROSSINGS_OUT     := build/crossings

.PHONY: crossings

# Two simulations at a time, so that the run can share the machine. signoff
# empties its output folder first, so the log is kept beside it.
crossings: logic layout
	mkdir -p build
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  -j 2 --out $(CROSSINGS_OUT) > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status
