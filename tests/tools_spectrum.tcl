# =============================================================================
# tools_spectrum.tcl -- SFDR and SNDR tests
# =============================================================================

set pi [expr {acos(-1.0)}]
set harmonic [expr {pow(10.0, -46.0 / 20.0)}]

# -----------------------------------------------------------------------------
# Sample records
# -----------------------------------------------------------------------------

test spectrum_quantised_sine {
    set samples {}
    for {set n 0} {$n < 128} {incr n} {
        lappend samples [expr {round(127.5 + 127.5 * sin(2 * $pi * 11 * $n / 128.0 + 1.0))}]
    }
    set result [spectrum::analyse $samples 11]
    expect {[near [dict get $result sndr_db] 49.9 1.0]}
    expect {[dict get $result sfdr_db] > [dict get $result sndr_db]}
}

test spectrum_fifth_harmonic {
    set samples {}
    for {set n 0} {$n < 128} {incr n} {
        lappend samples [expr {sin(2 * $pi * 11 * $n / 128.0)
                               + $harmonic * sin(2 * $pi * 55 * $n / 128.0 + 0.4)}]
    }
    set result [spectrum::analyse $samples 11]
    expect {[near [dict get $result sfdr_db] 46.0 0.2]}
    expect {[dict get $result spur_bin] == 55}
}

test spectrum_worst_spur_either_order {
    foreach {first second worst} {-50.0 -60.0 20 -60.0 -50.0 33} {
        set samples {}
        for {set n 0} {$n < 256} {incr n} {
            lappend samples [expr {sin(2 * $pi * 11 * $n / 256.0)
                                   + pow(10.0, $first / 20.0) * sin(2 * $pi * 20 * $n / 256.0)
                                   + pow(10.0, $second / 20.0) * sin(2 * $pi * 33 * $n / 256.0)}]
        }
        set result [spectrum::analyse $samples 11]
        expect {[dict get $result spur_bin] == $worst}
        expect {[near [dict get $result sfdr_db] 50.0 0.05]}
        expect {[near [dict get $result sndr_db] 49.586 0.05]}
    }
}

test spectrum_refuses_bad_records {
    expect {[catch {spectrum::analyse [lrepeat 128 0.0] 11}]}
    expect {[catch {spectrum::analyse [lrepeat 127 1.0] 11}]}
    expect {[catch {spectrum::analyse [lrepeat 128 1.0] 65}]}
}

# -----------------------------------------------------------------------------
# Circuit-added spurs
# -----------------------------------------------------------------------------

# The converter's own sine codes, and their previous codes with the last code
# ahead of the first as in the bench's lead-in
set excess_codes {}
for {set n 0} {$n < 128} {incr n} {
    lappend excess_codes [expr {int(round(127.5 + 127 * sin(2 * $pi * 11 * $n / 128.0 + 0.3)))}]
}
set excess_previous [concat [lindex $excess_codes end] [lrange $excess_codes 0 end-1]]
set excess_tone [expr {sqrt([lindex [spectrum::powers $excess_codes] 10] / 2.0) / 64.0}]

# Adds spurs given as {bin dBc phase ...} to a record in LSB of 0.78 mV
proc with_spurs {samples spurs} {
    set result {}
    set n 0
    foreach sample $samples {
        foreach {bin dbc phase} $spurs {
            set sample [expr {$sample + $::excess_tone * pow(10.0, $dbc / 20.0)
                              * sin(2 * $::pi * $bin * $n / 128.0 + $phase)}]
        }
        lappend result [expr {0.1 + 0.7843e-3 * $sample}]
        incr n
    }
    return $result
}

test excess_ideal_reads_ceiling {
    set result [spectrum::excess [with_spurs $excess_codes {}] $excess_codes $excess_previous 11]
    expect {[dict get $result excess_sfdr_db] == $spectrum::ceiling_db}
}

test excess_third_harmonic {
    set samples [with_spurs $excess_codes {33 -70.0 0.7}]
    set result [spectrum::excess $samples $excess_codes $excess_previous 11]
    expect {[near [dict get $result excess_sfdr_db] 70.0 0.3]}
    expect {[dict get $result excess_spur_bin] == 33}

    # the plain SFDR of the same record sits on the quantisation floor
    expect {[dict get [spectrum::analyse $samples 11] sfdr_db] < 62.0}
}

test excess_worst_spur_either_order {
    foreach {first second worst} {-70.0 -76.0 33 -76.0 -70.0 20} {
        set samples [with_spurs $excess_codes [list 33 $first 0.7 20 $second 1.9]]
        set result [spectrum::excess $samples $excess_codes $excess_previous 11]
        expect {[near [dict get $result excess_sfdr_db] 70.0 0.3]} "for $first, $second"
        expect {[dict get $result excess_spur_bin] == $worst}
    }
}

