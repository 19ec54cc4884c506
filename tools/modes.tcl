# =============================================================================
# modes.tcl -- supply, sleep and wake figures of the mode benches
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval modes {}

# -----------------------------------------------------------------------------
# Supply current
# -----------------------------------------------------------------------------

# Current drawn from the VDD source of an operating point log, positive
proc modes::supply {path} {
    set text [wave::text $path]
    if {[regexp -all {(?m)^\s*i\(vdd\)\s*=} $text] != 1} {
        error "$path: no single supply current line"
    }
    regexp {(?m)^\s*i\(vdd\)\s*=\s*(\S+)\s*$} $text -> value
    set current [wave::number $value]
    if {$current eq ""} {
        error "$path: supply current is not a number: '$value'"
    }
    return [expr {-$current}]
}

# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

# Time from the one falling edge of sleep to the last entry of current into
# the band around final. The record must end inside the band.
proc modes::wake {time sleep current final band} {
    if {!($band > 0.0)} {
        error "band $band is not positive"
    }
    set sorted [lsort -real $sleep]
    set low  [lindex $sorted 0]
    set high [lindex $sorted end]
    if {!($high - $low > 0.5)} {
        error "sleep does not swing"
    }
    set edges [wave::falling $time $sleep [expr {($low + $high) / 2.0}]]
    if {[llength $edges] != 1} {
        error "[llength $edges] falling edges of sleep, not one"
    }
    set edge [lindex $edges 0]

    return [expr {[last_entry $time $current $final $band $edge] - $edge}]
}

# Time of the last entry of current into the band around final after the
# time edge, or edge itself if the current never leaves the band after it.
# The record must end inside the band.
proc modes::last_entry {time current final band edge} {
    if {abs([lindex $current end] - $final) > $band} {
        error "current ends outside the band"
    }
    set entry $edge
    set t0 [lindex $time 0]
    set e0 [expr {abs([lindex $current 0] - $final) - $band}]
    foreach t1 [lrange $time 1 end] y1 [lrange $current 1 end] {
        set e1 [expr {abs($y1 - $final) - $band}]
        if {$e0 > 0.0 && $e1 <= 0.0 && $t1 > $edge} {
            set entry [expr {max($edge, $t0 + ($t1 - $t0) * $e0 / ($e0 - $e1))}]
        }
        set t0 $t1
        set e0 $e1
    }
    return $entry
}

# -----------------------------------------------------------------------------
# Gain code
# -----------------------------------------------------------------------------

# signoff may pass a swept code as a real number (7.0)
proc modes::gain_code {text} {
    set value [wave::number [string trim $text]]
    if {$value eq "" || $value != round($value) || $value < 0 || $value > 7} {
        error "gain '$text' is not a code from 0 to 7"
    }
    return [expr {int(round($value))}]
}

# -----------------------------------------------------------------------------
# Wake envelope
# -----------------------------------------------------------------------------

# Delay and time constant of 1 - exp(-(t - delay)/tau) after the edge that
# passes half of final where the record does and enters the band where the
# record last does, so a model with them wakes in the same time.
proc modes::wake_fit {time sleep current final band} {
    set wake [wake $time $sleep $current $final $band]
    set sorted [lsort -real $sleep]
    set edge [lindex [wave::falling $time $sleep \
        [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]] 0]
    set half {}
    set t0 [lindex $time 0]
    set y0 [lindex $current 0]
    foreach t1 [lrange $time 1 end] y1 [lrange $current 1 end] {
        if {$t1 > $edge && $y0 < 0.5 * $final && $y1 >= 0.5 * $final} {
            set half [expr {$t0 + ($t1 - $t0) * (0.5 * $final - $y0) / ($y1 - $y0) - $edge}]
            break
        }
        set t0 $t1
        set y0 $y1
    }
    if {$half eq ""} {
        error "current never passes half of its final level"
    }
    set span [expr {log($final / $band) - log(2.0)}]
    if {!($span > 0.0) || !($wake > $half)} {
        error "band $band and wake $wake leave no time constant"
    }
    set tau [expr {($wake - $half) / $span}]
    return [list [expr {max(0.0, $half - $tau * log(2.0))}] $tau]
}

# -----------------------------------------------------------------------------
# Gain step
# -----------------------------------------------------------------------------

# The one crossing of control through half of its swing, in either
# direction: the GAIN change of a step record
proc modes::change {time control} {
    set sorted [lsort -real $control]
    set low  [lindex $sorted 0]
    set high [lindex $sorted end]
    if {!($high - $low > 0.5)} {
        error "the gain pin does not swing"
    }
    set level [expr {($low + $high) / 2.0}]
    set edges [concat [wave::falling $time $control $level] \
        [wave::falling $time [lmap value $control { expr {-$value} }] [expr {-$level}]]]
    if {[llength $edges] != 1} {
        error "[llength $edges] changes of the gain pin, not one"
    }
    return [lindex $edges 0]
}

# Time from the GAIN change to the last entry of current into the band
# around final, the new full scale. initial is the old full scale, and the
# step must be larger than the band.
proc modes::step {time control current initial final band} {
    if {!($band > 0.0)} {
        error "band $band is not positive"
    }
    if {!(abs($final - $initial) > $band)} {
        error "full scale steps by [expr {abs($final - $initial)}], not more than the band $band"
    }
    set edge [change $time $control]
    return [expr {[last_entry $time $current $final $band $edge] - $edge}]
}

# Delay and time constant of
#
#   final + (initial - final) exp(-(t - edge - delay) / tau)
#
# which passes halfway from initial to final where the record first does and
# enters the band where the record last does, so the model's gain step
# settles in the same time.
proc modes::step_fit {time control current initial final band} {
    set settle [step $time $control $current $initial $final $band]
    set edge [change $time $control]
    set middle [expr {($initial + $final) / 2.0}]
    set sign [expr {$final > $initial ? 1.0 : -1.0}]
    set half {}
    set t0 [lindex $time 0]
    set y0 [lindex $current 0]
    foreach t1 [lrange $time 1 end] y1 [lrange $current 1 end] {
        if {$t1 > $edge && $sign * ($y0 - $middle) < 0.0 && $sign * ($y1 - $middle) >= 0.0} {
            set half [expr {max(0.0, $t0 + ($t1 - $t0) * ($middle - $y0) / ($y1 - $y0) - $edge)}]
            break
        }
        set t0 $t1
        set y0 $y1
    }
    if {$half eq ""} {
        error "current never passes halfway to its new level"
    }
    set span [expr {log(abs($final - $initial) / $band) - log(2.0)}]
    if {!($span > 0.0) || !($settle > $half)} {
        error "band $band and settling time $settle leave no time constant"
    }
    set tau [expr {($settle - $half) / $span}]
    return [list [expr {max(0.0, $half - $tau * log(2.0))}] $tau]
}

# The longer of the two directions' settling times
proc modes::worst {down up} {
    foreach value [list $down $up] {
        if {[wave::number $value] eq "" || $value < 0.0} {
            error "settling time '$value' is not a time"
        }
    }
    return [expr {max($down, $up)}]
}
