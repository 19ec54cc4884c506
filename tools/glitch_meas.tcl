# =============================================================================
# glitch_meas.tcl -- midscale glitch impulse of a transition run
# =============================================================================

source [file join [file dirname [info script]] glitch.tcl]

wave::main {
    set options [wave::options $argv {-codes ""}]
    if {[dict get $options -codes] eq ""} {
        error "option -codes is required"
    }
    set codes [wave::codes [dict get $options -codes]]

    set result [glitch::measure [dict get $options file] $codes]
    list \
        ratio           [dict get $result ratio] \
        impulse_ref_pvs [expr {1e12 * [dict get $result impulse_reference]}] \
        impulse_mid_pvs [expr {1e12 * [dict get $result impulse_midscale]}] \
        tau_ps          [expr {1e12 * [dict get $result tau]}] \
        td_ps           [expr {1e12 * [dict get $result td]}] \
        tail_lsb        [dict get $result tail_lsb]
}
