# =============================================================================
# tools_flow.tcl -- flow violation and slack readers tests
# =============================================================================

source [file join $root tools flow.tcl]

# Copies a case to the work folder, with string replacements
proc flow_case {name case {replacements {}}} {
    set text [string map $replacements [wave::text [file join $::cases $case]]]
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Writes a report with max paths of the given setup slacks and min paths of
# the given hold slacks, in that order
proc flow_paths {name corner setups holds} {
    set lines [list "corner $corner [dict get $flow::libraries $corner]"]
    foreach type {max min} values [list $setups $holds] {
        foreach value $values {
            lappend lines \
                "Startpoint: D\[0\] (input port clocked by CLK)" \
                "Endpoint: T\[1\]\$_SDFF_PN0_ (rising edge-triggered flip-flop clocked by CLK)" \
                "Path Group: CLK" \
                "Path Type: $type" \
                "" \
                "-------------------------------------------------------------" \
                [format "%20.4f   slack (%s)" $value [expr {$value < 0 ? "VIOLATED" : "MET"}]] \
                ""
        }
    }
    set path [file join $::work $name.rpt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Lays out a run folder as the flow leaves it, from the given files
proc flow_folder {name route drc slow fast} {
    set run [file join $::work $name]
    file delete -force $run
    set logs    [file join $run logs sky130hd dalsteer_logic base]
    set reports [file join $run reports sky130hd dalsteer_logic base]
    file mkdir $logs $reports
    foreach source [list $route $drc $slow $fast] \
            target [list [file join $logs 5_2_route.log] [file join $reports 6_drc.lyrdb] \
                         [file join $run timing_slow.rpt] [file join $run timing_fast.rpt]] {
        if {$source ne ""} {
            file copy $source $target
        }
    }
    return $run
}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

test flow_slack_known_answer {
    set slack [flow::slack [file join $cases flow_timing_slow.rpt] slow]
    expect {[near [dict get $slack setup] 0.2852 1e-9]}
    expect {[near [dict get $slack hold] 0.4544 1e-9]}

    set slack [flow::slack [file join $cases flow_timing_fast.rpt] fast]
    expect {[near [dict get $slack setup] 1.4434 1e-9]}
    expect {[near [dict get $slack hold] 0.2560 1e-9]}

    set slack [flow::slack [file join $cases flow_timing_violated.rpt] slow]
    expect {[near [dict get $slack setup] -0.0420 1e-9]}
    expect {[near [dict get $slack hold] 0.0150 1e-9]}
}

# The clock gate's enable check follows the worst paths in the report, and
# its slack counts like any other.
test flow_slack_gate_check {
    set slack [flow::slack [file join $cases flow_timing_gate.rpt] slow]
    expect {[near [dict get $slack setup] 0.0796 1e-9]}
    expect {[near [dict get $slack hold] 0.1829 1e-9]}

    set path [flow_case timing_gate_worst.rpt flow_timing_gate.rpt {
        "1.5650   slack (MET)" "0.0125   slack (MET)"
        "1.0255   slack (MET)" "-0.0310   slack (VIOLATED)"}]
    set slack [flow::slack $path slow]
    expect {[near [dict get $slack setup] 0.0125 1e-9]}
    expect {[near [dict get $slack hold] -0.0310 1e-9]}
}

# A report read at the other corner must not pass as that corner's.
test flow_slack_corner_checked {
    expect {[catch {flow::slack [file join $cases flow_timing_slow.rpt] fast} message]}
    expect {[string match "*expected 'corner fast*" $message]}
    expect {[catch {flow::slack [file join $cases flow_timing_fast.rpt] slow}]}
    expect {[catch {flow::slack [file join $cases flow_timing_fast.rpt] nokit}]}
}

test flow_slack_worst_either_order {
    foreach {name setups holds setup hold} {
        first   {0.27 0.31}   {0.44 0.52}   0.27  0.44
        last    {0.31 0.27}   {0.52 0.44}   0.27  0.44
        early   {-0.05 0.12}  {0.30 0.02}   -0.05 0.02
        late    {0.12 -0.05}  {0.02 0.30}   -0.05 0.02
    } {
        set slack [flow::slack [flow_paths worst_$name fast $setups $holds] fast]
        expect {[near [dict get $slack setup] $setup 1e-9]} $name
        expect {[near [dict get $slack hold] $hold 1e-9]} $name
    }
}

test flow_slack_refuses {
    set known [file join $cases flow_timing_slow.rpt]
    foreach {name replacements reason} {
        garbled     {"0.2852   slack" "0.28S2   slack"}                "not a number"
        unreadable  {"0.2852   slack (MET)" "0.2852   slack"}           "cannot read"
        sign        {"0.2852   slack (MET)" "-0.2852   slack (MET)"}    "marked MET"
        no_type     {"Path Type: max" "Path Type:"}                   "unknown path type"
        no_header   {"corner slow " "slow "}                          "first line"
    } {
        set path [flow_case timing_$name.rpt flow_timing_slow.rpt $replacements]
        expect {[catch {flow::slack $path slow} message]} $name
        expect {[string match *$reason* $message]} "$name: $message"
    }

    # check_setup warns of an unconstrained output
    set path [flow_case timing_warning.rpt flow_timing_slow.rpt [list \
        "Startpoint: T\[29\]" "Warning: There are 3 unconstrained endpoints.\nStartpoint: T\[29\]"]]
    expect {[catch {flow::slack $path slow} message]}
    expect {[string match "*unconstrained endpoints*" $message]}

    # the sign of a violated path is checked too
    set path [flow_case timing_positive.rpt flow_timing_violated.rpt {"-0.0420" "0.0420"}]
    expect {[catch {flow::slack $path slow} message] && [string match "*marked VIOLATED*" $message]}

    # a report cut short before its min paths, or inside a path
    set text [wave::text $known]
    set cut [string first "Path Type: min" $text]
    foreach {name end reason} [list \
            no_min [expr {$cut - 1}] "no min path" \
            open   [expr {$cut + 20}] "min path without a slack" \
            empty  -1 "first line"] {
        set path [file join $work timing_$name.rpt]
        set channel [open $path w]
        puts -nonewline $channel [string range $text 0 $end]
        close $channel
        expect {[catch {flow::slack $path slow} message]} $name
        expect {[string match *$reason* $message]} "$name: $message"
    }

    expect {[catch {flow::slack [file join $work absent.rpt] slow} message]}
    expect {[string match "cannot read*" $message]}
}

# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

test flow_violations_known_answer {
    expect {[flow::route_violations [file join $cases flow_route.log]] == 2}
    expect {[flow::antenna_violations [file join $cases flow_route.log]] == 1}
    expect {[flow::drc_violations [file join $cases flow_drc_report.xml]] == 3}

    # the same database with no items
    regsub {<items>.*</items>} [wave::text [file join $cases flow_drc_report.xml]] \
        "<items>\n </items>" text
    set path [file join $work drc_clean.lyrdb]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    expect {[flow::drc_violations $path] == 0}
}

test flow_violations_refuses {
    foreach {name replacements} {
        route_garbled  {"violations = 2." "violations = 2x."}
        antenna_garbled {"Found 1 net violations." "Found one net violations."}
    } {
        set path [flow_case $name.log flow_route.log $replacements]
        expect {[catch {flow::route_violations $path}] || [catch {flow::antenna_violations $path}]} $name
    }
    set path [flow_case route_none.log flow_route.log {"Number of violations" "Violations" "Found" "Saw"}]
    expect {[catch {flow::route_violations $path} message] && [string match "*no count*" $message]}
    expect {[catch {flow::antenna_violations $path} message] && [string match "*no count*" $message]}

    # a KLayout run cut short leaves an open database
    set text [wave::text [file join $cases flow_drc_report.xml]]
    foreach {name tag} {items_cut </items> database_cut </report-database>} {
        set path [file join $work drc_$name.lyrdb]
        set channel [open $path w]
        puts -nonewline $channel [string range $text 0 [expr {[string first $tag $text] - 1}]]
        close $channel
        expect {[catch {flow::drc_violations $path} message]} $name
        expect {[string match "*not a complete*" $message]} $name
    }

    expect {[catch {flow::drc_violations [file join $work absent.lyrdb]}]}
    expect {[catch {flow::route_violations [file join $work absent.log]}]}
}

# -----------------------------------------------------------------------------
# Whole run folder
# -----------------------------------------------------------------------------

test flow_meas_known_answer {
    set run [tool flow_meas.tcl [flow_folder run_known \
        [file join $cases flow_route.log] [file join $cases flow_drc_report.xml] \
        [file join $cases flow_timing_slow.rpt] [file join $cases flow_timing_fast.rpt]]]
    expect {[figure $run violations] == 6}
    expect {[near [figure $run setup_slack_slow_ns] 0.2852 1e-9]}
    expect {[near [figure $run hold_slack_slow_ns] 0.4544 1e-9]}
    expect {[near [figure $run setup_slack_fast_ns] 1.4434 1e-9]}
    expect {[near [figure $run hold_slack_fast_ns] 0.2560 1e-9]}
    expect {[llength [split [dict get $run stdout] \n]] == 5}
}

test flow_meas_refuses {
    set route [file join $cases flow_route.log]
    set drc   [file join $cases flow_drc_report.xml]
    set slow  [file join $cases flow_timing_slow.rpt]
    set fast  [file join $cases flow_timing_fast.rpt]
    expect {[refused [tool flow_meas.tcl [flow_folder run_no_fast $route $drc $slow ""]]]}
    expect {[refused [tool flow_meas.tcl [flow_folder run_no_drc $route "" $slow $fast]]]}
    expect {[refused [tool flow_meas.tcl [flow_folder run_no_route "" $drc $slow $fast]]]}
    expect {[refused [tool flow_meas.tcl [flow_folder run_swapped $route $drc $fast $slow]]]}
    expect {[refused [tool flow_meas.tcl [file join $work absent]]]}
    expect {[refused [tool flow_meas.tcl]]}
}
