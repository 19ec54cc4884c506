# =============================================================================
# flow.tcl -- violations and slack from the ORFS run's reports
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval flow {
    variable libraries [dict create \
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib \
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
}

# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

# Last count of a pattern in a log, as the log's final word on it
proc flow::last_count {path pattern what} {
    set text [wave::text $path]
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "$path: no $what"
    }
    return [wave::integer [lindex $matches end] "$path: $what"]
}

# Routing DRC left by the last detailed-route pass (DRT-0199)
proc flow::route_violations {path} {
    last_count $path {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} \
        "count of routing violations"
}

# Antenna nets of the last check after routing (ANT-0002)
proc flow::antenna_violations {path} {
    last_count $path {^\[INFO ANT-0002\] Found (\S+) net violations\.$} \
        "count of antenna violations"
}

# KLayout DRC items. The database must be closed, so that a run cut short
# never reads as clean.
proc flow::drc_violations {path} {
    set text [wave::text $path]
    if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>\s*$} \
            $text -> items]} {
        error "$path: not a complete KLayout report database"
    }
    return [regexp -all {<item>} $items]
}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

# Reads one corner's report: a "corner NAME LIBERTY" line, then OpenSTA's
# check_setup and report_checks output for max and min paths. Returns the
# worst setup (max) and hold (min) slack in ns.
proc flow::slack {path corner} {
    variable libraries
    if {![dict exists $libraries $corner]} {
        error "unknown corner '$corner'"
    }
    set lines [split [wave::text $path] \n]
    set expected "corner $corner [dict get $libraries $corner]"
    if {[string trim [lindex $lines 0]] ne $expected} {
        error "$path: first line is '[lindex $lines 0]', expected '$expected'"
    }

    set worst [dict create]
    set type ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^(Warning|Error)} $line]} {
            error "$path line $number: [string trim $line]"
        }
        if {[regexp {^Path Type:\s*(\S*)} $line -> found]} {
            if {$type ne ""} {
                error "$path line $number: $type path without a slack"
            }
            if {$found ni {max min}} {
                error "$path line $number: unknown path type '$found'"
            }
            set type $found
            continue
        }
        if {![regexp {slack} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> text state]} {
            error "$path line $number: cannot read '[string trim $line]'"
        }
        if {$type eq ""} {
            error "$path line $number: slack outside a path"
        }
        set value [wave::number $text]
        if {$value eq ""} {
            error "$path line $number: slack is not a number: '$text'"
        }
        if {($state eq "MET") != ($value >= 0.0)} {
            error "$path line $number: slack $value marked $state"
        }
        if {![dict exists $worst $type] || $value < [dict get $worst $type]} {
            dict set worst $type $value
        }
        set type ""
    }
    if {$type ne ""} {
        error "$path: $type path without a slack"
    }
    foreach type {max min} {
        if {![dict exists $worst $type]} {
            error "$path: no $type path"
        }
    }
    return [dict create setup [dict get $worst max] hold [dict get $worst min]]
}

# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

# Every figure of one run folder (WORK_HOME of the flow)
proc flow::measure {run} {
    set logs    [file join $run logs sky130hd dalsteer_logic base]
    set reports [file join $run reports sky130hd dalsteer_logic base]
    set route   [file join $logs 5_2_route.log]

    set figures [dict create violations [expr {
        [route_violations $route] + [antenna_violations $route]
        + [drc_violations [file join $reports 6_drc.lyrdb]]}]]
    foreach corner {slow fast} {
        set slack [slack [file join $run timing_$corner.rpt] $corner]
        dict set figures setup_slack_${corner}_ns [dict get $slack setup]
        dict set figures hold_slack_${corner}_ns  [dict get $slack hold]
    }
    return $figures
}
