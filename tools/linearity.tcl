# =============================================================================
# linearity.tcl -- static DNL and INL from period levels
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval linearity {}

# -----------------------------------------------------------------------------
# Levels per code
# -----------------------------------------------------------------------------

# Code -1 is skipped, and a repeated code keeps its last period.
proc linearity::code_levels {codes levels} {
    set table [dict create]
    foreach code $codes level $levels {
        if {$code eq "" || $level eq ""} {
            break
        }
        if {$code >= 0} {
            dict set table $code $level
        }
    }
    return $table
}

# -----------------------------------------------------------------------------
# End-point linearity
# -----------------------------------------------------------------------------

proc linearity::analyse {table} {
    foreach code {0 255} {
        if {![dict exists $table $code]} {
            error "code $code not measured"
        }
    }
    set zero [dict get $table 0]
    set lsb [expr {([dict get $table 255] - $zero) / 255.0}]
    if {!($lsb > 0.0)} {
        error "level of code 255 is not above code 0"
    }

    set steps {}
    set dnl {}
    set inl {}
    foreach code [lsort -integer [dict keys $table]] {
        set level [dict get $table $code]
        dict set inl $code [expr {($level - $zero) / $lsb - $code}]
        if {[dict exists $table [expr {$code - 1}]]} {
            set step [expr {($level - [dict get $table [expr {$code - 1}]]) / $lsb}]
            dict set steps $code $step
            dict set dnl $code [expr {$step - 1.0}]
        }
    }
    if {[dict size $steps] == 0} {
        error "no two adjacent codes measured"
    }

    set step_values [lsort -real [dict values $steps]]
    return [dict create \
        lsb          $lsb \
        min_step_lsb [lindex $step_values 0] \
        dnl_lsb      [largest [dict values $dnl]] \
        inl_lsb      [largest [dict values $inl]] \
        steps        [dict size $steps] \
        step         $steps \
        dnl          $dnl \
        inl          $inl]
}

proc linearity::largest {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

proc linearity::measure {path codes} {
    lassign [wave::run $path] time vd edges period
    set levels [wave::levels $time $vd $edges $period]
    return [analyse [code_levels $codes $levels]]
}
