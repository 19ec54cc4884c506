# =============================================================================
# tools_headroom.tcl -- bias headroom measurement tests
# =============================================================================

source [file join $root tools headroom.tcl]

# Writes a headroom log with every group at its ideal current for a 62.8 uA
# reference in both states, except the changes given in percent for the
# lowered state. -drop leaves a lowered group out, -lines adds raw lines.
proc headroom_log {name changes args} {
    set drop  {}
    set extra {}
    foreach {option value} $args {
        switch -- $option {
            -drop  { set drop $value }
            -lines { set extra $value }
            default { error "headroom_log: unknown option $option" }
        }
    }
    set units [dict create REF 8 B0 1 B1 2 B2 4]
    set lines [list "Circuit: * headroom testbench" "" "Doing analysis at TEMP = 27.000000"]
    foreach state {nominal lowered} {
        foreach group [headroom::groups] {
            if {$state eq "lowered" && $group in $drop} {
                continue
            }
            set count [expr {[dict exists $units $group] ? [dict get $units $group] : 8}]
            set current [expr {$count * 62.8e-6 / 8}]
            if {$state eq "lowered" && [dict exists $changes $group]} {
                set current [expr {$current * (1.0 + [dict get $changes $group] / 100.0)}]
            }
            lappend lines [format "group %s %s %.9e" $state $group $current]
        }
    }
    lappend lines {*}$extra
    set path [file join $::work $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test headroom_known_answer {
    set run [tool headroom_meas.tcl [headroom_log still {}]]
    expect {[near [figure $run headroom_pct] 0.0 1e-6]}
    expect {[near [figure $run reference_ua] 62.8 1e-4]}

    set run [tool headroom_meas.tcl [headroom_log known {T7 -0.05 B0 0.02}]]
    expect {[near [figure $run headroom_pct] 0.05 1e-5]}
    set result [headroom::worst [headroom::read [headroom_log known {T7 -0.05 B0 0.02}]]]
    expect {[dict get $result group] eq "T7"}
    expect {[near [dict get $result signed_pct] -0.05 1e-5]}

    # the reference group counts as any other
    set run [tool headroom_meas.tcl [headroom_log reference {REF 0.3}]]
    expect {[near [figure $run headroom_pct] 0.3 1e-5]}
}

test headroom_worst_either_order {
    foreach {name changes worst group} {
        first_high {T2 0.08 T30 -0.02}  0.08 T2
        last_high  {T2 -0.02 T30 0.08}  0.08 T30
        first_low  {B1 -0.08 B2 0.02}   0.08 B1
        last_low   {B1 0.02 B2 -0.08}   0.08 B2
    } {
        set run [tool headroom_meas.tcl [headroom_log $name $changes]]
        expect {[near [figure $run headroom_pct] $worst 1e-5]} $name
        set result [headroom::worst [headroom::read [headroom_log $name $changes]]]
        expect {[dict get $result group] eq $group} $name
        expect {[near [dict get $result signed_pct] [dict get $changes $group] 1e-5]} $name
    }
}

test headroom_refuses {
    foreach {name reason} {
        headroom_garbled   "not a number"
        headroom_truncated "no lowered current for group B1"
    } {
        set path [file join $cases $name.log]
        expect {[refused [tool headroom_meas.tcl $path]]} $name
        expect {[catch {headroom::read $path} message] && [string match *$reason* $message]} $name
    }
    expect {[refused [tool headroom_meas.tcl [headroom_log missing {} -drop T12]]]}
    expect {[refused [tool headroom_meas.tcl [headroom_log twice {} -lines {"group lowered T4 6.28e-05"}]]]}
    expect {[refused [tool headroom_meas.tcl [headroom_log stranger {} -lines {"group nominal T32 6.28e-05"}]]]}
    expect {[refused [tool headroom_meas.tcl [headroom_log state {} -lines {"group raised T4 6.28e-05"}]]]}
    expect {[refused [tool headroom_meas.tcl [headroom_log zero {T9 -100}]]]}
    expect {[refused [tool headroom_meas.tcl [file join $work absent.log]]]}
    expect {[refused [tool headroom_meas.tcl]]}
}
