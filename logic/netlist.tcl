# =============================================================================
# netlist.tcl -- Yosys JSON to SPICE subcircuit on sky130_fd_sc_hd
# =============================================================================

package require Tcl 8.6
package require json

# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------

proc usage {} {
    puts stderr "usage: tclsh netlist.tcl -json FILE -kit FILE -ports {NAME ...} -out FILE ?-top NAME?"
    exit 2
}

set options [dict create -top dalsteer_logic]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {$key ni {-json -kit -ports -out -top}} usage
    dict set options $key $value
}
foreach key {-json -kit -ports -out} {
    if {![dict exists $options $key]} usage
}
set top [dict get $options -top]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set errors {}
proc error_note {message} {
    lappend ::errors $message
}
proc stop_on_errors {} {
    if {[llength $::errors] == 0} return
    foreach message $::errors {
        puts stderr "netlist.tcl: error: $message"
    }
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        puts stderr "netlist.tcl: error: $channel"
        exit 1
    }
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

# Join continuation lines first, because several kit cells wrap their pin list.
set lines {}
foreach line [split [read_text [dict get $options -kit]] \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set kit_pins [dict create]
set kit_devices [dict create]
set kit_children [dict create]
set current {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current [lindex $words 1]
        dict set kit_pins $current [lrange $words 2 end]
        dict set kit_devices $current 0
        dict set kit_children $current {}
    } elseif {$keyword eq ".ends"} {
        set current {}
    } elseif {$current ne "" && [string match x* $keyword]} {
        set model {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { set model $word }
        }
        if {[string match sky130_fd_pr__*fet* $model]} {
            dict incr kit_devices $current
        } else {
            dict lappend kit_children $current $model
        }
    }
}

# transistors per cell, through nested kit cells
proc transistors {cell} {
    global kit_devices kit_children
    set count [dict get $kit_devices $cell]
    foreach child [dict get $kit_children $cell] {
        if {[dict exists $kit_devices $child]} {
            incr count [transistors $child]
        }
    }
    return $count
}

# supply pins of every kit cell
set power_nets {
    VPWR  VDD
    VPB   VDD
    VGND  VSS
    VNB   VSS
}

# -----------------------------------------------------------------------------
# Synthesised module
# -----------------------------------------------------------------------------

set design [json::json2dict [read_text [dict get $options -json]]]
if {![dict exists $design modules $top]} {
    puts stderr "netlist.tcl: error: module $top not found in [dict get $options -json]"
    exit 1
}
set module [dict get $design modules $top]
set ports [dict get $module ports]
set cells [dict get $module cells]

# Yosys drops unconnected pins from an instance, so their direction comes
# from the cell definition written along with the top module.
proc cell_pin_direction {type pin} {
    global design
    if {[dict exists $design modules $type ports $pin direction]} {
        return [dict get $design modules $type ports $pin direction]
    }
    return unknown
}

proc is_signal {bit} {
    return [expr {[string is integer -strict $bit] && $bit >= 2}]
}

# -----------------------------------------------------------------------------
# Port names
# -----------------------------------------------------------------------------

set subckt_pins {VDD VSS}
set net_name [dict create]
set port_direction [dict create]

foreach port [dict get $options -ports] {
    if {![dict exists $ports $port]} {
        error_note "port $port is not in module $top"
        continue
    }
    set bits [dict get $ports $port bits]
    set width [llength $bits]
    set offset [expr {[dict exists $ports $port offset] ? [dict get $ports $port offset] : 0}]
    set upto [expr {[dict exists $ports $port upto] ? [dict get $ports $port upto] : 0}]
    set direction [dict get $ports $port direction]

    set indexed {}
    for {set position 0} {$position < $width} {incr position} {
        set index [expr {$upto ? $offset + $width - 1 - $position : $offset + $position}]
        lappend indexed [list $index [lindex $bits $position]]
    }
    foreach pair [lsort -integer -index 0 $indexed] {
        lassign $pair index bit
        set name [expr {$width == 1 && $offset == 0 ? $port : "$port$index"}]
        if {![is_signal $bit]} {
            error_note "port bit $name is tied to constant $bit"
            continue
        }
        if {[dict exists $net_name $bit]} {
            error_note "port bits [dict get $net_name $bit] and $name share one net"
            continue
        }
        dict set net_name $bit $name
        dict set port_direction $bit $direction
        lappend subckt_pins $name
    }
}
foreach port [dict keys $ports] {
    if {$port ni [dict get $options -ports]} {
        error_note "module port $port is missing from the pin order"
    }
}

