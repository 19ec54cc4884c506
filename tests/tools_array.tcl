# =============================================================================
# tools_array.tcl -- site map and array current tests
# =============================================================================

source [file join $root gen sitemap.tcl]

# Units that each group must hold, dummies aside
proc array_expected {} {
    set expected [dict create REF 8 B2 4 B1 2 B0 1]
    for {set t 1} {$t <= 31} {incr t} { dict set expected T$t 8 }
    return $expected
}

# Groups whose unit count is wrong, as "GROUP has N" entries
proc array_miscounts {map} {
    set counts [sitemap::counts $map]
    set wrong {}
    dict for {group units} [array_expected] {
        set found [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]
        if {$found != $units} {
            lappend wrong "$group has $found"
        }
    }
    return $wrong
}

# -----------------------------------------------------------------------------
# Site map
# -----------------------------------------------------------------------------

test array_map_counts {
    set map [sitemap::read [file join $root cells dalsteer_array.map]]
    expect {[array_miscounts $map] eq ""}
    expect {[dict get [sitemap::counts $map] DUMMY] == 97}
    expect {[dict get $map columns] == 20 && [dict get $map rows] == 18}
}

test array_map_ninth_unit {
    set map [sitemap::read [file join $cases array_ninth_unit.map]]
    expect {[array_miscounts $map] eq "{T5 has 9}"}
}

test array_map_refuses {
    foreach {name reason} {
        array_garbled   "unknown site code 'x'"
        array_short_row "19 sites, expected 20"
        array_ring      "lies in the dummy ring"
        array_no_size   "row before size"
        absent          "cannot read"
    } {
        expect {[catch {sitemap::read [file join $cases $name.map]} message]} $name
        expect {[string match *$reason* $message]} $name
    }
}

# The row's cells follow these tracks, so their order is pinned here.
test array_column_tracks {
    set map     [sitemap::read [file join $root cells dalsteer_array.map]]
    set columns [sitemap::columns $map 6.0 2.6]
    set xs      [lsort -real [dict values $columns]]
    expect {[dict size $columns] == 35}
    expect {abs([lindex $xs 0] - 15.8) < 1e-6 && abs([lindex $xs end] - 104.2) < 1e-6}
    expect {[llength [lsort -unique $xs]] == 35}
    set order [sitemap::column_order $map 6.0 2.6]
    expect {[lrange $order 0 2] eq "T27 T25 T15" && [lrange $order end-2 end] eq "T19 T21 T31"}
    expect {[dict get $columns [lindex $order 0]] < [dict get $columns [lindex $order end]]}
}

# The netlist follows the map, so a slip in the map reaches the schematic.
test array_netlist_from_map {
    set output [exec [info nameofexecutable] [file join $root gen dalsteer_array.tcl] \
        [file join $cases array_ninth_unit.map]]
    expect {[regexp {\nXC_r08c10 T5 VCN n_r08c10 VSS } $output]}
    expect {[regexp -all {\nXC_r\d+c\d+ T5 } $output] == 9}
    expect {[catch {exec [info nameofexecutable] [file join $root gen dalsteer_array.tcl] \
        [file join $cases array_garbled.map]}]}
}

# -----------------------------------------------------------------------------
# Group currents
# -----------------------------------------------------------------------------

source [file join $root tools array.tcl]

