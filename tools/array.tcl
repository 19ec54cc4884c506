# =============================================================================
# array.tcl -- group currents of the array against the reference group
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval array_current {}

# Units of every group as designed, whatever the site map holds
proc array_current::units {} {
    set units [dict create REF 8]
    for {set t 1} {$t <= 31} {incr t} { dict set units T$t 8 }
    dict set units B0 1
    dict set units B1 2
    dict set units B2 4
    return $units
}

# Reads the "group NAME CURRENT" lines of a bench log. Every group must
# appear exactly once with a positive current in amperes.
proc array_current::read {path} {
    set text [wave::text $path]
    set units [units]
    set currents [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*group\s} $line]} {
            continue
        }
        if {![regexp {^\s*group\s+(\S+)\s+(\S+)\s*$} $line -> group text]} {
            error "$path line $number: cannot read '[string trim $line]'"
        }
        if {![dict exists $units $group]} {
            error "$path line $number: no group $group in the array"
        }
        if {[dict exists $currents $group]} {
            error "$path line $number: group $group given twice"
        }
        set current [wave::number $text]
        if {$current eq ""} {
            error "$path line $number: current of $group is not a number: '$text'"
        }
        dict set currents $group $current
    }
    dict for {group count} $units {
        if {![dict exists $currents $group]} {
            error "$path: no current for group $group"
        }
    }
    return $currents
}

# Worst error of a group current against its units times one eighth of the
# reference group's current, in percent, with the group that has it.
proc array_current::worst {currents} {
    set units [units]
    set reference [dict get $currents REF]
    if {!($reference > 0.0)} {
        error "reference current is not positive ($reference)"
    }
    set unit [expr {$reference / [dict get $units REF]}]
    set worst 0.0
    set signed 0.0
    set where ""
    dict for {group current} $currents {
        if {$group eq "REF"} {
            continue
        }
        if {!($current > 0.0)} {
            error "current of $group is not positive ($current)"
        }
        set error [expr {100.0 * ($current / ([dict get $units $group] * $unit) - 1.0)}]
        if {$where eq "" || abs($error) > $worst} {
            set worst  [expr {abs($error)}]
            set signed $error
            set where  $group
        }
    }
    return [dict create error_pct $worst signed_pct $signed group $where reference $reference]
}
