# =============================================================================
# tools_glitch.tcl -- glitch impulse tests
# =============================================================================

# Reference 64 -> 72 at edge 2 and midscale 127 -> 128 at edge 5, each with
# an optional 100 ps pulse 50 ps after its edge.
set glitch_codes {0 64 72 72 127 128 128}
set glitch_targets [lmap code $glitch_codes {expr {$code * $lsb}}]

proc glitch_pulses {reference midscale t} {
    return [expr {[pulse [expr {[edge_time 2] + 50e-12}] 100e-12 [expr {$reference * $::lsb}] $t]
                  + [pulse [expr {[edge_time 5] + 50e-12}] 100e-12 [expr {$midscale * $::lsb}] $t]}]
}

# -----------------------------------------------------------------------------
# Known impulses
# -----------------------------------------------------------------------------

test glitch_clean_step_and_pulse {
    set path [synth [file join $work glitch_pulse.dat] $glitch_targets -td 200e-12 -tau 115e-12 \
        -fine_span 2.6e-9 -extra {glitch_pulses 0 7}]
    set run [tool glitch_meas.tcl $path -codes $glitch_codes]
    set pulse [expr {7 * $lsb * 100e-12 * 1e12}]
    expect {[figure $run impulse_ref_pvs] < 0.03 * $pulse}
    expect {[near [figure $run impulse_mid_pvs] $pulse [expr {0.1 * $pulse}]]}
    expect {[near [figure $run tau_ps] 115.0 2.0]}
    expect {[near [figure $run td_ps] 200.0 3.0]}
}

test glitch_ratio_either_order {
    foreach {reference midscale} {2 7 7 2} {
        set path [synth [file join $work glitch_ratio.dat] $glitch_targets -td 200e-12 -tau 115e-12 \
            -fine_span 2.6e-9 -extra [list glitch_pulses $reference $midscale]]
        set run [tool glitch_meas.tcl $path -codes $glitch_codes]
        set ratio [expr {double($midscale) / $reference}]
        expect {[near [figure $run ratio] $ratio [expr {0.1 * $ratio}]]} "for $reference, $midscale"
        expect {[near [figure $run tau_ps] 115.0 2.0]}
    }
}

# -----------------------------------------------------------------------------
# Settling tail of the midscale step
# -----------------------------------------------------------------------------

# Slow exponential of the given size in LSB, starting td after edge k
proc glitch_slow {k size tau t} {
    set x [expr {$t - [edge_time $k] - 200e-12}]
    return [expr {$x < 0.0 ? 0.0 : $size * $::lsb * exp(-$x / $tau)}]
}

proc glitch_bumps {first second t} {
    return [expr {[pulse [expr {[edge_time 5] + 1.3e-9}] 100e-12 [expr {$first * $::lsb}] $t]
                  + [pulse [expr {[edge_time 5] + 2.0e-9}] 100e-12 [expr {$second * $::lsb}] $t]}]
}

# The slow part falls to 0.5 e^-0.8 LSB at 1.0 ns. The settled level, the mean
# from 3.0 to 5.0 ns, still holds 0.5 (e^-2.8 - e^-4.8) / 2 LSB of it. A larger
# tail on the 64 to 72 step must not count.
test glitch_tail_known {
    foreach sign {-1 1} {
        set path [synth [file join $work glitch_tail.dat] $glitch_targets -td 200e-12 -tau 115e-12 \
            -fine_span 2.6e-9 \
            -extra [list apply {{sign t} {
                expr {[glitch_slow 5 [expr {0.5 * $sign}] 1e-9 $t] + [glitch_slow 2 1.5 1e-9 $t]}
            }} $sign]]
        set run [tool glitch_meas.tcl $path -codes $glitch_codes]
        set expected [expr {0.5 * exp(-0.8) - 0.25 * (exp(-2.8) - exp(-4.8))}]
        expect {[near [figure $run tail_lsb] $expected 0.01]} "for sign $sign"
    }
}

# unequal bumps in both orders, and larger ones outside the window
test glitch_tail_worst_either_order {
    foreach {first second} {0.3 -0.2 0.2 -0.3} {
        set path [synth [file join $work glitch_bumps.dat] $glitch_targets -td 200e-12 -tau 115e-12 \
            -fine_span 2.6e-9 \
            -extra [list apply {{first second t} {
                expr {[glitch_bumps $first $second $t]
                      + [pulse [expr {[edge_time 5] + 0.6e-9}] 100e-12 [expr {2.0 * $::lsb}] $t]
                      + [pulse [expr {[edge_time 5] + 2.7e-9}] 100e-12 [expr {-1.0 * $::lsb}] $t]}
            }} $first $second]]
        set run [tool glitch_meas.tcl $path -codes $glitch_codes]
        expect {[near [figure $run tail_lsb] 0.3 0.01]} "for $first, $second"
    }
}

test glitch_tail_clean_step {
    set path [synth [file join $work glitch_clean.dat] $glitch_targets -td 200e-12 -tau 115e-12 \
        -fine_span 2.6e-9]
    set run [tool glitch_meas.tcl $path -codes $glitch_codes]
    expect {[figure $run tail_lsb] < 0.01}
}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

test glitch_refuses {
    set path [file join $work glitch_pulse.dat]
    expect {[refused [tool glitch_meas.tcl $path -codes {0 64 72 72 127 127 128}]]}
    expect {[refused [tool glitch_meas.tcl $path -codes {0 64 64 72 127 128 128}]]}
    expect {[refused [tool glitch_meas.tcl $path -codes {0 64 72 72 127 127 127 128}]]}
    expect {[refused [tool glitch_meas.tcl $path]]}
    expect {[refused [tool glitch_meas.tcl [file join $cases no_vd.dat] -codes $glitch_codes]]}
    expect {[refused [tool glitch_meas.tcl [file join $cases garbled.dat] -codes $glitch_codes]]}
    expect {[refused [tool glitch_meas.tcl [file join $work absent.dat] -codes $glitch_codes]]}

    # data that stops 2 ns after the midscale edge
    set short [synth [file join $work glitch_short.dat] [lrange $glitch_targets 0 5] \
        -td 200e-12 -tau 115e-12 -fine_span 2.6e-9 -tail -3e-9]
    expect {[refused [tool glitch_meas.tcl $short -codes $glitch_codes]]}

    # an ideal step leaves no samples on the settling tail
    set ideal [synth [file join $work glitch_ideal.dat] $glitch_targets -td 200e-12 -tau 0]
    expect {[refused [tool glitch_meas.tcl $ideal -codes $glitch_codes]]}
}
