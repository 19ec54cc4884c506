# =============================================================================
# gain_step.tcl -- full scale after GAIN steps 7 to 0 and 0 to 7, awake
# =============================================================================
#
# Usage: tclsh benches/gain_step.tcl   (from the project root, under signoff,
# which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [info script]] cellruns.tcl]

proc fail {message} {
    puts stderr "gain_step: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set kit "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# The awake operating points at GAIN = 0 and 7 give the two full scales.
if {[catch {
    set decks [list \
        awake_0 [lindex [cellruns::wake_decks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit 0] 0] \
        awake_7 [lindex [cellruns::wake_decks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit 7] 0] \
        gain_step [cellruns::step_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit]]
} message]} {
    fail $message
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
foreach {name text} $decks {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp ($message), see [file join $env(SIGNOFF_DIR) $name.log]"
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    lassign [cellruns::step_figures awake_0.log awake_7.log gain_step.txt] low high down up
    set worst [modes::worst [lindex $down 0] [lindex $up 0]]
} message]} {
    fail $message
}
puts [format "time_us = %.4f"         [expr {1e6 * $worst}]]
puts [format "down_us = %.4f"         [expr {1e6 * [lindex $down 0]}]]
puts [format "up_us = %.4f"           [expr {1e6 * [lindex $up 0]}]]
puts [format "down_delay_us = %.4f"   [expr {1e6 * [lindex $down 1]}]]
puts [format "down_tau_us = %.4f"     [expr {1e6 * [lindex $down 2]}]]
puts [format "up_delay_us = %.4f"     [expr {1e6 * [lindex $up 1]}]]
puts [format "up_tau_us = %.4f"       [expr {1e6 * [lindex $up 2]}]]
puts [format "fullscale0_ua = %.3f"   [expr {1e6 * $low}]]
puts [format "fullscale7_ua = %.3f"   [expr {1e6 * $high}]]
