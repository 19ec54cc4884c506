# =============================================================================
# fullscale_meas.tcl -- full-scale error from a measure log
# =============================================================================

source [file join [file dirname [info script]] fullscale.tcl]

wave::main {
    set options [wave::options $argv {}]
    set result [fullscale::measure [dict get $options file]]
    list \
        error_pct   [dict get $result error_pct] \
        error_p_pct [dict get $result error_p_pct] \
        error_n_pct [dict get $result error_n_pct]
}
