# =============================================================================
# tools_fullscale.tcl -- full-scale error tests
# =============================================================================

test fullscale_worst_either_side {
    foreach {name p n} {fullscale_p_worse 1.5 -0.5 fullscale_n_worse -0.5 1.5} {
        set run [tool fullscale_meas.tcl [file join $cases $name.log]]
        expect {[near [figure $run error_p_pct] $p 0.001]} $name
        expect {[near [figure $run error_n_pct] $n 0.001]} $name
        expect {[near [figure $run error_pct] 1.5 0.001]} $name
    }
}

# The pin reads 2 % above nominal in the P window and 2 % below in the N
# window. Side P mirrors the pin exactly and side N still delivers the
# nominal full scale, so only side N is in error.
test fullscale_against_pin_current {
    set run [tool fullscale_meas.tcl [file join $cases fullscale_pin_off.log]]
    expect {[near [figure $run error_p_pct] 0.0 0.001]}
    expect {[near [figure $run error_n_pct] [expr {100.0 * (1.0 / 0.98 - 1.0)}] 0.001]}
    expect {[near [figure $run error_pct] [expr {100.0 * (1.0 / 0.98 - 1.0)}] 0.001]}
}

test fullscale_refuses {
    foreach name {fullscale_missing fullscale_garbled fullscale_negative absent} {
        expect {[refused [tool fullscale_meas.tcl [file join $cases $name.log]]]} $name
    }
    expect {[refused [tool fullscale_meas.tcl]]}
    expect {[catch {fullscale::analyse 2e-3 2e-3 6.27e-5 0.0}]}
}
