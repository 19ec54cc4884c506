# =============================================================================
# wave.tcl -- wrdata reader, clock edges and period levels
# =============================================================================

namespace eval wave {}

# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

proc wave::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.0e300} {
        return ""
    }
    return $value
}

proc wave::finite {value} {
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {$number == $number && abs($number) <= 1.0e300}]
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

proc wave::text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Returns a dict of column name -> list of values, in file order.
proc wave::read {path {scale time}} {
    set text [text $path]

    set names {}
    set columns {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            set names $fields
            if {[lsearch -exact $names $scale] < 0} {
                error "$path: header has no $scale column"
            }
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "$path: repeated column name in header"
            }
            set columns [lrepeat [llength $names] {}]
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $row: [llength $fields] fields, header has [llength $names]"
        }
        set index 0
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                error "$path line $row: not a number: $field"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength $names] == 0} {
        error "$path: empty file"
    }

    set wave [dict create]
    foreach name $names values $columns {
        dict set wave $name $values
    }
    set time [dict get $wave $scale]
    if {[llength $time] < 2} {
        error "$path: fewer than two rows"
    }
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t < $previous} {
            error "$path: $scale goes backwards at $t"
        }
        set previous $t
    }
    return $wave
}

proc wave::column {wave name} {
    if {![dict exists $wave $name]} {
        error "no column '$name' (have [join [dict keys $wave] {, }])"
    }
    return [dict get $wave $name]
}

# -----------------------------------------------------------------------------
# Edges and period
# -----------------------------------------------------------------------------

proc wave::falling {time values level} {
    set edges {}
    set t0 [lindex $time 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] y1 [lrange $values 1 end] {
        if {$y0 >= $level && $y1 < $level} {
            lappend edges [expr {$t0 + ($t1 - $t0) * ($y0 - $level) / ($y0 - $y1)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $edges
}

# Falling crossings of the clock through half of its swing.
proc wave::clock_edges {wave {name clk}} {
    set clock [column $wave $name]
    set sorted [lsort -real $clock]
    if {[lindex $sorted 0] == [lindex $sorted end]} {
        error "column $name is flat"
    }
    set level [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    return [falling [column $wave time] $clock $level]
}

proc wave::period {edges} {
    set count [llength $edges]
    if {$count < 2} {
        error "need at least 2 clock edges, found $count"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ($count - 1)}]
}

# Time, output, retiming edges and clock period of a bench's wrdata file
proc wave::run {path} {
    set wave [read $path]
    set edges [clock_edges $wave]
    return [list [column $wave time] [column $wave vd] $edges [period $edges]]
}

# -----------------------------------------------------------------------------
# Interpolation and means
# -----------------------------------------------------------------------------

# Index i with time(i) <= t < time(i+1), clamped to the first and last interval.
proc wave::locate {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::inside {time t1 t2} {
    set tolerance [expr {1.0e-9 * ([lindex $time end] - [lindex $time 0])}]
    return [expr {$t1 >= [lindex $time 0] - $tolerance
                  && $t2 <= [lindex $time end] + $tolerance}]
}

proc wave::at {time values t} {
    set i [locate $time $t]
    set ta [lindex $time $i]
    set tb [lindex $time $i+1]
    set ya [lindex $values $i]
    set yb [lindex $values $i+1]
    if {$tb == $ta} {
        return $yb
    }
    return [expr {$ya + ($yb - $ya) * ($t - $ta) / ($tb - $ta)}]
}

# Mean over [t1, t2] by trapezoids, interpolated at both ends.
proc wave::mean {time values t1 t2} {
    if {!($t2 > $t1)} {
        error "empty window \[$t1, $t2\]"
    }
    if {![inside $time $t1 $t2]} {
        error "window \[$t1, $t2\] runs outside the data"
    }
    set i [expr {[locate $time $t1] + 1}]
    set last [expr {[llength $time] - 1}]
    set tp $t1
    set yp [at $time $values $t1]
    set area 0.0
    while {$i <= $last && [lindex $time $i] < $t2} {
        set t [lindex $time $i]
        set y [lindex $values $i]
        set area [expr {$area + 0.5 * ($y + $yp) * ($t - $tp)}]
        set tp $t
        set yp $y
        incr i
    }
    set y [at $time $values $t2]
    set area [expr {$area + 0.5 * ($y + $yp) * ($t2 - $tp)}]
    return [expr {$area / ($t2 - $t1)}]
}

# Level of the period after each edge, over its last 40 %. The list stops at
# the first edge whose period is not complete in the data.
proc wave::levels {time values edges period} {
    set levels {}
    foreach edge $edges {
        set t1 [expr {$edge + 0.6 * $period}]
        set t2 [expr {$edge + $period}]
        if {![inside $time $t1 $t2]} {
            break
        }
        lappend levels [mean $time $values $t1 $t2]
    }
    return $levels
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

# Parses "FILE ?-name value ...?" against a dict of allowed options and defaults.
proc wave::options {arguments allowed} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "usage: FILE [join [lmap name [dict keys $allowed] {string cat $name " value"}] { }]"
    }
    set options [dict merge $allowed [dict create file [lindex $arguments 0]]]
    foreach {name value} [lrange $arguments 1 end] {
        if {![dict exists $allowed $name]} {
            error "unknown option '$name'"
        }
        if {$value eq ""} {
            error "option $name needs a value"
        }
        dict set options $name $value
    }
    if {[llength $arguments] % 2 == 0} {
        error "option [lindex $arguments end] needs a value"
    }
    return $options
}

proc wave::integer {text what {low ""} {high ""}} {
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        error "$what: not an integer: '$text'"
    }
    scan $text %d text
    if {($low ne "" && $text < $low) || ($high ne "" && $text > $high)} {
        error "$what: $text out of range \[$low, $high\]"
    }
    return $text
}

proc wave::codes {text} {
    set codes {}
    foreach code $text {
        lappend codes [integer $code code -1 255]
    }
    if {[llength $codes] == 0} {
        error "no codes given"
    }
    return $codes
}

# The log that a bench's post step reads: the one given, or run.log in the
# run folder that signoff names
proc wave::log_argument {argv} {
    set script [file tail [info script]]
    if {[llength $argv] > 1} {
        error "usage: $script ?LOG?"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    error "no log given and SIGNOFF_DIR is not set"
}

# Runs a script body that returns name/value pairs, prints them as "name =
# value", or reports the error and exits 1. Nothing is printed unless every
# figure is a finite number.
proc wave::main {body} {
    set script [file tail [info script]]
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$script: error: $figures"
        exit 1
    }
    set lines {}
    foreach {name value} $figures {
        if {![finite $value]} {
            puts stderr "$script: error: $name is not a finite number ($value)"
            exit 1
        }
        if {[string is entier -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    puts [join $lines \n]
    exit 0
}
