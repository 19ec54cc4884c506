# =============================================================================
# headroom_meas.tcl -- largest group current change from a headroom log
# =============================================================================
#
# Usage: tclsh tools/headroom_meas.tcl [LOG]   (default: run.log in SIGNOFF_DIR)

source [file join [file dirname [info script]] headroom.tcl]

wave::main {
    if {$argc > 1} {
        error "usage: headroom_meas.tcl ?LOG?"
    }
    if {$argc == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "no log given and SIGNOFF_DIR is not set"
    }
    set result [headroom::worst [headroom::read $path]]
    list \
        headroom_pct [dict get $result headroom_pct] \
        reference_ua [expr {1e6 * [dict get $result reference]}]
}
