# =============================================================================
# layout.mk -- drawing, picture and sign-off of the current-source array
# =============================================================================

# The including Makefile keeps its default goal, standalone use draws the array.
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_PDK_ROOT  ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
LAYOUT_MAGICRC   := $(LAYOUT_PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_OUT       := build/layout
LAYOUT_GDS       := $(LAYOUT_OUT)/dalsteer_array.gds
LAYOUT_CONFIG    := signoff/dalsteer_array.toml
LAYOUT_SOURCES   := layout/dalsteer_array.tcl cells/dalsteer_array.map gen/sitemap.tcl

.PHONY: layout layout-png layout-extract layout-caps layout-signoff layout-clean

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

layout: $(LAYOUT_GDS)

# Magic reports a script error and still exits 0, so the GDS is removed first
# and must exist afterwards.
$(LAYOUT_GDS): $(LAYOUT_SOURCES)
	mkdir -p $(LAYOUT_OUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/dalsteer_array.tcl \
	  < /dev/null > $(LAYOUT_OUT)/magic.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_OUT)/magic.log; echo "layout: no $@"; exit 1; }

# -----------------------------------------------------------------------------
# Picture and checks
# -----------------------------------------------------------------------------

layout-png: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/array_png.py $(LAYOUT_GDS) doc/array.png

layout-extract: $(LAYOUT_GDS)
	signoff extract $(LAYOUT_CONFIG) dalsteer_array

layout-caps: layout-extract
	tclsh tools/array_caps.tcl build/extracted/dalsteer_array.spice

layout-signoff: $(LAYOUT_GDS)
	signoff run $(LAYOUT_CONFIG)

layout-clean:
	rm -rf $(LAYOUT_OUT)

.DEFAULT_GOAL := $(if $(LAYOUT_SAVED_GOAL),$(LAYOUT_SAVED_GOAL),layout)
