# =============================================================================
# skew.tcl -- clock-to-crossing times of the steering row
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval skew {}

# Cells of the row, lower case as the deck prints them
proc skew::cells {} {
    set cells {}
    for {set t 1} {$t <= 31} {incr t} { lappend cells t$t }
    return [concat $cells {b0 b1 b2}]
}

# Reads the "NAME = VALUE" measures of a skew run: clk_on and clk_off, and
# on_CELL and off_CELL for every cell. Every one must appear exactly once,
# as a number of seconds.
proc skew::read {path} {
    set text [wave::text $path]
    set names {clk_on clk_off}
    foreach cell [cells] { lappend names on_$cell off_$cell }
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(clk_on|clk_off|on_\w+|off_\w+)\s*=\s*(\S*)} $line -> name text]} {
            continue
        }
        if {[lsearch -exact $names $name] < 0} {
            error "$path line $number: no cell of the row is called '$name'"
        }
        if {[dict exists $values $name]} {
            error "$path line $number: $name given twice"
        }
        set value [wave::number $text]
        if {$value eq ""} {
            error "$path line $number: $name is not a number: '$text'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# Delay of every crossing after its clock edge, in ps, as a dict of
# "CELL on" and "CELL off" keys. A crossing before its edge is refused,
# because it belongs to an earlier edge.
proc skew::delays {values} {
    set delays [dict create]
    foreach cell [cells] {
        foreach direction {on off} {
            set delay [expr {1e12 * ([dict get $values ${direction}_$cell]
                                     - [dict get $values clk_$direction])}]
            if {$delay <= 0.0} {
                error "$cell crosses [format %.1f $delay] ps from the clock edge ($direction)"
            }
            dict set delays "$cell $direction" $delay
        }
    }
    return $delays
}

# Spread of all crossings, earliest and latest with their cells, and mean
# delay
proc skew::spread {delays} {
    set first ""
    set last  ""
    set sum   0.0
    dict for {key delay} $delays {
        if {$first eq "" || $delay < [dict get $delays $first]} { set first $key }
        if {$last eq ""  || $delay > [dict get $delays $last]}  { set last $key }
        set sum [expr {$sum + $delay}]
    }
    return [dict create \
        skew_ps  [expr {[dict get $delays $last] - [dict get $delays $first]}] \
        delay_ps [expr {$sum / [dict size $delays]}] \
        earliest $first latest $last]
}
