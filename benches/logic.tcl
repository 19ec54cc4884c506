# =============================================================================
# logic.tcl -- model bench and reset test on the mapped logic
# =============================================================================
#
# Usage: tclsh benches/logic.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR; build/logic/dalsteer_logic.v comes from make logic)

source [file join [file dirname [info script]] .. tools logic.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set run  [file normalize $env(SIGNOFF_DIR)]
set kit  [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

set sources [list \
    [file join $root model dalsteer_model.sv] \
    [file join $root build logic dalsteer_logic.v] \
    [file join $kit primitives.v] \
    [file join $kit sky130_fd_sc_hd.v]]
foreach path $sources {
    if {![file readable $path]} { fail "cannot read $path" }
}

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

# The kit's functional models, with zero unit delay, stand in for the cells.
# Every module of the cell library is a candidate root, so each bench names
# its own top.
cd $run
foreach bench {logic_tb logic_reset_tb} {
    set compile [list iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0 \
        -s $bench -o $bench.vvp [file join $root benches $bench.sv] {*}$sources]
    if {[catch {exec {*}$compile > $bench.compile.log 2>@1}]} {
        fail "$bench did not compile, see [file join $run $bench.compile.log]"
    }
    if {[catch {exec vvp -n $bench.vvp > $bench.log 2>@1}]} {
        fail "$bench did not run to its end, see [file join $run $bench.log]"
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# The reset test must read all three probes unknown before reset in every
# case of SLEEP, SIGNED and GAIN, or it could not see an unknown after it
# either.
if {[catch {
    set checks   [logic::count logic_tb.log checks]
    set failures [logic::count logic_tb.log failures]
    set samples  [logic::count logic_reset_tb.log reset_samples]
    set unknown  [logic::count logic_reset_tb.log reset_unknown]
    set blind    [logic::count logic_reset_tb.log before_reset_unknown]
} message]} {
    fail $message
}
if {$checks == 0 || $samples == 0} {
    fail "a bench ran no check"
}
if {$blind != 3} {
    fail "only $blind of 3 probes read unknown before reset"
}

puts "failures = $failures"
puts "reset_unknown = $unknown"
