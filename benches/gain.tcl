# =============================================================================
# gain.tcl -- full scale at one gain code, operating point
# =============================================================================
#
# Usage: tclsh benches/gain.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_GAIN)

source [file join [file dirname [info script]] cellruns.tcl]
source [file join [file dirname [info script]] .. tools modes.tcl]

proc fail {message} {
    puts stderr "gain: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_GAIN} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
if {[catch {modes::gain_code $env(SIGNOFF_GAIN)} gain]} { fail $gain }
set vdd  $env(SIGNOFF_VDD)

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

# Every pair steers to OUTP, so the groups' sum is the full scale of OUTP.
if {[catch {cellruns::operating_point $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        "gain -- full scale of bias, array and switch pairs at gain $gain" $gain} text]} {
    fail $text
}
set text [string map [list "\n.endc" "\nprint i(vdd)\n.endc"] $text]

cd $env(SIGNOFF_DIR)
set channel [open gain.sp w]
puts $channel $text
close $channel
if {[catch {exec ngspice -b gain.sp > gain.log 2>@1} message]} {
    fail "ngspice failed ($message), see [file join $env(SIGNOFF_DIR) gain.log]"
}
if {[catch {
    lassign [model::operating_point gain.log] currents iref
    set supply [modes::supply gain.log]
} message]} {
    fail $message
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set fullscale 0.0
dict for {group current} $currents {
    set fullscale [expr {$fullscale + $current}]
}
set ideal [expr {($gain + 1) / 8.0 * 255.0 / 8.0 * $iref}]
puts [format "error_pct = %.4f"    [expr {100.0 * ($fullscale - $ideal) / $ideal}]]
puts [format "fullscale_ua = %.3f" [expr {1e6 * $fullscale}]]
puts [format "iref_ua = %.4f"      [expr {1e6 * $iref}]]
puts [format "bias_ua = %.3f"      [expr {1e6 * $supply}]]
puts [format "analog_mw = %.4f"    [expr {1e3 * $vdd * ($supply + $fullscale)}]]
