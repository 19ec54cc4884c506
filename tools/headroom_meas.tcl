# =============================================================================
# headroom_meas.tcl -- largest group current change from a headroom log
# =============================================================================
#
# Usage: tclsh tools/headroom_meas.tcl [LOG]   (default: run.log in SIGNOFF_DIR)

source [file join [file dirname [info script]] headroom.tcl]

wave::main {
    set path [wave::log_argument $argv]
    set result [headroom::worst [headroom::read $path]]
    list \
        headroom_pct [dict get $result headroom_pct] \
        reference_ua [expr {1e6 * [dict get $result reference]}]
}