# 28 % of the previous code is a linear delay, not distortion
test excess_ignores_memory {
    set mixed [lmap code $excess_codes last $excess_previous {expr {0.72 * $code + 0.28 * $last}}]
    set result [spectrum::excess [with_spurs $mixed {}] $excess_codes $excess_previous 11]
    expect {[dict get $result excess_sfdr_db] > 100.0}

    # the same memory fitted against the wrong neighbour is not removed
    set next [concat [lrange $excess_codes 1 end] [lindex $excess_codes 0]]
    set result [spectrum::excess [with_spurs $mixed {}] $excess_codes $next 11]
    expect {[dict get $result excess_sfdr_db] < 80.0}
}

test excess_refuses_bad_records {
    set samples [with_spurs $excess_codes {33 -70.0 0.7}]
    expect {[catch {spectrum::excess [lrange $samples 0 end-1] $excess_codes $excess_previous 11}]}
    expect {[catch {spectrum::excess $samples [lrange $excess_codes 0 end-1] $excess_previous 11}]}
    expect {[catch {spectrum::excess [lreplace $samples 5 5 0.1x] $excess_codes $excess_previous 11}]}
    expect {[catch {spectrum::excess $samples [lreplace $excess_codes 5 5 -1] $excess_previous 11}]}
    expect {[catch {spectrum::excess $samples $excess_codes $excess_previous 65}]}
    expect {[catch {spectrum::excess $samples $excess_codes $excess_codes 11}]}
}

# -----------------------------------------------------------------------------
# Waveform with clock-to-output delay
# -----------------------------------------------------------------------------

# Delay 1.4 ns and a 50 ps pole. The lead-in ends on the last sine code, so
# that the first sample window sees the same step as in a repeated record.
set sine_record {}
for {set n 0} {$n < 128} {incr n} {
    lappend sine_record [expr {round(127.5 + 127.0 * sin(2 * $pi * 11 * $n / 128.0 + 1.0)
                                    + 127.0 * $harmonic * sin(2 * $pi * 55 * $n / 128.0))}]
}
set sine_codes [concat [list 0 255 0 [lindex $sine_record end]] $sine_record]
set sine_file [synth [file join $work sine_delay.dat] [lmap code $sine_codes {expr {$code * $lsb}}] \
    -td 1.4e-9 -tau 50e-12 -fine_span 2.5e-9 -tail 4e-9]

proc sine_third {t} {
    set k [expr {int(floor(($t - 1e-9 - 1.4e-9) / 5e-9)) - 4}]
    if {$k < 0 || $k >= 128} {
        return 0.0
    }
    return [expr {127.0 * pow(10.0, -70.0 / 20.0) * $::lsb * sin(2 * $::pi * 33 * $k / 128.0 + 0.7)}]
}

test sine_script_measures_delay {
    set run [tool sine.tcl $sine_file -codes $sine_codes -lead 4 -points 128 -bin 11]
    expect {[near [figure $run sfdr_db] 46.0 0.5]}
    expect {[near [figure $run delay_ns] [expr {1.4 + 0.05 * log(1 / 0.9)}] 0.002]}
    expect {[figure $run spur_bin] == 55}
    expect {[figure $run sndr_db] < [figure $run sfdr_db]}

    # the harmonic is in the codes, and so is not the circuit's
    expect {[figure $run excess_sfdr_db] > 100.0}
}

# -70 dBc third harmonic added to the output, one level per sample period
test sine_script_excess_spur {
    set path [synth [file join $work sine_hd3.dat] [lmap code $sine_codes {expr {$code * $lsb}}] \
        -td 1.4e-9 -tau 50e-12 -fine_span 2.5e-9 -tail 4e-9 -extra sine_third]
    set run [tool sine.tcl $path -codes $sine_codes -lead 4 -points 128 -bin 11]
    expect {[near [figure $run excess_sfdr_db] 70.0 0.3]}
}

test sine_without_delay_reads_low_passed {
    set wave [wave::read $sine_file]
    set edges [wave::clock_edges $wave]
    set samples [spectrum::samples [dict get $wave time] [dict get $wave vd] $edges \
                     [wave::period $edges] 0.0 4 128]
    expect {[dict get [spectrum::analyse $samples 11] sfdr_db] > 51.0}
}

test sine_script_refuses {
    expect {[refused [tool sine.tcl [file join $work absent.dat] -codes $sine_codes -lead 4 -points 128 -bin 11]]}
    expect {[refused [tool sine.tcl $sine_file -codes $sine_codes -lead 4 -points 128]]}
    expect {[refused [tool sine.tcl $sine_file -codes $sine_codes -lead 4 -points 256 -bin 11]]}
    expect {[refused [tool sine.tcl $sine_file -codes "0 255 x" -lead 4 -points 128 -bin 11]]}
    expect {[refused [tool sine.tcl $sine_file -codes "0 255" -lead 4 -points 128 -bin 11]]}
    expect {[refused [tool sine.tcl [file join $cases garbled.dat] -codes $sine_codes -lead 4 -points 128 -bin 11]]}
    expect {[refused [tool sine.tcl [file join $cases no_vd.dat] -codes $sine_codes -lead 4 -points 128 -bin 11]]}
}

