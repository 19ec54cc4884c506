# =============================================================================
# logic.mk -- build and checks for dalsteer_logic
# =============================================================================

# The including Makefile keeps its default goal, standalone use builds logic.
LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_PDK_ROOT   ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
LOGIC_CELL_DIR   := $(LOGIC_PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY    := $(LOGIC_CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE  := $(LOGIC_CELL_DIR)/spice/sky130_fd_sc_hd.spice

# Simulations take the clock gate's behaviour, synthesis the kit's cell.
LOGIC_RTL        := rtl/dalsteer_logic.sv rtl/dalsteer_clock_gate.sv
LOGIC_SYNTH_RTL  := rtl/dalsteer_logic.sv rtl/dalsteer_clock_gate_kit.sv
LOGIC_PINS       := CLK RST_N D SIGNED SLEEP T B SLEEP_Q
LOGIC_OUT        := build/logic
LOGIC_WORK       := build/work_logic
LOGIC_JSON       := $(LOGIC_OUT)/dalsteer_logic.json
LOGIC_NETLIST    := $(LOGIC_OUT)/dalsteer_logic.spice

LOGIC_TB         := tests/logic_rtl_tb.sv
LOGIC_BENCH      := benches/blocks/logic_tt.sp

LOGIC_YOSYS_ENV  := TMPDIR=/tmp TERM=$${TERM:-dumb}

.PHONY: logic logic-test logic-rtl logic-gl logic-bench logic-clean

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

logic: $(LOGIC_NETLIST)

# ABC hangs when TMPDIR is a long path, so Yosys always gets /tmp.
$(LOGIC_JSON): $(LOGIC_SYNTH_RTL) logic/synth.tcl
	mkdir -p $(LOGIC_OUT)
	$(LOGIC_YOSYS_ENV) LOGIC_RTL="$(LOGIC_SYNTH_RTL)" LOGIC_LIBERTY=$(LOGIC_LIBERTY) \
	  LOGIC_OUT=$(LOGIC_OUT) yosys -q -l $(LOGIC_OUT)/synth.log -c logic/synth.tcl

$(LOGIC_NETLIST): $(LOGIC_JSON) logic/netlist.tcl
	tclsh logic/netlist.tcl -json $(LOGIC_JSON) -kit $(LOGIC_KIT_SPICE) \
	  -ports "$(LOGIC_PINS)" -out $@

# -----------------------------------------------------------------------------
# RTL and gate-level tests
# -----------------------------------------------------------------------------

logic-test: logic-rtl logic-gl

logic-rtl: $(LOGIC_TB) $(LOGIC_RTL)
	mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_WORK)/logic_rtl_tb.vvp \
	  $(LOGIC_TB) $(LOGIC_RTL)
	vvp -n $(LOGIC_WORK)/logic_rtl_tb.vvp

# The same testbench runs on the mapped netlist with the kit's functional models.
logic-gl: $(LOGIC_TB) $(LOGIC_JSON)
	mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=\#0 \
	  -o $(LOGIC_WORK)/logic_gl_tb.vvp $(LOGIC_TB) $(LOGIC_OUT)/dalsteer_logic.v \
	  $(LOGIC_CELL_DIR)/verilog/primitives.v $(LOGIC_CELL_DIR)/verilog/sky130_fd_sc_hd.v
	vvp -n $(LOGIC_WORK)/logic_gl_tb.vvp

# -----------------------------------------------------------------------------
# Transistor smoke bench, tt and ss
# -----------------------------------------------------------------------------

# The .spiceinit in the run folder selects the kit's HSPICE compatibility mode
# and skips the model check, which cuts the deck's load time from about 40 s
# to about 9 s. The ss copy swaps the model corner, supply and temperature.
logic-bench: $(LOGIC_NETLIST) $(LOGIC_BENCH)
	mkdir -p $(LOGIC_WORK)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' \
	  > $(LOGIC_WORK)/.spiceinit
	cp $(LOGIC_BENCH) $(LOGIC_WORK)/logic_tt.sp
	sed -e 's/^\(\.lib .*sky130\.lib\.spice\) tt$$/\1 ss/' \
	    -e 's/^\(\.param vdd_level *=\).*/\1 1.62/' \
	    -e 's/^\.temp .*/.temp -40/' \
	    $(LOGIC_BENCH) > $(LOGIC_WORK)/logic_ss.sp
	grep -q '^\.lib .* ss$$' $(LOGIC_WORK)/logic_ss.sp
	grep -q '^\.param vdd_level *= 1\.62$$' $(LOGIC_WORK)/logic_ss.sp
	grep -q '^\.temp -40$$' $(LOGIC_WORK)/logic_ss.sp
	cd $(LOGIC_WORK) && for corner in tt ss; do \
	  ngspice -b logic_$$corner.sp > logic_$$corner.log 2>&1 \
	    || { tail -n 20 logic_$$corner.log; exit 1; }; \
	done
	@status=0; \
	for corner in tt ss; do \
	  echo "--- $$corner"; \
	  sed -n '/^vdd = /,/^Total elapsed/p' $(LOGIC_WORK)/logic_$$corner.log; \
	  grep -q '^errors = 0$$' $(LOGIC_WORK)/logic_$$corner.log || status=1; \
	done; \
	exit $$status

logic-clean:
	rm -rf $(LOGIC_OUT) $(LOGIC_WORK)

ifeq ($(firstword $(MAKEFILE_LIST)),logic/logic.mk)
.DEFAULT_GOAL := logic
else
.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
endif
