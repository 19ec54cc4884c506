# =============================================================================
# array_meas.tcl -- worst group current error from an array bench log
# =============================================================================
#
# Usage: tclsh tools/array_meas.tcl [LOG]   (default: run.log in SIGNOFF_DIR)

source [file join [file dirname [info script]] array.tcl]

wave::main {
    set path [wave::log_argument $argv]
    set result [array_current::worst [array_current::read $path]]
    list \
        error_pct    [dict get $result error_pct] \
        reference_ua [expr {1e6 * [dict get $result reference]}]
}