test sine_script_needs_large_step {
    set codes [concat {0 100 0 100} $sine_record]
    set path [synth [file join $work sine_small_lead.dat] [lmap code $codes {expr {$code * $lsb}}] \
        -td 1.4e-9 -tau 50e-12 -fine_span 2.5e-9 -coarse 100e-12 -tail 4e-9]
    expect {[refused [tool sine.tcl $path -codes $codes -lead 4 -points 128 -bin 11]]}
}

# -----------------------------------------------------------------------------
# Circuit-added error
# -----------------------------------------------------------------------------

# 2 mV a code, 0.3 V of offset and a 0.1 LSB tone at bin 33 left for the
# residual, whose rms is 0.1 / sqrt(2) LSB
test excess_circuit_error {
    set samples [lmap code $excess_codes n [lsearch -all $excess_codes *] {
        expr {0.3 + 2e-3 * $code + 0.1 * 2e-3 * sin(2 * $pi * 33 * $n / 128.0 + 0.2)}
    }]
    set result [spectrum::excess $samples $excess_codes $excess_previous 11]
    expect {[near [dict get $result lsb_v] 2e-3 2e-6]}
    expect {[near [dict get $result circuit_error_lsb] [expr {0.1 / sqrt(2.0)}] 0.002]}

    set clean [lmap code $excess_codes {expr {0.3 - 2e-3 * $code}}]
    set result [spectrum::excess $clean $excess_codes $excess_previous 11]
    expect {[dict get $result circuit_error_lsb] < 1e-9}
    expect {[near [dict get $result lsb_v] 2e-3 1e-9]}
}

test excess_refuses_flat_record {
    expect {[catch {spectrum::excess [lrepeat 128 0.5] $excess_codes $excess_previous 11}]}
}

# -----------------------------------------------------------------------------
# Retiming clock spread
# -----------------------------------------------------------------------------

# A tap that rises through 0.9 V at each edge plus its delay, with 20 ps ramps
proc tap_wave {delays} {
    set time {}
    set tap {}
    set edges {}
    set t 0.0
    set k 0
    foreach delay $delays {
        set edge [expr {1e-9 + $k * 5e-9}]
        lappend edges $edge
        foreach offset {0.0 1e-9} level {0.0 0.0} {
            lappend time [expr {$edge - 2.4e-9 + $offset}]
            lappend tap $level
        }
        foreach offset {-10e-12 10e-12 2.5e-9} level {0.0 1.8 1.8} {
            lappend time [expr {$edge + $delay + $offset}]
            lappend tap $level
        }
        incr k
    }
    return [list $time $tap $edges]
}

test clock_spread_known {
    foreach delays {{250e-12 280e-12 262e-12 251e-12} {280e-12 262e-12 251e-12 250e-12}} {
        lassign [tap_wave $delays] time tap edges
        set spread [spectrum::clock_spread $time $tap $edges 5e-9]
        expect {[near $spread 30e-12 1e-15]} "for $delays"
    }
    lassign [tap_wave {250e-12 250e-12 250e-12}] time tap edges
    expect {[spectrum::clock_spread $time $tap $edges 5e-9] < 1e-15}
}

test clock_spread_refuses {
    lassign [tap_wave {250e-12 280e-12}] time tap edges
    expect {[catch {spectrum::clock_spread $time [lrepeat [llength $tap] 1.0] $edges 5e-9}]}
    expect {[catch {spectrum::clock_spread $time $tap [lrange $edges 0 0] 5e-9}]}

    # a tap that never rises within half a period
    lassign [tap_wave {250e-12 2.6e-9}] time tap edges
    expect {[catch {spectrum::clock_spread $time $tap $edges 5e-9}]}
}

# -----------------------------------------------------------------------------
# Sample file
# -----------------------------------------------------------------------------

test sine_script_writes_samples {
    set path [file join $work sine_samples.txt]
    file delete $path
    set run [tool sine.tcl $sine_file -codes $sine_codes -lead 4 -points 128 -bin 11 -samples $path]
    expect {[figure $run circuit_error_lsb] < 0.01}
    set lines [split [string trim [wave::text $path]] \n]
    expect {[llength $lines] == 129}
    expect {[regexp {^# lsb_v (\S+)$} [lindex $lines 0] -> lsb_v]}
    expect {[near $lsb_v $lsb [expr {0.001 * $lsb}]]}
    # the 50 ps pole leaves 0.9 x 50 ps / 5 ns of the step out of the window
    lassign [lindex $lines 1] index code sample
    expect {$index == 0 && $code == [lindex $sine_record 0]}
    set step [expr {$code - [lindex $sine_record end]}]
    expect {[near $sample [expr {($code - 0.009 * $step) * $lsb}] [expr {0.05 * $lsb}]]}
    lassign [lindex $lines end] index code sample
    expect {$index == 127 && $code == [lindex $sine_record end]}

    # the synthetic file has no clock tap
    expect {[refused [tool sine.tcl $sine_file -codes $sine_codes -lead 4 -points 128 -bin 11 -tap tap]]}
}