set used_names [dict create]
foreach name $subckt_pins {
    set key [string tolower $name]
    if {[dict exists $used_names $key]} {
        error_note "pin name $name is used twice"
    }
    dict set used_names $key 1
}
stop_on_errors

# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

# SPICE is case-blind, so internal nets are checked against the pins in
# lower case.
proc internal_net {bit} {
    global net_name used_names
    if {![dict exists $net_name $bit]} {
        set name "n$bit"
        if {[dict exists $used_names [string tolower $name]]} {
            error_note "internal net $name collides with a pin"
        }
        dict set net_name $bit $name
    }
    return [dict get $net_name $bit]
}

set drivers [dict create]
set loads [dict create]
dict for {bit direction} $port_direction {
    if {$direction eq "input"} {
        dict lappend drivers $bit "port [dict get $net_name $bit]"
    } else {
        dict lappend loads $bit "port [dict get $net_name $bit]"
    }
}

set instances {}
set cell_count [dict create]
set transistor_total 0
set open_count 0
set serial 0

foreach cell [lsort -dictionary [dict keys $cells]] {
    set type [dict get $cells $cell type]
    set connections [dict get $cells $cell connections]
    set directions [dict get $cells $cell port_directions]
    if {![dict exists $kit_pins $type]} {
        error_note "cell $type ($cell) is not in the kit netlist"
        continue
    }
    set instance "Xu[incr serial]"
    set nodes {}
    foreach pin [dict get $kit_pins $type] {
        if {[dict exists $power_nets $pin]} {
            if {[dict exists $connections $pin]} {
                error_note "$instance ($type) connects supply pin $pin as a signal"
            }
            lappend nodes [dict get $power_nets $pin]
            continue
        }
        if {![dict exists $connections $pin]} {
            if {[cell_pin_direction $type $pin] eq "output"} {
                lappend nodes "nc[incr open_count]"
            } else {
                error_note "$instance ($type) pin $pin has no connection"
            }
            continue
        }
        set bits [dict get $connections $pin]
        if {[llength $bits] != 1 || ![is_signal [lindex $bits 0]]} {
            error_note "$instance ($type) pin $pin maps to '$bits', not to one net"
            continue
        }
        set bit [lindex $bits 0]
        if {[dict get $directions $pin] eq "output"} {
            dict lappend drivers $bit "$instance.$pin"
        } else {
            dict lappend loads $bit "$instance.$pin"
        }
        lappend nodes [internal_net $bit]
    }
    dict for {pin bits} $connections {
        if {$pin ni [dict get $kit_pins $type]} {
            error_note "$instance ($type) pin $pin is not a pin of the kit cell"
        }
    }
    lappend instances [list $instance $nodes $type]
    dict incr cell_count $type
    incr transistor_total [transistors $type]
}

# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------

dict for {bit direction} $port_direction {
    if {$direction eq "output" && ![dict exists $drivers $bit]} {
        error_note "output [dict get $net_name $bit] is not driven"
    }
}
dict for {bit sinks} $loads {
    if {![dict exists $drivers $bit] && ![dict exists $port_direction $bit]} {
        error_note "net [dict get $net_name $bit] has no driver ([join $sinks {, }])"
    }
}
dict for {bit sources} $drivers {
    if {[llength $sources] > 1} {
        error_note "net [dict get $net_name $bit] has [llength $sources] drivers ([join $sources {, }])"
    }
}
stop_on_errors

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

proc wrap {words {width 79}} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

set output [dict get $options -out]
set rule [string repeat = 77]
set text ""
append text "* $rule\n"
append text "* [file tail $output] -- generated by [info script] from Yosys JSON\n"
append text "* $rule\n"
append text "*\n"
append text "* Do not edit. Kit cells are not included here.\n"
append text "* cells $serial, transistors $transistor_total\n"
dict for {type count} [lsort -stride 2 -index 0 $cell_count] {
    append text [format "*   %-32s %4d\n" $type $count]
}
append text "\n"
append text "[wrap [concat .subckt $top $subckt_pins]]\n\n"
foreach entry $instances {
    lassign $entry instance nodes type
    append text "[wrap [concat $instance $nodes $type]]\n"
}
append text "\n.ends $top\n"

file mkdir [file dirname $output]
set channel [open $output.tmp w]
puts -nonewline $channel $text
close $channel
file rename -force $output.tmp $output

puts "netlist.tcl: $output: $serial cells, $transistor_total transistors"
