# =============================================================================
# tools_settle.tcl -- full-scale settling tests
# =============================================================================

set settle_codes {0 255 0 255 0}
set settle_targets [lmap code $settle_codes {expr {$code * $lsb}}]

proc settle_run {name taus} {
    set path [synth [file join $::work $name.dat] $::settle_targets -td 200e-12 -taus $taus \
        -fine_span 1.5e-9]
    return [tool settle_meas.tcl $path -codes $::settle_codes]
}

proc settling {tau} {
    return [expr {0.2 + $tau * log(510.0)}]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test settle_single_pole {
    set run [settle_run settle_even {0 100e-12 100e-12 100e-12 100e-12}]
    expect {[near [figure $run time_ns] [settling 0.1] 0.010]}
    expect {[near [figure $run rise_ns] [settling 0.1] 0.010]}
    expect {[near [figure $run fall_ns] [settling 0.1] 0.010]}
}

test settle_worst_either_order {
    foreach {rise fall} {0.12 0.08 0.08 0.12} {
        set taus [list 0 ${rise}e-9 ${fall}e-9 ${rise}e-9 ${fall}e-9]
        set run [settle_run settle_uneven $taus]
        expect {[near [figure $run rise_ns] [settling $rise] 0.010]}
        expect {[near [figure $run fall_ns] [settling $fall] 0.010]}
        expect {[near [figure $run time_ns] [settling [expr {max($rise, $fall)}]] 0.010]}
    }
}

test settle_not_settled_reads_period {
    set run [settle_run settle_slow {0 100e-12 100e-12 100e-12 1e-9}]
    expect {[near [figure $run time_ns] 5.0 1e-6]}
    expect {[near [figure $run fall_ns] 5.0 1e-6]}
    expect {[near [figure $run rise_ns] [settling 0.1] 0.010]}
}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

test settle_refuses {
    set path [file join $work settle_even.dat]
    expect {[refused [tool settle_meas.tcl $path -codes {0 128 0 128 0}]]}
    expect {[refused [tool settle_meas.tcl $path -codes {0 255 0 255 0 255 0}]]}
    expect {[refused [tool settle_meas.tcl $path]]}
    expect {[refused [tool settle_meas.tcl [file join $cases short_row.dat] -codes $settle_codes]]}
    expect {[refused [tool settle_meas.tcl [file join $work absent.dat] -codes $settle_codes]]}
}
