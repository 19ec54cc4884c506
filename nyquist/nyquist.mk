# =============================================================================
# nyquist.mk -- transistor sine at fs x 101/256, outside CI
# =============================================================================

NYQUIST_CONFIG  := nyquist/dalsteer_nyquist.toml
NYQUIST_CORNERS := tt,slow,fast
NYQUIST_JOBS    := 3
NYQUIST_OUT     := build/nyquist

.PHONY: nyquist-transistors

# One run for each corner, all at once. signoff empties its output folder
# first, so the log and the table are kept beside it.
nyquist-transistors: logic layout
	mkdir -p $(NYQUIST_OUT)
	echo "make nyquist-transistors, commit $$(git describe --always --dirty), $$(date -u '+%Y-%m-%d %H:%M UTC')" \
	  > $(NYQUIST_OUT)/run.txt
	status=0; \
	signoff sim $(NYQUIST_CONFIG) sine_101 --corner $(NYQUIST_CORNERS) -j $(NYQUIST_JOBS) \
	  --out $(NYQUIST_OUT)/runs > $(NYQUIST_OUT)/runs.log 2>&1 || status=1; \
	cat $(NYQUIST_OUT)/runs.log; \
	tclsh nyquist/table.tcl -run $(NYQUIST_OUT)/run.txt -out $(NYQUIST_OUT)/table.md -bench sine_101 \
	  -corners $(NYQUIST_CORNERS) $(NYQUIST_OUT)/runs/spec || status=1; \
	exit $$status
