# =============================================================================
# array_caps.tcl -- wiring capacitance of each group in an extracted array
# =============================================================================
#
# Usage: tclsh tools/array_caps.tcl NETLIST   (as build/extracted/dalsteer_array.spice)

source [file join [file dirname [info script]] .. gen sitemap.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval array_caps {}

proc array_caps::value {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)F?$} $text -> number unit]} {
        error "not a capacitance: '$text'"
    }
    set unit [string tolower $unit]
    return [expr {$unit eq "" ? double($number) : $number * [dict get $scale $unit]}]
}

# Capacitors of the netlist as {net net farads} triples
proc array_caps::read {path} {
    set text [wave::text $path]
    if {![regexp -line {^\.subckt\s+dalsteer_array\s} $text]} {
        error "$path: no subcircuit dalsteer_array"
    }
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path line $number: cannot read '$line'"
        }
        if {[catch {value [lindex $fields 3]} farads]} {
            error "$path line $number: $farads"
        }
        lappend capacitors [list [lindex $fields 1] [lindex $fields 2] $farads]
    }
    return $capacitors
}

# Per group: total, to VSS, to VBN and VCN, to other groups, and the
# largest coupling to one other group with its name, all in fF
proc array_caps::groups {capacitors} {
    set groups [sitemap::groups]
    set table [dict create]
    foreach group $groups {
        dict set table $group [dict create total 0.0 vss 0.0 bias 0.0 groups 0.0 pairs {}]
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set femto [expr {1e15 * $farads}]
        foreach {net other} [list $a $b $b $a] {
            if {![dict exists $table $net] || $net eq $other} {
                continue
            }
            set entry [dict get $table $net]
            dict set entry total [expr {[dict get $entry total] + $femto}]
            if {$other eq "VSS" || $other eq "0"} {
                dict set entry vss [expr {[dict get $entry vss] + $femto}]
            } elseif {$other eq "VBN" || $other eq "VCN"} {
                dict set entry bias [expr {[dict get $entry bias] + $femto}]
            } elseif {[dict exists $table $other]} {
                dict set entry groups [expr {[dict get $entry groups] + $femto}]
                set pairs [dict get $entry pairs]
                dict incr pairs $other 0
                dict set pairs $other [expr {[dict get $pairs $other] + $femto}]
                dict set entry pairs $pairs
            }
            dict set table $net $entry
        }
    }
    set result [dict create]
    foreach group $groups {
        set entry [dict get $table $group]
        if {!([dict get $entry total] > 0.0)} {
            error "group $group has no wiring capacitance in the netlist"
        }
        set worst 0.0
        set neighbour "-"
        dict for {other femto} [dict get $entry pairs] {
            if {$femto > $worst} {
                set worst $femto
                set neighbour $other
            }
        }
        dict unset entry pairs
        dict set entry coupling $worst
        dict set entry neighbour $neighbour
        dict set result $group $entry
    }
    return $result
}

proc array_caps::main {path} {
    set table [groups [read $path]]
    puts [format "%-6s %9s %9s %9s %9s %12s" group total_fF vss_fF bias_fF groups_fF largest_fF]
    set thermometer {}
    dict for {group entry} $table {
        dict with entry {
            puts [format "%-6s %9.1f %9.1f %9.1f %9.1f %8.1f %-4s" \
                $group $total $vss $bias $groups $coupling $neighbour]
            if {[string match T* $group]} {
                lappend thermometer $total
            }
        }
    }
    set thermometer [lsort -real $thermometer]
    set count [llength $thermometer]
    set middle [expr {$count % 2 ? [lindex $thermometer [expr {$count / 2}]]
        : ([lindex $thermometer [expr {$count / 2 - 1}]] + [lindex $thermometer [expr {$count / 2}]]) / 2.0}]
    puts ""
    puts [format "thermometer groups: %.1f to %.1f fF, median %.1f fF" \
        [lindex $thermometer 0] [lindex $thermometer end] $middle]
    return $table
}

if {[info script] eq $argv0} {
    if {$argc != 1} {
        puts stderr "array_caps.tcl: error: usage: array_caps.tcl NETLIST"
        exit 1
    }
    if {[catch {array_caps::main [lindex $argv 0]} message]} {
        puts stderr "array_caps.tcl: error: $message"
        exit 1
    }
}
