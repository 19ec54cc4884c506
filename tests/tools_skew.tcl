# =============================================================================
# tools_skew.tcl -- row skew measurement tests
# =============================================================================

source [file join $root tools skew.tcl]

# Writes a skew log with the clock edges at 25 and 30 ns and every crossing
# 300 ps after its edge, except the extra delays given in ps as "CELL on"
# or "CELL off" keys. -drop leaves a measure out, -lines adds raw lines.
proc skew_log {name extra args} {
    set drop  {}
    set lines_after {}
    foreach {option value} $args {
        switch -- $option {
            -drop  { set drop $value }
            -lines { set lines_after $value }
            default { error "skew_log: unknown option $option" }
        }
    }
    set edges [dict create on 25e-9 off 30e-9]
    set lines [list "Circuit: * skew testbench" ""]
    dict for {direction edge} $edges {
        if {[lsearch -exact $drop clk_$direction] < 0} {
            lappend lines [format "%-19s =  %.6e" clk_$direction $edge]
        }
    }
    foreach cell [skew::cells] {
        dict for {direction edge} $edges {
            if {[lsearch -exact $drop ${direction}_$cell] >= 0} {
                continue
            }
            set delay 300.0
            if {[dict exists $extra "$cell $direction"]} {
                set delay [expr {$delay + [dict get $extra "$cell $direction"]}]
            }
            lappend lines [format "%-19s =  %.9e" ${direction}_$cell [expr {$edge + 1e-12 * $delay}]]
        }
    }
    lappend lines {*}$lines_after
    set path [file join $::work $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test skew_known_answer {
    set run [tool skew_meas.tcl [skew_log even {}]]
    expect {[near [figure $run skew_ps] 0.0 1e-3]}
    expect {[near [figure $run delay_ps] 300.0 1e-3]}

    # one late and one early cell in opposite directions: 12 + 4 ps
    set run [tool skew_meas.tcl [skew_log spread {{t5 on} 12 {b0 off} -4}]]
    expect {[near [figure $run skew_ps] 16.0 1e-3]}
    expect {[near [figure $run delay_on_ps] [expr {300.0 + 12.0 / 34}] 1e-3]}
    expect {[near [figure $run delay_off_ps] [expr {300.0 - 4.0 / 34}] 1e-3]}

    # a whole direction late is skew too, since both directions count
    set late {}
    foreach cell [skew::cells] { lappend late "$cell off" 7 }
    set run [tool skew_meas.tcl [skew_log direction $late]]
    expect {[near [figure $run skew_ps] 7.0 1e-3]}
    expect {[near [figure $run delay_ps] 303.5 1e-3]}
}

test skew_worst_either_order {
    foreach {name extra earliest latest} {
        late_first  {{t1 on} 9 {b2 off} -3}  {b2 off} {t1 on}
        late_last   {{t1 on} -3 {b2 off} 9}  {t1 on}  {b2 off}
    } {
        set result [skew::spread [skew::delays [skew::read [skew_log $name $extra]]]]
        expect {[near [dict get $result skew_ps] 12.0 1e-3]} $name
        expect {[dict get $result earliest] eq $earliest && [dict get $result latest] eq $latest} $name
    }
}

test skew_refuses {
    expect {[refused [tool skew_meas.tcl [skew_log missing {} -drop off_t17]]]}
    expect {[refused [tool skew_meas.tcl [skew_log no_edge {} -drop clk_on]]]}
    expect {[refused [tool skew_meas.tcl [skew_log garbled {} -drop on_b1 -lines {"on_b1 = 2.53e-08x"}]]]}
    expect {[refused [tool skew_meas.tcl [skew_log failed {} -drop on_b1 -lines {"on_b1 = failed"}]]]}
    expect {[refused [tool skew_meas.tcl [skew_log twice {} -lines {"on_t3 = 2.53e-08"}]]]}
    expect {[refused [tool skew_meas.tcl [skew_log stranger {} -lines {"on_t32 = 2.53e-08"}]]]}
    expect {[refused [tool skew_meas.tcl [skew_log early {{t8 on} -400}]]]}
    expect {[refused [tool skew_meas.tcl [file join $work absent.log]]]}
    expect {[refused [tool skew_meas.tcl]]}
}
