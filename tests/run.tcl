# =============================================================================
# run.tcl -- measurement procedure tests
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set tools [file join $root tools]
set cases [file join $root tests cases]
set work [file join $root build work_tools]
file mkdir $work

foreach library {spectrum linearity glitch settle fullscale} {
    source [file join $tools $library.tcl]
}

set passed 0
set failed 0

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        incr ::failed
        puts "FAIL $name: $message"
    } else {
        incr ::passed
        puts "pass $name"
    }
}

proc expect {condition {note ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        error "expected {$condition}, got {[uplevel 1 [list subst $condition]]} $note"
    }
}

proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# Runs a tool script and returns its exit code, figures, stdout and stderr.
proc tool {script args} {
    set out [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set command [list [info nameofexecutable] [file join $::tools $script] {*}$args]
    set code 0
    if {[catch {exec {*}$command > $out 2> $errors} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $message"
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    foreach name {output stderr} path [list $out $errors] {
        set channel [open $path r]
        set $name [read $channel]
        close $channel
    }
    set output [string trimright $output \n]

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [wave::finite $value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            dict set figures ?malformed $line
        }
    }
    return [dict create code $code figures $figures stdout $output stderr $stderr]
}

proc figure {run name} {
    if {[dict get $run code] != 0} {
        error "exit [dict get $run code]: [string trim [dict get $run stderr]]"
    }
    if {[dict exists $run figures ?malformed]} {
        error "malformed line: [dict get $run figures ?malformed]"
    }
    if {![dict exists $run figures $name]} {
        error "no figure $name in: [dict get $run stdout]"
    }
    return [dict get $run figures $name]
}

# A failed run exits 1, prints an error and no figures.
proc refused {run} {
    return [expr {[dict get $run code] == 1 && [dict get $run stdout] eq ""
                  && [string match *error* [dict get $run stderr]]}]
}

# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

set lsb 0.7843e-3

# Writes a wrdata file in which vd steps to targets(k) after falling clock
# edge k through a delay td and a single pole tau (0 for an ideal step). The
# step at edge k can use its own pole through -taus, and -extra names a
# command giving an added voltage at time t. Time steps are jittered from a
# fixed seed so that the grid is not uniform.
proc synth {path targets args} {
    set period    5e-9
    set start     1e-9
    set td        200e-12
    set tau       100e-12
    set taus      {}
    set fine      4e-12
    set fine_span 2e-9
    set coarse    25e-12
    set tail      50e-12
    set extra     {}
    set seed      12345
    foreach {option value} $args {
        set name [string range $option 1 end]
        if {![info exists $name] || [string index $option 0] ne "-"} {
            error "synth: unknown option $option"
        }
        set $name $value
    }
    if {[llength $taus] == 0} {
        set taus [lrepeat [llength $targets] $tau]
    }
    set count [llength $targets]
    set stop [expr {$start + $count * $period + $tail}]

    # time grid, fine from 100 ps before each edge
    set times {0.0}
    set t 0.0
    while {$t < $stop} {
        set phase [expr {fmod($t - $start + 100e-12 + 10 * $period, $period)}]
        set step [expr {$phase < $fine_span + 100e-12 ? $fine : $coarse}]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {min($stop, $t + $step * (0.6 + 0.8 * $seed / 2147483648.0))}]
        lappend times $t
    }

    set lines [list " time            vd              clk            "]
    foreach t $times {
        # clock, through 0.9 V at every falling edge, 40 ps ramps
        set phase [expr {fmod($t - $start + 10 * $period, $period)}]
        if {$phase >= $period / 2.0} {
            set phase [expr {$phase - $period}]
        }
        set falling [expr {0.9 - 1.8 * $phase / 40e-12}]
        if {$phase >= 0} {
            set rising [expr {0.9 + 1.8 * ($phase - $period / 2.0) / 40e-12}]
            set clk [expr {max($falling, $rising)}]
        } else {
            set rising [expr {0.9 + 1.8 * ($phase + $period / 2.0) / 40e-12}]
            set clk [expr {min($falling, $rising)}]
        }
        set clk [expr {max(0.0, min(1.8, $clk))}]

        # output, last three steps
        set k [expr {min($count - 1, int(floor(($t - $start - $td) / $period)))}]
        set vd [lindex $targets [expr {max(0, $k - 3)}]]
        for {set j [expr {max(0, $k - 2)}]} {$j <= $k} {incr j} {
            set jump [expr {[lindex $targets $j] - [lindex $targets [expr {max(0, $j - 1)}]]}]
            set x [expr {$t - $start - $j * $period - $td}]
            set pole [lindex $taus $j]
            set vd [expr {$pole > 0 ? $vd + $jump * (1.0 - exp(-$x / $pole)) : $vd + $jump}]
        }
        if {$extra ne ""} {
            set vd [expr {$vd + [{*}$extra $t]}]
        }
        lappend lines [format " %.9e  %.9e  %.9e " $t $vd $clk]
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Trapezoidal pulse of the given height and area-equivalent width, 10 ps ramps.
proc pulse {start width height t} {
    set x [expr {$t - $start + 5e-12}]
    set rise [expr {min(1.0, max(0.0, $x / 10e-12))}]
    set fall [expr {min(1.0, max(0.0, ($width + 10e-12 - $x) / 10e-12))}]
    return [expr {$height * min($rise, $fall)}]
}

proc edge_time {k {start 1e-9} {period 5e-9}} {
    return [expr {$start + $k * $period}]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

foreach file [lsort [glob -directory [file join $root tests] tools_*.tcl]] {
    if {[catch {source $file} message]} {
        incr failed
        puts "FAIL [file tail $file]: $message"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
