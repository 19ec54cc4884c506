# =============================================================================
# ramp.tcl -- DNL and INL of a code ramp run
# =============================================================================

source [file join [file dirname [info script]] linearity.tcl]

wave::main {
    set options [wave::options $argv {-codes ""}]
    if {[dict get $options -codes] eq ""} {
        error "option -codes is required"
    }
    set codes [wave::codes [dict get $options -codes]]

    set result [linearity::measure [dict get $options file] $codes]
    list \
        min_step_lsb [dict get $result min_step_lsb] \
        dnl_lsb      [dict get $result dnl_lsb] \
        inl_lsb      [dict get $result inl_lsb] \
        steps        [dict get $result steps]
}
