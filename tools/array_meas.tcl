# =============================================================================
# array_meas.tcl -- worst group current error from an array bench log
# =============================================================================
#
# Usage: tclsh tools/array_meas.tcl [LOG]   (default: run.log in SIGNOFF_DIR)

source [file join [file dirname [info script]] array.tcl]

wave::main {
    if {$argc > 1} {
        error "usage: array_meas.tcl ?LOG?"
    }
    if {$argc == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "no log given and SIGNOFF_DIR is not set"
    }
    set result [array_current::worst [array_current::read $path]]
    list \
        error_pct    [dict get $result error_pct] \
        reference_ua [expr {1e6 * [dict get $result reference]}]
}
