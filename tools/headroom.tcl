# =============================================================================
# headroom.tcl -- group currents before and after VCN is lowered
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval headroom {}

proc headroom::groups {} {
    set groups {REF}
    for {set t 1} {$t <= 31} {incr t} { lappend groups T$t }
    return [concat $groups {B0 B1 B2}]
}

# Reads the "group STATE NAME CURRENT" lines of a bench log, STATE nominal
# or lowered. Every group must appear exactly once in each state with a
# positive current in amperes.
proc headroom::read {path} {
    set text [wave::text $path]
    set groups [groups]
    set currents [dict create nominal {} lowered {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*group\s} $line]} {
            continue
        }
        if {![regexp {^\s*group\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> state group text]} {
            error "$path line $number: cannot read '[string trim $line]'"
        }
        if {![dict exists $currents $state]} {
            error "$path line $number: unknown state $state"
        }
        if {$group ni $groups} {
            error "$path line $number: no group $group in the array"
        }
        if {[dict exists $currents $state $group]} {
            error "$path line $number: group $group given twice when $state"
        }
        set current [wave::number $text]
        if {$current eq ""} {
            error "$path line $number: current of $group is not a number: '$text'"
        }
        if {!($current > 0.0)} {
            error "$path line $number: current of $group is not positive ($current)"
        }
        dict set currents $state $group $current
    }
    foreach state {nominal lowered} {
        foreach group $groups {
            if {![dict exists $currents $state $group]} {
                error "$path: no $state current for group $group"
            }
        }
    }
    return $currents
}

# Largest relative change of a group current, in percent, with its sign and
# the group that has it.
proc headroom::worst {currents} {
    set worst 0.0
    set signed 0.0
    set where ""
    foreach group [groups] {
        set nominal [dict get $currents nominal $group]
        set change [expr {100.0 * ([dict get $currents lowered $group] / $nominal - 1.0)}]
        if {$where eq "" || abs($change) > $worst} {
            set worst  [expr {abs($change)}]
            set signed $change
            set where  $group
        }
    }
    return [dict create headroom_pct $worst signed_pct $signed group $where \
                reference [dict get $currents nominal REF]]
}
