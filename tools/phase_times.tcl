# =============================================================================
# phase_times.tcl -- seconds of each check in a sign-off report
# =============================================================================
#
# Usage: tclsh tools/phase_times.tcl build/signoff/NAME/report.json

package require json

proc phase_times {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    if {![dict exists $report checks] || [dict size [dict get $report checks]] == 0} {
        error "$path lists no checks"
    }
    set lines {}
    dict for {name check} [dict get $report checks] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            error "$path: check $name has no time"
        }
        set status [expr {[dict exists $check status] ? [dict get $check status] : "?"}]
        lappend lines [format "%-10s %-8s %8.1f s" $name $status [dict get $check seconds]]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "phase_times.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/phase_times.tcl REPORT"
        exit 1
    }
    if {[catch {phase_times [lindex $argv 0]} lines]} {
        puts stderr "phase_times: $lines"
        exit 1
    }
    puts [join $lines \n]
}
