# =============================================================================
# settle.tcl -- full-scale step settling to half an LSB
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {}

# -----------------------------------------------------------------------------
# Settling time of one step
# -----------------------------------------------------------------------------

# Time from the edge to the last exit from final +- band within one period.
# A step still outside the band at the end of the period reads one period.
proc settle::settling {time vd edge period final band} {
    set stop [expr {$edge + $period}]
    set times [list $edge]
    set values [list [wave::at $time $vd $edge]]
    for {set i [expr {[wave::locate $time $edge] + 1}]} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] >= $stop} {
            break
        }
        lappend times [lindex $time $i]
        lappend values [lindex $vd $i]
    }
    lappend times $stop
    lappend values [wave::at $time $vd $stop]

    if {abs([lindex $values end] - $final) > $band} {
        return $period
    }
    for {set i [expr {[llength $times] - 2}]} {$i >= 0} {incr i -1} {
        set y [lindex $values $i]
        if {abs($y - $final) > $band} {
            set t [lindex $times $i]
            set tn [lindex $times $i+1]
            set yn [lindex $values $i+1]
            set boundary [expr {$y > $final ? $final + $band : $final - $band}]
            return [expr {$t + ($tn - $t) * ($y - $boundary) / ($y - $yn) - $edge}]
        }
    }
    return 0.0
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

proc settle::measure {path codes} {
    lassign [wave::run $path] time vd edges period
    set levels [wave::levels $time $vd $edges $period]

    set result [dict create]
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set from [lindex $codes $k-1]
        set to [lindex $codes $k]
        if {$from == 0 && $to == 255} {
            set direction rise
        } elseif {$from == 255 && $to == 0} {
            set direction fall
        } else {
            continue
        }
        if {$k >= [llength $levels]} {
            error "data ends before the $from -> $to step at edge $k settles"
        }
        set final [lindex $levels $k]
        set band [expr {0.5 * abs($final - [lindex $levels $k-1]) / 255.0}]
        if {!($band > 0.0)} {
            error "no level change at the $from -> $to step at edge $k"
        }
        set settling [settling $time $vd [lindex $edges $k] $period $final $band]
        foreach name [list $direction worst] {
            if {![dict exists $result $name] || $settling > [dict get $result $name]} {
                dict set result $name $settling
            }
        }
    }
    if {![dict exists $result worst]} {
        error "no 0 -> 255 or 255 -> 0 step in the codes"
    }
    dict set result period $period
    return $result
}
