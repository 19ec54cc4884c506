# =============================================================================
# flow.mk -- the logic through the stock OpenROAD flow
# =============================================================================

FLOW_RUN := build/flow

.PHONY: flow flow-clean

# The flow starts every run from an empty folder and keeps its log there.
flow:
	tclsh flow/flow.tcl $(FLOW_RUN)
	tclsh tools/flow_meas.tcl $(FLOW_RUN)

flow-clean:
	rm -rf $(FLOW_RUN)
