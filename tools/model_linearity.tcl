# =============================================================================
# model_linearity.tcl -- INL and DNL of the model from cell currents
# =============================================================================

source [file join [file dirname [info script]] model.tcl]

wave::main {
    set options [wave::options $argv {-work ""}]
    set work [dict get $options -work]
    if {$work eq ""} {
        set work [file join $model::root build work_model]
    }
    set currents [model::read_currents [dict get $options file]]
    set result [model::linearity $currents $work]
    list \
        pass     [dict get $result pass] \
        inl_lsb  [dict get $result inl_lsb] \
        dnl_lsb  [dict get $result dnl_lsb] \
        inl_code [dict get $result inl_code] \
        dnl_code [dict get $result dnl_code]
}
