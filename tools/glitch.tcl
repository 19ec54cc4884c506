# =============================================================================
# glitch.tcl -- glitch impulse against a fitted single-pole step
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval glitch {}

# -----------------------------------------------------------------------------
# Transitions
# -----------------------------------------------------------------------------

# Index of the first edge after which the code goes from -> to.
proc glitch::find {codes from to} {
    for {set k 1} {$k < [llength $codes]} {incr k} {
        if {[lindex $codes $k-1] == $from && [lindex $codes $k] == $to} {
            return $k
        }
    }
    error "no $from -> $to transition in the codes"
}

proc glitch::step_levels {levels k from to} {
    if {$k >= [llength $levels]} {
        error "data ends before the $from -> $to transition settles"
    }
    if {[lindex $levels $k-1] == [lindex $levels $k]} {
        error "no level change at the $from -> $to transition"
    }
    return [lrange $levels $k-1 $k]
}

# -----------------------------------------------------------------------------
# Linear response
# -----------------------------------------------------------------------------

# Fits ln(remaining fraction) against time on the settled tail of a step. Only
# samples after the last one above 0.5 are used, so the opening glitch is
# left out of the fit.
proc glitch::fit {time vd edge period v0 v1} {
    set stop [expr {$edge + 0.6 * $period}]
    set points {}
    set i [wave::locate $time $edge]
    if {[lindex $time $i] < $edge} {
        incr i
    }
    for {} {$i < [llength $time] && [lindex $time $i] <= $stop} {incr i} {
        set fraction [expr {abs($v1 - [lindex $vd $i]) / abs($v1 - $v0)}]
        if {$fraction > 0.5} {
            set points {}
        } elseif {$fraction >= 0.05} {
            lappend points [expr {[lindex $time $i] - $edge}] [expr {log($fraction)}]
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "only $count samples on the settling tail, need 4"
    }

    set x_sum 0.0
    set y_sum 0.0
    foreach {x y} $points {
        set x_sum [expr {$x_sum + $x}]
        set y_sum [expr {$y_sum + $y}]
    }
    set x_mean [expr {$x_sum / $count}]
    set y_mean [expr {$y_sum / $count}]
    set covariance 0.0
    set variance 0.0
    foreach {x y} $points {
        set covariance [expr {$covariance + ($x - $x_mean) * ($y - $y_mean)}]
        set variance [expr {$variance + ($x - $x_mean) ** 2}]
    }
    if {!($variance > 0.0)} {
        error "settling tail samples share one time point"
    }
    set slope [expr {$covariance / $variance}]
    if {!($slope < 0.0)} {
        error "fitted time constant is not positive"
    }
    set tau [expr {-1.0 / $slope}]
    set td [expr {($y_mean - $slope * $x_mean) * $tau}]
    return [dict create td $td tau $tau]
}

proc glitch::response {t edge td tau v0 v1} {
    set x [expr {$t - $edge - $td}]
    if {$x < 0.0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * (1.0 - exp(-$x / $tau))}]
}

# -----------------------------------------------------------------------------
# Impulse
# -----------------------------------------------------------------------------

# Integral of |vd - response| over [edge, edge + span] on a uniform grid.
proc glitch::impulse {time vd edge td tau v0 v1 {span 2.5e-9} {grid 1.0e-12}} {
    set stop [expr {$edge + $span}]
    if {![wave::inside $time $edge $stop]} {
        error "data does not cover \[$edge, $stop\]"
    }
    set count [expr {max(1, round($span / $grid))}]
    set dt [expr {$span / $count}]
    set last [expr {[llength $time] - 2}]
    set i [wave::locate $time $edge]
    set area 0.0
    for {set j 0} {$j <= $count} {incr j} {
        set t [expr {$edge + $j * $dt}]
        while {$i < $last && [lindex $time $i+1] <= $t} {
            incr i
        }
        set ta [lindex $time $i]
        set tb [lindex $time $i+1]
        set ya [lindex $vd $i]
        set yb [lindex $vd $i+1]
        set y [expr {$tb == $ta ? $yb : $ya + ($yb - $ya) * ($t - $ta) / ($tb - $ta)}]
        set deviation [expr {abs($y - [response $t $edge $td $tau $v0 $v1])}]
        set weight [expr {$j == 0 || $j == $count ? 0.5 : 1.0}]
        set area [expr {$area + $weight * $deviation * $dt}]
    }
    return $area
}

# -----------------------------------------------------------------------------
# Settling tail
# -----------------------------------------------------------------------------

# Largest |vd - level| over [edge + from, edge + to], taking every sample
# inside the window and the interpolated values at both ends.
proc glitch::tail {time vd edge level {from 1.0e-9} {to 2.5e-9}} {
    set start [expr {$edge + $from}]
    set stop [expr {$edge + $to}]
    if {![wave::inside $time $start $stop]} {
        error "data does not cover the tail window \[$start, $stop\]"
    }
    set largest [expr {max(abs([wave::at $time $vd $start] - $level),
                           abs([wave::at $time $vd $stop] - $level))}]
    set last [expr {[llength $time] - 1}]
    for {set i [expr {[wave::locate $time $start] + 1}]} {$i <= $last} {incr i} {
        if {[lindex $time $i] >= $stop} {
            break
        }
        set largest [expr {max($largest, abs([lindex $vd $i] - $level))}]
    }
    return $largest
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

proc glitch::measure {path codes} {
    set reference [find $codes 64 72]
    set midscale [find $codes 127 128]

    lassign [wave::run $path] time vd edges period
    set levels [wave::levels $time $vd $edges $period]

    lassign [step_levels $levels $reference 64 72] v0 v1
    set edge [lindex $edges $reference]
    set model [fit $time $vd $edge $period $v0 $v1]
    set td [dict get $model td]
    set tau [dict get $model tau]
    set reference_impulse [impulse $time $vd $edge $td $tau $v0 $v1]

    lassign [step_levels $levels $midscale 127 128] v0 v1
    set edge [lindex $edges $midscale]
    set midscale_impulse [impulse $time $vd $edge $td $tau $v0 $v1]

    # LSB from the 8-code reference step of the same run
    lassign [step_levels $levels $reference 64 72] r0 r1
    set lsb [expr {abs($r1 - $r0) / 8.0}]
    set tail_lsb [expr {[tail $time $vd $edge $v1] / $lsb}]

    if {!($reference_impulse > 0.0)} {
        error "reference impulse is zero"
    }
    return [dict create \
        ratio             [expr {$midscale_impulse / $reference_impulse}] \
        impulse_reference $reference_impulse \
        impulse_midscale  $midscale_impulse \
        td                $td \
        tau               $tau \
        tail_lsb          $tail_lsb]
}
