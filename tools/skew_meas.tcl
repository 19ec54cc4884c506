# =============================================================================
# skew_meas.tcl -- row skew and clock delay from a skew bench log
# =============================================================================
#
# Usage: tclsh tools/skew_meas.tcl [LOG]   (default: run.log in SIGNOFF_DIR)

source [file join [file dirname [info script]] skew.tcl]

wave::main {
    set path [wave::log_argument $argv]
    set delays [skew::delays [skew::read $path]]
    set result [skew::spread $delays]
    set on  [lmap {key delay} $delays {expr {[lindex $key 1] eq "on" ? $delay : [continue]}}]
    set off [lmap {key delay} $delays {expr {[lindex $key 1] eq "off" ? $delay : [continue]}}]
    list \
        skew_ps      [dict get $result skew_ps] \
        delay_ps     [dict get $result delay_ps] \
        delay_on_ps  [expr {[tcl::mathop::+ {*}$on] / [llength $on]}] \
        delay_off_ps [expr {[tcl::mathop::+ {*}$off] / [llength $off]}]
}
