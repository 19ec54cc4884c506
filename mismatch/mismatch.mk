# =============================================================================
# mismatch.mk -- 128-point transistor sine over mismatch samples, outside CI
# =============================================================================

MISMATCH_SAMPLES := 5
MISMATCH_CORNER  := slow
MISMATCH_JOBS    := 6
MISMATCH_OUT     := build/mismatch-sine
MISMATCH_FIGURES := sfdr_db,sndr_db,excess_sfdr_db,circuit_error_lsb,clock_spread_ps,start_current_pct,power_mw,model_sndr_db,model_circuit_error_lsb,model_circuit_error_diff_lsb

.PHONY: mismatch-sine

# The nominal run and every sample at once, each about 2.1 GB. signoff
# empties its output folder first, so the log and the table are kept beside it.
mismatch-sine: logic layout
	mkdir -p $(MISMATCH_OUT)
	echo "make mismatch-sine, commit $$(git describe --always --dirty), $$(date -u '+%Y-%m-%d %H:%M UTC')" \
	  > $(MISMATCH_OUT)/run.txt
	status=0; \
	signoff sim $(CONFIG) sine --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/runs > $(MISMATCH_OUT)/runs.log 2>&1 || status=1; \
	cat $(MISMATCH_OUT)/runs.log; \
	tclsh tools/sample_table.tcl -run $(MISMATCH_OUT)/run.txt -out $(MISMATCH_OUT)/table.md \
	  -bench sine -corner $(MISMATCH_CORNER) -samples $(MISMATCH_SAMPLES) \
	  -figures $(MISMATCH_FIGURES) $(MISMATCH_OUT)/runs/spec || status=1; \
	exit $$status
