# =============================================================================
# parameter_run.tcl -- model parameters from the block runs of one corner
# =============================================================================
#
# Usage: tclsh model/parameter_run.tcl   (from the project root, under signoff,
# which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner)

source [file join [file dirname [info script]] .. benches cellruns.tcl]

proc fail {message} {
    puts stderr "parameter_run: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS
              SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set kit    "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# One deck at a time, so that a corner holds one ngspice.
if {[catch {
    set decks [dict merge [cellruns::decks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit] \
        [cellruns::mode_decks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit]]
} message]} {
    fail $message
}
cd $folder
dict for {name text} $decks {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp ($message), see [file join $folder $name.log]"
    }
    set log [wave::text $name.log]
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b[^\n]*} {(?i)error:[^\n]*} {Timestep too small}
                     {simulation\(s\) aborted}} {
        if {[regexp $pattern $log line]} {
            fail "ngspice: [string trim $line], see [file join $folder $name.log]"
        }
    }
}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

if {[catch {cellruns::measure $folder $vdd 1} parameters]} {
    fail $parameters
}
set corner [format "corner %s: process %s, %s V, %s C" $env(SIGNOFF_CORNER) $env(SIGNOFF_PROCESS) \
    $vdd $env(SIGNOFF_TEMP)]
model::write_parameters $parameters parameters.par [list "block runs at the $corner"]

set cells [dict get $parameters cells]
puts [format "t1_current_ua = %.4f"       [expr {1e6 * [dict get $cells T1 current]}]]
puts [format "b0_current_ua = %.4f"       [expr {1e6 * [dict get $cells B0 current]}]]
puts [format "t1_arrive_delay_ps = %.2f"  [expr {1e12 * [dict get $cells T1 arrive_delay]}]]
puts [format "t18_arrive_delay_ps = %.2f" [expr {1e12 * [dict get $cells T18 arrive_delay]}]]
puts [format "t1_rise_time_ps = %.2f"     [expr {1e12 * [dict get $cells T1 rise_time]}]]
puts [format "t1_fall_time_ps = %.2f"     [expr {1e12 * [dict get $cells T1 fall_time]}]]
set modes [dict get $parameters modes]
puts [format "gain0_ratio = %.5f"         [lindex [dict get $modes ratio] 0]]
puts [format "gain3_ratio = %.5f"         [lindex [dict get $modes ratio] 3]]
foreach gain {0 7} wake [dict get $modes wake] {
    puts [format "wake%d_delay_us = %.4f" $gain [expr {1e6 * [lindex $wake 0]}]]
    puts [format "wake%d_tau_us = %.4f"   $gain [expr {1e6 * [lindex $wake 1]}]]
}
