# =============================================================================
# settle_meas.tcl -- settling time of a full-scale step run
# =============================================================================

source [file join [file dirname [info script]] settle.tcl]

wave::main {
    set options [wave::options $argv {-codes ""}]
    if {[dict get $options -codes] eq ""} {
        error "option -codes is required"
    }
    set codes [wave::codes [dict get $options -codes]]

    set result [settle::measure [dict get $options file] $codes]
    set figures [list time_ns [expr {1e9 * [dict get $result worst]}]]
    foreach direction {rise fall} {
        if {[dict exists $result $direction]} {
            lappend figures ${direction}_ns [expr {1e9 * [dict get $result $direction]}]
        }
    }
    set figures
}
