# =============================================================================
# flow_meas.tcl -- violations and slack of a flow run
# =============================================================================
#
# Usage: tclsh tools/flow_meas.tcl RUN_DIR

source [file join [file dirname [info script]] flow.tcl]

wave::main {
    if {$argc != 1} {
        error "usage: flow_meas.tcl RUN_DIR"
    }
    set figures [flow::measure [lindex $argv 0]]
    list \
        violations          [dict get $figures violations] \
        setup_slack_slow_ns [dict get $figures setup_slack_slow_ns] \
        hold_slack_slow_ns  [dict get $figures hold_slack_slow_ns] \
        setup_slack_fast_ns [dict get $figures setup_slack_fast_ns] \
        hold_slack_fast_ns  [dict get $figures hold_slack_fast_ns]
}
