# =============================================================================
# flow.tcl -- stock OpenROAD flow of the logic, violations and slack
# =============================================================================
#
# Usage: tclsh benches/flow.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR)

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set root [file normalize [file join [file dirname [info script]] ..]]
set run  [file normalize $env(SIGNOFF_DIR)]

# The whole flow output stays in flow.log in the run folder.
if {[catch {exec tclsh [file join $root flow flow.tcl] $run >@ stderr 2>@ stderr}]} {
    fail "the flow failed, see [file join $run flow.log]"
}

# violations counts the last detailed-route DRC, the antenna nets after
# routing and the KLayout DRC items of the final GDS.
if {[catch {exec tclsh [file join $root tools flow_meas.tcl] $run >@ stdout 2>@ stderr}]} {
    fail "the flow's reports could not be read"
}
