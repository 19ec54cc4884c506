# =============================================================================
# cell.tcl -- output impedance and edge timing of the cells
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval cell {}

# -----------------------------------------------------------------------------
# Output impedance
# -----------------------------------------------------------------------------

# From the AC run's columns re_NAME and im_NAME (the admittance on the side
# that the switch steers to) and off_re_NAME and off_im_NAME (the other side).
# The conductance is the real part at the lowest frequency, and each
# capacitance the least-squares slope of the imaginary part against omega.
proc cell::impedance {path groups {highest 100e6}} {
    set wave [wave::read $path frequency]
    set frequencies [dict get $wave frequency]
    if {[llength $frequencies] < 3} {
        error "$path: fewer than three frequencies"
    }
    if {[lindex $frequencies end] < 0.99 * $highest} {
        error "$path: sweep ends at [lindex $frequencies end] Hz, below $highest Hz"
    }
    set pi [expr {acos(-1.0)}]
    set result [dict create]
    foreach group $groups {
        set name [string tolower $group]
        set columns {}
        foreach prefix {re im off_re off_im} {
            set column [lsearch -inline -regexp [dict keys $wave] "^(ac\[0-9\]+\\.)?${prefix}_$name\$"]
            if {$column eq ""} {
                error "$path: no ${prefix}_$name column"
            }
            lappend columns [dict get $wave $column]
        }
        lassign $columns real imaginary off_real off_imaginary

        set conductance [lindex $real 0]
        if {$conductance < 0.0} {
            error "$path: $group has a negative output conductance ($conductance)"
        }
        set capacitances {}
        foreach values [list $imaginary $off_imaginary] side {on off} {
            set weight 0.0
            set sum 0.0
            foreach frequency $frequencies value $values {
                set omega [expr {2.0 * $pi * $frequency}]
                set weight [expr {$weight + $omega * $omega}]
                set sum [expr {$sum + $omega * $value}]
            }
            set capacitance [expr {$sum / $weight}]
            if {!($capacitance > 0.0)} {
                error "$path: $group has no positive capacitance on its $side side"
            }
            lappend capacitances $capacitance
        }
        dict set result $group [dict create \
            conductance     $conductance \
            capacitance     [lindex $capacitances 0] \
            off_capacitance [lindex $capacitances 1]]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Edge timing
# -----------------------------------------------------------------------------

# First time after start at which values cross level in the given direction
proc cell::crossing {time values start level rising} {
    set sign [expr {$rising ? 1.0 : -1.0}]
    set i [expr {[wave::locate $time $start] + 1}]
    set tp $start
    set yp [wave::at $time $values $start]
    set last [expr {[llength $time] - 1}]
    for {} {$i <= $last} {incr i} {
        set t [lindex $time $i]
        set y [lindex $values $i]
        if {$sign * ($yp - $level) < 0.0 && $sign * ($y - $level) >= 0.0} {
            return [expr {$tp + ($t - $tp) * ($level - $yp) / ($y - $yp)}]
        }
        set tp $t
        set yp $y
    }
    error "never crosses $level after $start"
}

# Integral over [t1, t2] of values less the ramp from before to after,
# centred on centre with the whole width span
proc cell::excess_charge {time values t1 t2 before after centre span} {
    set residual {{t y before after centre span} {
        expr {$y - $before - ($after - $before) * [cell::ramp [expr {($t - $centre) / $span}]]}
    }}
    set shape [list $before $after $centre $span]
    set tp $t1
    set yp [apply $residual $t1 [wave::at $time $values $t1] {*}$shape]
    set sum 0.0
    set i [expr {[wave::locate $time $t1] + 1}]
    set last [expr {[llength $time] - 1}]
    while {$i <= $last && [lindex $time $i] < $t2} {
        set t [lindex $time $i]
        set y [apply $residual $t [lindex $values $i] {*}$shape]
        set sum [expr {$sum + 0.5 * ($y + $yp) * ($t - $tp)}]
        set tp $t
        set yp $y
        incr i
    }
    set y [apply $residual $t2 [wave::at $time $values $t2] {*}$shape]
    return [expr {$sum + 0.5 * ($y + $yp) * ($t2 - $tp)}]
}

proc cell::ramp {x} {
    return [expr {$x <= -0.5 ? 0.0 : $x >= 0.5 ? 1.0 : $x + 0.5}]
}

# One side's move at one clock edge: delay of its 50 % point from the edge,
# 10 to 90 % time, and the charge beyond a linear ramp of that time, over the
# first 45 % of the period.
proc cell::move {time values edge period before after} {
    set rising [expr {$after > $before}]
    set start [expr {$edge - 0.05 * $period}]
    foreach fraction {0.1 0.5 0.9} {
        set level [expr {$before + $fraction * ($after - $before)}]
        set at($fraction) [crossing $time $values $edge $level $rising]
    }
    set transition [expr {$at(0.9) - $at(0.1)}]
    if {!($transition > 0.0) || $at(0.5) < $at(0.1) || $at(0.5) > $at(0.9)} {
        error "the move at [format %.4g $edge] s is not monotonic through 10, 50 and 90 %"
    }
    set span [expr {$transition / 0.8}]
    set charge [excess_charge $time $values $start [expr {$edge + 0.45 * $period}] \
        $before $after $at(0.5) $span]
    return [dict create delay [expr {$at(0.5) - $edge}] transition $transition charge $charge]
}

# From the edge run's columns clk, p_NAME and n_NAME (sink currents of each
# side). Every clock edge at which a cell moves more than half its current is
# an event, and a cell needs an event in each direction. The side that gains
# the current arrives, the other departs, and the figures are the means over
# the last event of each direction.
proc cell::edges {path groups} {
    set wave [wave::read $path]
    set time [wave::column $wave time]
    set clock_edges [wave::clock_edges $wave]
    set period [wave::period $clock_edges]

    set result [dict create]
    foreach group $groups {
        set name [string tolower $group]
        set sides [dict create p [wave::column $wave p_$name] n [wave::column $wave n_$name]]
        set events {}
        foreach edge $clock_edges {
            set before_window [list [expr {$edge - 0.12 * $period}] [expr {$edge - 0.02 * $period}]]
            set after_window [list [expr {$edge + 0.8 * $period}] [expr {$edge + 0.96 * $period}]]
            if {![wave::inside $time [lindex $before_window 0] [lindex $after_window 1]]} {
                continue
            }
            # A side moves when it changes by more than half the cell's
            # current, the largest level of either side. Against its own
            # level, the off side's leakage of a few pA read as a move when
            # it halved under mismatch.
            set levels [dict create]
            set largest 0.0
            dict for {side values} $sides {
                set before [wave::mean $time $values {*}$before_window]
                set after [wave::mean $time $values {*}$after_window]
                dict set levels $side [list $before $after]
                set largest [expr {max($largest, abs($before), abs($after))}]
            }
            set moved 0
            dict for {side level} $levels {
                lassign $level before after
                if {$largest > 0.0 && abs($after - $before) > 0.5 * $largest} {
                    incr moved
                }
            }
            if {$moved == 0} {
                continue
            }
            if {$moved != 2} {
                error "$path: only one side of $group moves at [format %.4g $edge] s"
            }
            lassign [dict get $levels p] p_before p_after
            set arriving [expr {$p_after > $p_before ? "p" : "n"}]
            set departing [expr {$arriving eq "p" ? "n" : "p"}]
            set event [dict create direction $arriving]
            foreach role {arrive depart} side [list $arriving $departing] {
                lassign [dict get $levels $side] before after
                if {[catch {move $time [dict get $sides $side] $edge $period $before $after} figures]} {
                    error "$path: $group $side: $figures"
                }
                dict set event $role $figures
            }
            lappend events $event
        }
        # the last move to each side, so a move out of the power-up state
        # does not count
        set last [dict create]
        foreach event $events {
            dict set last [dict get $event direction] $event
        }
        if {[lsort [dict keys $last]] ne {n p}} {
            error "$path: $group needs a move to each side, found [llength $events]\
                ([join [lmap event $events {dict get $event direction}] {, }])"
        }
        set events [dict values $last]

        set figures [dict create]
        foreach {figure role key} {
            arrive_delay  arrive delay
            depart_delay  depart delay
            rise_time     arrive transition
            fall_time     depart transition
            arrive_charge arrive charge
            depart_charge depart charge
        } {
            set sum 0.0
            foreach event $events {
                set sum [expr {$sum + [dict get $event $role $key]}]
            }
            dict set figures $figure [expr {$sum / [llength $events]}]
        }
        dict set result $group $figures
    }
    return $result
}
