# =============================================================================
# tools_phase_times.tcl -- sign-off check time tests
# =============================================================================

source [file join $tools phase_times.tcl]

test phase_times_known {
    set lines [phase_times [file join $cases report_times.json]]
    expect {[llength $lines] == 3}
    expect {[regexp {^spec\s+fail\s+1234\.5 s$} [lindex $lines 1]]}
    expect {[regexp {^faults\s+pass\s+321\.0 s$} [lindex $lines 2]]}
}

test phase_times_refuses {
    foreach name {report_no_time report_garbled absent} {
        expect {[catch {phase_times [file join $cases $name.json]}]} $name
    }
}
