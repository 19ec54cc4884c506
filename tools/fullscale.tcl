# =============================================================================
# fullscale.tcl -- full-scale current error against the IREF pin
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval fullscale {}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

# Collects "name = value" lines as ngspice prints them, keeping the first
# field after "=" (measure lines carry from= and to= after it). A later line
# overrides an earlier one.
proc fullscale::read {path} {
    set text [wave::text $path]

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc fullscale::value {values name} {
    if {![dict exists $values $name]} {
        error "no value for $name"
    }
    set number [wave::number [dict get $values $name]]
    if {$number eq ""} {
        error "$name is not a number: '[dict get $values $name]'"
    }
    return $number
}

# -----------------------------------------------------------------------------
# Error against the ideal 255/8 mirror ratio
# -----------------------------------------------------------------------------

proc fullscale::analyse {ip_fs in_fs iref_p iref_n} {
    foreach name {iref_p iref_n} {
        if {!([set $name] > 0.0)} {
            error "$name is not positive ([set $name])"
        }
    }
    set error_p [expr {100.0 * ($ip_fs - 255.0 / 8.0 * $iref_p) / (255.0 / 8.0 * $iref_p)}]
    set error_n [expr {100.0 * ($in_fs - 255.0 / 8.0 * $iref_n) / (255.0 / 8.0 * $iref_n)}]
    return [dict create \
        error_pct   [expr {max(abs($error_p), abs($error_n))}] \
        error_p_pct $error_p \
        error_n_pct $error_n]
}

proc fullscale::measure {path} {
    set values [read $path]
    set currents {}
    foreach name {ip_fs in_fs iref_p iref_n} {
        lappend currents [value $values $name]
    }
    return [analyse {*}$currents]
}
