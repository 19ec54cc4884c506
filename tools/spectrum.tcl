# =============================================================================
# spectrum.tcl -- period-mean sampling, SFDR and SNDR
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval spectrum {}

# -----------------------------------------------------------------------------
# Spectrum of a coherent record
# -----------------------------------------------------------------------------

# One-sided power of bins 1..M/2 of an unwindowed DFT, with the signal in bin.
proc spectrum::analyse {samples bin} {
    set count [llength $samples]
    if {$count < 8 || $count % 2} {
        error "need an even number of samples, at least 8 (have $count)"
    }
    set half [expr {$count / 2}]
    if {$bin < 1 || $bin > $half} {
        error "signal bin $bin outside 1..$half"
    }
    foreach sample $samples {
        if {![wave::finite $sample]} {
            error "sample is not a finite number: $sample"
        }
    }

    set step [expr {2.0 * acos(-1.0) / $count}]
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos($step * $n)}]
        lappend sines [expr {sin($step * $n)}]
    }

    set powers {}
    for {set k 1} {$k <= $half} {incr k} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $k) % $count}]
        }
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$k < $half} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }

    set signal [lindex $powers $bin-1]
    set rest 0.0
    set largest -1.0
    set spur 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $bin} {
            continue
        }
        set power [lindex $powers $k-1]
        set rest [expr {$rest + $power}]
        if {$power > $largest} {
            set largest $power
            set spur $k
        }
    }
    if {!($signal > 0.0)} {
        error "no power in signal bin $bin"
    }
    if {!($largest > 0.0)} {
        error "no power outside signal bin $bin"
    }
    return [dict create \
        sfdr_db  [expr {10.0 * log10($signal / $largest)}] \
        sndr_db  [expr {10.0 * log10($signal / $rest)}] \
        spur_bin $spur \
        powers   $powers]
}

# -----------------------------------------------------------------------------
# Clock-to-output delay
# -----------------------------------------------------------------------------

# First time in [start, stop] at which values reach v0 + fraction (v1 - v0).
proc spectrum::reach {time values start stop v0 v1 fraction} {
    set target [expr {$v0 + $fraction * ($v1 - $v0)}]
    set sign [expr {$v1 > $v0 ? 1.0 : -1.0}]
    set tp $start
    set yp [wave::at $time $values $start]
    if {$sign * ($yp - $target) >= 0.0} {
        return $start
    }
    set last [expr {[llength $time] - 1}]
    for {set i [expr {[wave::locate $time $start] + 1}]} {$i <= $last} {incr i} {
        set t [lindex $time $i]
        if {$t > $stop} {
            break
        }
        set y [lindex $values $i]
        if {$sign * ($y - $target) >= 0.0} {
            return [expr {$tp + ($t - $tp) * ($target - $yp) / ($y - $yp)}]
        }
        set tp $t
        set yp $y
    }
    error "output never reaches [expr {100 * $fraction}] % of the step after $start"
}

# Delay from the first large lead-in step to 10 % of that step. The LSB for
# the size test is the slope of level against code over the lead-in.
proc spectrum::delay {time vd edges period levels codes lead} {
    set pairs {}
    for {set k 0} {$k < $lead && $k < [llength $levels]} {incr k} {
        if {[lindex $codes $k] >= 0} {
            lappend pairs [lindex $codes $k] [lindex $levels $k]
        }
    }
    set count [expr {[llength $pairs] / 2}]
    set code_sum 0.0
    set level_sum 0.0
    foreach {code level} $pairs {
        set code_sum [expr {$code_sum + $code}]
        set level_sum [expr {$level_sum + $level}]
    }
    set covariance 0.0
    set variance 0.0
    foreach {code level} $pairs {
        set dc [expr {$code - $code_sum / $count}]
        set covariance [expr {$covariance + $dc * ($level - $level_sum / $count)}]
        set variance [expr {$variance + $dc * $dc}]
    }
    if {!($variance > 0.0)} {
        error "lead-in holds fewer than two different codes"
    }
    set lsb [expr {$covariance / $variance}]
    if {!($lsb > 0.0)} {
        error "output does not rise with the lead-in code"
    }

    for {set k 1} {$k < $lead && $k < [llength $levels]} {incr k} {
        if {[lindex $codes $k-1] < 0 || [lindex $codes $k] < 0} {
            continue
        }
        set v0 [lindex $levels $k-1]
        set v1 [lindex $levels $k]
        if {abs($v1 - $v0) >= 128.0 * $lsb} {
            set edge [lindex $edges $k]
            set reached [reach $time $vd $edge [expr {$edge + $period}] $v0 $v1 0.1]
            return [expr {$reached - $edge}]
        }
    }
    error "lead-in has no step of 128 LSB or more"
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

# Sample i is the mean of vd over one period from edge(first + i) + delay.
proc spectrum::samples {time vd edges period delay first count} {
    if {[llength $edges] < $first + $count} {
        error "need [expr {$first + $count}] clock edges, found [llength $edges]"
    }
    set samples {}
    foreach edge [lrange $edges $first [expr {$first + $count - 1}]] {
        set start [expr {$edge + $delay}]
        lappend samples [wave::mean $time $vd $start [expr {$start + $period}]]
    }
    return $samples
}

proc spectrum::measure {path codes lead points bin} {
    if {$lead < 2} {
        error "lead-in of $lead periods cannot hold a step"
    }
    if {[llength $codes] < $lead} {
        error "codes cover [llength $codes] periods, lead-in needs $lead"
    }
    lassign [wave::run $path] time vd edges period
    set levels [wave::levels $time $vd [lrange $edges 0 $lead-1] $period]
    if {[llength $levels] < $lead} {
        error "data ends inside the lead-in"
    }

    set delay [delay $time $vd $edges $period $levels $codes $lead]
    set samples [samples $time $vd $edges $period $delay $lead $points]
    set result [analyse $samples $bin]
    dict set result delay $delay
    dict set result samples $samples
    return $result
}
