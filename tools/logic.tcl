# =============================================================================
# logic.tcl -- summary counts of the logic benches' logs
# =============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval logic {}

# Count printed once as "NAME = N". A simulator line that starts with ERROR
# or FATAL voids the log, because the benches themselves print neither.
proc logic::count {path name} {
    set text [wave::text $path]
    if {[regexp -line {^(ERROR|FATAL).*$} $text line]} {
        error "$path: simulator error: $line"
    }
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (.*)\$" $text] {
        lappend values [string trim $value]
    }
    if {[llength $values] == 0} {
        error "$path: no $name line, the run did not finish"
    }
    if {[llength $values] > 1} {
        error "$path: $name printed [llength $values] times"
    }
    return [wave::integer [lindex $values 0] "$path: $name" 0]
}
