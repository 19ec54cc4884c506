# =============================================================================
# bias.mk -- drawing, picture and sign-off of the bias
# =============================================================================

BIAS_SAVED_GOAL := $(.DEFAULT_GOAL)

BIAS_PDK_ROOT  ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
BIAS_MAGICRC   := $(BIAS_PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BIAS_PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BIAS_OUT       := build/layout
BIAS_GDS       := $(BIAS_OUT)/dalsteer_bias.gds
BIAS_CONFIG    := signoff/dalsteer_bias.toml

.PHONY: layout bias-layout bias-png bias-extract bias-signoff

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

layout: $(BIAS_GDS)
bias-layout: $(BIAS_GDS)

# Magic reports a script error and still exits 0, so the GDS is removed first
# and must exist afterwards.
$(BIAS_GDS): layout/dalsteer_bias.tcl gen/bias_gates.tcl gen/bias_sizes.tcl
	mkdir -p $(BIAS_OUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(BIAS_MAGICRC) layout/dalsteer_bias.tcl \
	  < /dev/null > $(BIAS_OUT)/bias_magic.log 2>&1
	@test -s $@ || { tail -20 $(BIAS_OUT)/bias_magic.log; echo "layout: no $@"; exit 1; }

# -----------------------------------------------------------------------------
# Picture and checks
# -----------------------------------------------------------------------------

bias-png: $(BIAS_GDS)
	$(BIAS_PYTHON) layout/array_png.py $(BIAS_GDS) doc/bias.png

bias-extract: $(BIAS_GDS)
	signoff extract $(BIAS_CONFIG) dalsteer_bias

# The headroom bench also simulates the extracted array.
bias-signoff: $(BIAS_GDS) $(BIAS_OUT)/dalsteer_array.gds
	signoff run $(BIAS_CONFIG)

.DEFAULT_GOAL := $(if $(BIAS_SAVED_GOAL),$(BIAS_SAVED_GOAL),bias-layout)
