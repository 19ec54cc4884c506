# =============================================================================
# synth.tcl -- Yosys flow for dalsteer_logic on sky130_fd_sc_hd
# =============================================================================

yosys -import

set rtl     $::env(LOGIC_RTL)
set liberty $::env(LOGIC_LIBERTY)
set out_dir $::env(LOGIC_OUT)
set top     dalsteer_logic

# -----------------------------------------------------------------------------
# Elaborate
# -----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang --top $top {*}$rtl
hierarchy -check -top $top
synth -flatten -top $top

# no latches
select -assert-none t:\$dlatch* t:\$_DLATCH*

# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

# Only plain always-on cells are mapped. The weak _0 sizes are left out too,
# to keep the edges at the register inputs fast.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *_0}

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Buffer any output that is wired straight to another port, because a SPICE
# subcircuit cannot short two of its pins without an ideal element.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------

check -assert -mapped
select -assert-none t:\$*
tee -o $out_dir/dalsteer_logic.stat stat -liberty $liberty
# The used cell definitions go along, so tie-cell pins left open keep a
# direction.
hierarchy -top $top -purge_lib
write_json $out_dir/dalsteer_logic.json
write_verilog -noattr $out_dir/dalsteer_logic.v
