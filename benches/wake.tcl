# =============================================================================
# wake.tcl -- full-scale current from SLEEP's fall
# =============================================================================
#
# Usage: tclsh benches/wake.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_GAIN)

source [file join [file dirname [info script]] cellruns.tcl]

proc fail {message} {
    puts stderr "wake: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_GAIN PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
if {[catch {modes::gain_code $env(SIGNOFF_GAIN)} gain]} { fail $gain }
set kit  "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

if {[catch {cellruns::wake_decks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit $gain} decks]} {
    fail $decks
}
lassign $decks awake wake

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
foreach {name text} [list awake $awake wake $wake] {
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

if {[catch {cellruns::wake_figures awake.log wake.txt} figures]} {
    fail $figures
}
lassign $figures final wake delay tau
puts [format "time_us = %.4f"      [expr {1e6 * $wake}]]
puts [format "delay_us = %.4f"     [expr {1e6 * $delay}]]
puts [format "tau_us = %.4f"       [expr {1e6 * $tau}]]
puts [format "fullscale_ua = %.3f" [expr {1e6 * $final}]]
