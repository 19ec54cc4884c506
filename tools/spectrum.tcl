# =============================================================================
# spectrum.tcl -- period-mean sampling, SFDR and SNDR
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval spectrum {}

# -----------------------------------------------------------------------------
# Spectrum of a coherent record
# -----------------------------------------------------------------------------

# One-sided power of bins 1..M/2 of an unwindowed DFT
proc spectrum::powers {samples} {
    set count [llength $samples]
    if {$count < 8 || $count % 2} {
        error "need an even number of samples, at least 8 (have $count)"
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

    set half [expr {$count / 2}]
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
    return $powers
}

# SFDR and SNDR with the signal in bin
proc spectrum::analyse {samples bin} {
    set half [expr {[llength $samples] / 2}]
    set powers [powers $samples]
    if {$bin < 1 || $bin > $half} {
        error "signal bin $bin outside 1..$half"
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
# Circuit-added spurs
# -----------------------------------------------------------------------------

# Readings above this many dB, and a residual of exactly zero, read as the
# ceiling, so a perfect record gives a finite figure.
set spectrum::ceiling_db 200.0

# Tone of the samples over the largest other bin of the residual left by a
# least-squares fit to an offset, the codes and the previous codes. The
# previous code stands for the output's linear memory, which shapes the
# quantisation spurs and must not read as distortion.
proc spectrum::excess {samples codes previous bin} {
    variable ceiling_db
    set count [llength $samples]
    if {[llength $codes] != $count || [llength $previous] != $count} {
        error "$count samples need as many codes and previous codes\
            (have [llength $codes] and [llength $previous])"
    }
    foreach code [concat $codes $previous] {
        if {![string is double -strict $code] || $code < 0} {
            error "not a code: $code"
        }
    }
    set powers [powers $samples]
    set half [expr {$count / 2}]
    if {$bin < 1 || $bin > $half} {
        error "signal bin $bin outside 1..$half"
    }

    # centred regressors
    foreach name {samples codes previous} {
        set sum 0.0
        foreach value [set $name] {
            set sum [expr {$sum + $value}]
        }
        set mean [expr {$sum / $count}]
        set centred($name) [lmap value [set $name] {expr {$value - $mean}}]
    }
    lassign {0.0 0.0 0.0 0.0 0.0} s11 s12 s22 s1y s2y
    foreach x1 $centred(codes) x2 $centred(previous) y $centred(samples) {
        set s11 [expr {$s11 + $x1 * $x1}]
        set s12 [expr {$s12 + $x1 * $x2}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set s1y [expr {$s1y + $x1 * $y}]
        set s2y [expr {$s2y + $x2 * $y}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {!($determinant > 1.0e-9 * $s11 * $s22)} {
        error "codes and previous codes cannot be told apart in the fit"
    }
    set gain [expr {($s1y * $s22 - $s2y * $s12) / $determinant}]
    set memory [expr {($s2y * $s11 - $s1y * $s12) / $determinant}]
    set residual [lmap x1 $centred(codes) x2 $centred(previous) y $centred(samples) {
        expr {$y - $gain * $x1 - $memory * $x2}
    }]

    set tone [lindex $powers $bin-1]
    if {!($tone > 0.0)} {
        error "no power in signal bin $bin"
    }

    # rms residual in LSB of the fitted static gain, the code's share and
    # the previous code's together
    set lsb [expr {abs($gain + $memory)}]
    if {!($lsb > 0.0)} {
        error "samples do not follow the codes"
    }
    set sum 0.0
    foreach value $residual {
        set sum [expr {$sum + $value * $value}]
    }
    set fit [dict create circuit_error_lsb [expr {sqrt($sum / $count) / $lsb}] lsb_v $lsb]

    set largest 0.0
    set spur 0
    set k 0
    foreach power [powers $residual] {
        incr k
        if {$k != $bin && $power > $largest} {
            set largest $power
            set spur $k
        }
    }
    if {!($largest > $tone * 10.0 ** (-$ceiling_db / 10.0))} {
        return [dict merge $fit [dict create excess_sfdr_db $ceiling_db excess_spur_bin 0]]
    }
    return [dict merge $fit [dict create excess_sfdr_db [expr {10.0 * log10($tone / $largest)}] \
        excess_spur_bin $spur]]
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
# Retiming clock
# -----------------------------------------------------------------------------

# Range over the given bench clock edges of the delay to the next rise of the
# clock driver's tap through half of its swing. A wandering delay acts as a
# sampling-time error that grows with the signal's slope.
proc spectrum::clock_spread {time tap edges period} {
    if {[llength $edges] < 2} {
        error "need at least 2 clock edges for the spread, found [llength $edges]"
    }
    set sorted [lsort -real $tap]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {!($high - $low > 0.0)} {
        error "the clock tap is flat"
    }
    set level [expr {($low + $high) / 2.0}]
    set delays {}
    foreach edge $edges {
        set rise [reach $time $tap $edge [expr {$edge + $period / 2.0}] $low $high 0.5]
        if {$rise == $edge && [wave::at $time $tap $edge] > $level} {
            error "the clock tap is already high at the edge at $edge"
        }
        lappend delays [expr {$rise - $edge}]
    }
    set delays [lsort -real $delays]
    return [expr {[lindex $delays end] - [lindex $delays 0]}]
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
    set codes [lrange $codes $lead-1 [expr {$lead + $points - 1}]]
    if {[llength $codes] != $points + 1} {
        error "codes cover [expr {[llength $codes] - 1}] of the $points samples"
    }
    set result [dict merge $result \
        [excess $samples [lrange $codes 1 end] [lrange $codes 0 end-1] $bin]]
    dict set result delay $delay
    dict set result samples $samples
    return $result
}