# Writes a bench log with every group at its ideal current for a 62.8 uA
# reference, except the errors given in percent. -drop leaves a group out,
# -lines adds raw lines at the end.
proc array_log {name errors args} {
    set drop  {}
    set extra {}
    foreach {option value} $args {
        switch -- $option {
            -drop  { set drop $value }
            -lines { set extra $value }
            default { error "array_log: unknown option $option" }
        }
    }
    set lines [list "Circuit: * array testbench" "" "Doing analysis at TEMP = 27.000000"]
    set unit [expr {62.8e-6 / 8}]
    dict for {group units} [array_current::units] {
        if {[lsearch -exact $drop $group] >= 0} {
            continue
        }
        set error [expr {[dict exists $errors $group] ? [dict get $errors $group] : 0.0}]
        lappend lines [format "group %s %.9e" $group [expr {$units * $unit * (1.0 + $error / 100.0)}]]
    }
    lappend lines {*}$extra
    set path [file join $::work $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test array_current_known_answer {
    set run [tool array_meas.tcl [array_log ideal {}]]
    expect {[near [figure $run error_pct] 0.0 1e-6]}
    expect {[near [figure $run reference_ua] 62.8 1e-4]}

    set run [tool array_meas.tcl [array_log known {T7 0.5 B0 -1.2}]]
    expect {[near [figure $run error_pct] 1.2 1e-4]}

    # a binary group with half its units reads -50 %
    set run [tool array_meas.tcl [array_log half {B2 -50}]]
    expect {[near [figure $run error_pct] 50.0 1e-4]}

    # the reference drawing 10 % more puts every other group 9.09 % low
    set run [tool array_meas.tcl [array_log reference {REF 10}]]
    expect {[near [figure $run error_pct] [expr {100.0 * (1.0 - 1.0 / 1.1)}] 1e-4]}
}

test array_current_worst_either_order {
    foreach {name errors worst group} {
        first_high  {T2 1.5 T30 -0.5}  1.5 T2
        last_high   {T2 -0.5 T30 1.5}  1.5 T30
        first_low   {T2 -1.5 T30 0.5}  1.5 T2
        last_low    {T2 0.5 T30 -1.5}  1.5 T30
    } {
        set run [tool array_meas.tcl [array_log $name $errors]]
        expect {[near [figure $run error_pct] $worst 1e-4]} $name
        set result [array_current::worst [array_current::read [array_log $name $errors]]]
        expect {[dict get $result group] eq $group} $name
        expect {[near [dict get $result signed_pct] [dict get $errors $group] 1e-4]} $name
    }
}

test array_current_refuses {
    expect {[refused [tool array_meas.tcl [array_log missing {} -drop B1]]]}
    expect {[refused [tool array_meas.tcl [array_log no_reference {} -drop REF]]]}
    expect {[refused [tool array_meas.tcl [array_log garbled {} -drop T4 -lines {"group T4 6.28e-5x"}]]]}
    expect {[refused [tool array_meas.tcl [array_log twice {} -lines {"group T4 6.28e-05"}]]]}
    expect {[refused [tool array_meas.tcl [array_log stranger {} -lines {"group T32 6.28e-05"}]]]}
    expect {[refused [tool array_meas.tcl [array_log zero {REF -100}]]]}
    expect {[refused [tool array_meas.tcl [array_log negative {T9 -200}]]]}
    expect {[refused [tool array_meas.tcl [file join $work absent.log]]]}
    expect {[refused [tool array_meas.tcl]]}
}

# -----------------------------------------------------------------------------
# Wiring capacitance of the groups
# -----------------------------------------------------------------------------

source [file join $root tools array_caps.tcl]

# Writes an extracted netlist in which every group has 10 fF to VSS, plus the
# capacitor lines given.
proc array_netlist {name lines {header ".subckt dalsteer_array VSS VBN VCN REF"}} {
    set text [list "* dalsteer_array, test case" $header]
    set index 0
    foreach group [sitemap::groups] {
        lappend text "Cw[incr index] $group VSS 1e-14"
    }
    foreach line $lines {
        lappend text "Cw[incr index] $line"
    }
    lappend text ".ends"
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
    return $path
}

test array_caps_known_answer {
    set table [array_caps::groups [array_caps::read [array_netlist known {
        "T1 T2 3e-15" "VBN T1 2fF" "T1 VCN 0.5f" "B0 VSS 20.0e-15"
    }]]]
    set t1 [dict get $table T1]
    expect {[near [dict get $t1 total] 15.5 1e-9]}
    expect {[near [dict get $t1 vss] 10.0 1e-9]}
    expect {[near [dict get $t1 bias] 2.5 1e-9]}
    expect {[near [dict get $t1 groups] 3.0 1e-9]}
    expect {[dict get $t1 neighbour] eq "T2"}
    expect {[near [dict get [dict get $table T2] total] 13.0 1e-9]}
    expect {[near [dict get [dict get $table B0] vss] 30.0 1e-9]}
}

test array_caps_largest_either_order {
    set table [array_caps::groups [array_caps::read [array_netlist order {
        "T5 T6 2e-15" "T5 T7 5e-15" "T8 T9 5e-15" "T10 T8 2e-15"
    }]]]
    expect {[dict get [dict get $table T5] neighbour] eq "T7"}
    expect {[near [dict get [dict get $table T5] coupling] 5.0 1e-9]}
    expect {[dict get [dict get $table T8] neighbour] eq "T9"}
    expect {[near [dict get [dict get $table T8] coupling] 5.0 1e-9]}
}

test array_caps_refuses {
    expect {[catch {array_caps::read [array_netlist garbled {"T1 T2 3x"}]}]}
    expect {[catch {array_caps::read [array_netlist short {"T1 T2"}]}]}
    expect {[catch {array_caps::read [array_netlist other {} ".subckt dalsteer_bias VDD VSS"]}]}
    expect {[catch {array_caps::read [file join $work absent.spice]}]}

    # a group that the netlist never names
    set path [array_netlist missing {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^Cw\d+ B1 VSS .*$} $text ""]
    close $channel
    expect {[catch {array_caps::groups [array_caps::read $path]} message]}
    expect {[string match "*group B1*" $message]}
}

test array_caps_command_refuses {
    expect {[refused [tool array_caps.tcl [file join $work absent.spice]]]}
    expect {[refused [tool array_caps.tcl]]}
}
