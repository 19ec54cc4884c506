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
# Failures
# -----------------------------------------------------------------------------

test glitch_refuses {
    set path [file join $work glitch_pulse.dat]
    expect {[refused [tool glitch_meas.tcl $path -codes {0 64 72 72 127 127 128}]]}
    expect {[refused [tool glitch_meas.tcl $path -codes {0 64 64 72 127 128 128}]]}
    expect {[refused [tool glitch_meas.tcl $path -codes {0 64 72 72 127 127 127 128}]]}
    expect {[refused [tool glitch_meas.tcl $path]]}
    expect {[refused [tool glitch_meas.tcl [file join $cases no_vd.dat] -codes $glitch_codes]]}

    # an ideal step leaves no samples on the settling tail
    set ideal [synth [file join $work glitch_ideal.dat] $glitch_targets -td 200e-12 -tau 0]
    expect {[refused [tool glitch_meas.tcl $ideal -codes $glitch_codes]]}
}
