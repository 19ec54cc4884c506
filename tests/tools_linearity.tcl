# =============================================================================
# tools_linearity.tcl -- DNL and INL tests
# =============================================================================

# -----------------------------------------------------------------------------
# Level tables
# -----------------------------------------------------------------------------

# Ideal ramp with an extra offset from a given code up.
proc ramp_table {from offset} {
    set table [dict create]
    for {set code 0} {$code < 256} {incr code} {
        dict set table $code [expr {$::lsb * ($code + ($code >= $from ? $offset : 0.0))}]
    }
    return $table
}

test linearity_wide_step {
    set result [linearity::analyse [ramp_table 128 0.6]]
    set scale [expr {255.0 / 255.6}]
    expect {[near [dict get $result dnl_lsb] [expr {1.6 * $scale - 1.0}] 1e-9]}
    expect {[near [dict get $result inl_lsb] [expr {128.6 * $scale - 128.0}] 1e-9]}
    expect {[near [dict get $result min_step_lsb] $scale 1e-9]}
    expect {[dict get $result steps] == 255}
}

test linearity_non_monotonic {
    set result [linearity::analyse [ramp_table 100 -1.5]]
    set scale [expr {255.0 / 253.5}]
    expect {[near [dict get $result min_step_lsb] [expr {-0.5 * $scale}] 1e-9]}
    expect {[near [dict get $result dnl_lsb] [expr {1.0 + 0.5 * $scale}] 1e-9]}
}

test linearity_skipped_and_repeated_codes {
    set table [linearity::code_levels {0 1 1 -1 255} {0.0 9.0 1.0 77.0 255.0}]
    expect {[dict get $table 1] == 1.0}
    expect {[lsort -integer [dict keys $table]] eq {0 1 255}}
    set result [linearity::analyse $table]
    expect {[dict get $result steps] == 1}
    expect {[near [dict get $result min_step_lsb] 1.0 1e-12]}
}

test linearity_refuses {
    expect {[catch {linearity::analyse [dict create 0 0.0 1 1.0]}]}
    expect {[catch {linearity::analyse [dict create 0 0.0 100 100.0 255 255.0]}]}
    expect {[catch {linearity::analyse [dict create 0 0.0 1 -1.0 255 -255.0]}]}
}

# -----------------------------------------------------------------------------
# Ramp script
# -----------------------------------------------------------------------------

# Code 128 steps 1.6 LSB, a -1 period leads and code 200 first appears with a
# wrong level, then again with the right one.
set ramp_codes {-1}
set ramp_targets {0.0}
set ramp_levels [ramp_table 128 0.6]
for {set code 0} {$code < 256} {incr code} {
    if {$code == 200} {
        lappend ramp_codes 200 199
        lappend ramp_targets [expr {$lsb * 150}] [dict get $ramp_levels 199]
    }
    lappend ramp_codes $code
    lappend ramp_targets [dict get $ramp_levels $code]
}
set ramp_file [synth [file join $work ramp.dat] $ramp_targets -fine_span 0 -fine 25e-12]

test ramp_script {
    set run [tool ramp.tcl $ramp_file -codes $ramp_codes]
    set scale [expr {255.0 / 255.6}]
    expect {[near [figure $run dnl_lsb] [expr {1.6 * $scale - 1.0}] 1e-4]}
    expect {[near [figure $run inl_lsb] [expr {128.6 * $scale - 128.0}] 1e-4]}
    expect {[near [figure $run min_step_lsb] $scale 1e-4]}
    expect {[figure $run steps] == 255}
}

test ramp_script_refuses {
    expect {[refused [tool ramp.tcl $ramp_file -codes [lrange $ramp_codes 0 end-1]]]}
    expect {[refused [tool ramp.tcl $ramp_file -codes [lmap code $ramp_codes {expr {$code % 2 ? -1 : $code == 254 ? 255 : $code}}]]]}
    expect {[refused [tool ramp.tcl $ramp_file -codes [lreverse $ramp_codes]]]}
    expect {[refused [tool ramp.tcl $ramp_file]]}
    expect {[refused [tool ramp.tcl [file join $cases garbled.dat] -codes $ramp_codes]]}
    expect {[refused [tool ramp.tcl [file join $cases nan.dat] -codes $ramp_codes]]}
    expect {[refused [tool ramp.tcl [file join $work absent.dat] -codes $ramp_codes]]}
    expect {[refused [tool ramp.tcl $ramp_file -codes "0 256 255"]]}
}
