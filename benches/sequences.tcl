# =============================================================================
# sequences.tcl -- code sequences and stimulus of the converter benches
# =============================================================================

namespace eval sequence {
    variable period      5e-9
    variable edge        100e-12
    variable reset_code  128
}

# -----------------------------------------------------------------------------
# Code sequences
# -----------------------------------------------------------------------------

# Entry k is the code that the converter takes at the k-th falling CLK edge.
# Entry 0 is always the reset code, because RST_N is low at the first rising
# edge.

proc sequence::fullscale {} {
    variable reset_code
    return [list $reset_code 255 255 255 255 0 0 0 0]
}

proc sequence::settle {} {
    variable reset_code
    return [list $reset_code 0 0 255 0 0]
}

proc sequence::glitch {} {
    variable reset_code
    return [list $reset_code 64 64 72 64 127 127 128 127]
}

# End points, then codes 64 x segment to 64 x segment + 64 (255 at most). The
# last segment repeats 255 so that every segment runs for the same time.
proc sequence::ramp {segment} {
    variable reset_code
    set codes [list $reset_code 0 0 255 255]
    for {set i 0} {$i <= 64} {incr i} {
        lappend codes [expr {min(64 * $segment + $i, 255)}]
    }
    return $codes
}

# The same sequence with the segment left to the deck's parameter
proc sequence::ramp_symbolic {} {
    variable reset_code
    set codes [list $reset_code 0 0 255 255]
    for {set i 0} {$i <= 64} {incr i} {
        lappend codes "min(64*segment+$i,255)"
    }
    return $codes
}

proc sequence::sine_codes {points cycles phase} {
    set codes {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i < $points} {incr i} {
        lappend codes [expr {int(round(127.5 + 127 * sin(2 * $pi * $cycles * $i / $points + $phase)))}]
    }
    return $codes
}

# Lead-in: reset, a full-scale step that times the output, then the last two
# codes of the record so that the first sample follows its true predecessor.
# The record's first code follows its last, because each period mean ends
# inside the next code's transition: with the last code held instead, the
# last sample lacks that transition and read 0.7 LSB off the others.
proc sequence::sine {{points 128} {cycles 11} {phase 0.3}} {
    variable reset_code
    set record [sequence::sine_codes $points $cycles $phase]
    return [concat [list $reset_code 0 255] [lrange $record end-1 end] $record \
        [lindex $record 0]]
}

proc sequence::sine_lead {} { return 5 }

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

proc sequence::seconds {value} {
    return [format %.6g $value]
}

# PWL sources and kit buffers for D7..D0. A code may be a number or an
# expression of deck parameters.
proc sequence::data_sources {codes} {
    variable period
    variable edge
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "VD$bit d${bit}_src 0 PWL("
        set k 0
        foreach code $codes {
            if {[string is integer -strict $code]} {
                set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
            } else {
                set level "{vdd*bit($code,$bit)}"
            }
            if {$k == 0} {
                lappend lines "+ 0 $level"
            } else {
                set start [expr {$k * $period - $edge / 2}]
                lappend lines "+ [seconds $start] $previous"
                lappend lines "+ [seconds [expr {$start + $edge}]] $level"
            }
            set previous $level
            incr k
        }
        lappend lines "+ )"
        lappend lines "XBUFD$bit d${bit}_src 0 0 vddb vddb d$bit sky130_fd_sc_hd__buf_2"
        lappend lines ""
    }
    return $lines
}

# Control lines that write the differential output and the clock pin for the
# measurement procedures, and any further columns given as name expression
proc sequence::waveform_lines {{extra {}}} {
    set lines [list "let vd = v(outn) - v(outp)" "let clk = v(clk)"]
    set names {vd clk}
    foreach {name expression} $extra {
        lappend lines "let $name = $expression"
        lappend names $name
    }
    return [list {*}$lines \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata wave.txt [join $names]"]
}

proc sequence::stop_time {codes} {
    variable period
    # the last code's whole period, with room for the output delay
    return [seconds [expr {([llength $codes] + 2) * $period}]]
}
