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

# The netlist follows the map, so a slip in the map reaches the schematic.
test array_netlist_from_map {
    set output [exec [info nameofexecutable] [file join $root gen dalsteer_array.tcl] \
        [file join $cases array_ninth_unit.map]]
    expect {[regexp {\nXC_r08c10 T5 VCN n_r08c10 VSS } $output]}
    expect {[regexp -all {\nXC_r\d+c\d+ T5 } $output] == 9}
    expect {[catch {exec [info nameofexecutable] [file join $root gen dalsteer_array.tcl] \
        [file join $cases array_garbled.map]}]}
}
