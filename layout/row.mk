# =============================================================================
# row.mk -- drawing, picture and extraction of the steering row
# =============================================================================

ROW_SAVED_GOAL := $(.DEFAULT_GOAL)

ROW_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
ROW_MAGICRC  := $(ROW_PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ROW_PYTHON   ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
ROW_OUT      := build/layout
ROW_GDS      := $(ROW_OUT)/dalsteer_row.gds
ROW_CONFIG   := signoff/dalsteer_row.toml
ROW_SOURCES  := layout/dalsteer_row.tcl layout/row_cells.tcl cells/dalsteer_array.map gen/sitemap.tcl

.PHONY: row row-png row-extract row-check row-signoff row-clean

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

row: $(ROW_GDS)

# Magic reports a script error and still exits 0, so the GDS is removed first
# and must exist afterwards.
$(ROW_GDS): $(ROW_SOURCES)
	mkdir -p $(ROW_OUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(ROW_MAGICRC) layout/dalsteer_row.tcl \
	  < /dev/null > $(ROW_OUT)/row_magic.log 2>&1
	@test -s $@ || { tail -20 $(ROW_OUT)/row_magic.log; echo "row: no $@"; exit 1; }
	@grep '^row:' $(ROW_OUT)/row_magic.log

# -----------------------------------------------------------------------------
# Picture and checks
# -----------------------------------------------------------------------------

row-png: $(ROW_GDS)
	$(ROW_PYTHON) layout/array_png.py $(ROW_GDS) doc/row.png 960 740

row-extract: $(ROW_GDS)
	signoff extract $(ROW_CONFIG) dalsteer_row

row-check: $(ROW_GDS)
	signoff run $(ROW_CONFIG) --only drc,lvs,pex

row-signoff: $(ROW_GDS)
	signoff run $(ROW_CONFIG)

row-clean:
	rm -f $(ROW_GDS) $(ROW_OUT)/row_magic.log

.DEFAULT_GOAL := $(if $(ROW_SAVED_GOAL),$(ROW_SAVED_GOAL),row)
