# =============================================================================
# tools_model.tcl -- static transfer, INL and DNL of the model
# =============================================================================

source [file join $tools model.tcl]

set unit 7.84375e-6
set model_work [file join $work model]

proc model_run {name} {
    return [tool model_linearity.tcl [file join $::cases $name] -work $::model_work]
}

# -----------------------------------------------------------------------------
# Static transfer
# -----------------------------------------------------------------------------

# I(OUTP) - I(OUTN) = (2 code - 255) units with ideal currents
test model_transfer_nominal {
    set table [model::transfer [model::read_currents [file join $cases model_nominal.cur]] $model_work]
    expect {[dict size $table] == 256}
    foreach code {0 1 2 4 7 8 9 127 128 136 254 255} {
        set ideal [expr {(2 * $code - 255) * $unit}]
        expect {[near [dict get $table $code] $ideal 1e-15]} "code $code"
    }
}

test model_linearity_nominal {
    set run [model_run model_nominal.cur]
    expect {[figure $run pass] == 1}
    expect {[figure $run inl_lsb] < 1e-9}
    expect {[figure $run dnl_lsb] < 1e-9}
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

# T5 turns on at code 40 with nine units while the binary cells drop seven,
# so the step is two units against 256/255 of one.
test model_nine_units {
    set run [model_run model_nine_units.cur]
    expect {[figure $run pass] == 0}
    expect {[near [figure $run dnl_lsb] [expr {255.0 / 128.0 - 1.0}] 1e-5]}
    expect {[figure $run dnl_code] == 40}
    expect {[near [figure $run inl_lsb] [expr {215.0 / 256.0}] 1e-5]}
    expect {[figure $run inl_code] == 40}
}

# The file order must not matter.
test model_nine_units_reversed {
    set channel [open [file join $cases model_nine_units.cur]]
    set lines [lreverse [split [string trim [read $channel]] \n]]
    close $channel
    set path [file join $work model_nine_units_reversed.cur]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel

    set run [tool model_linearity.tcl $path -work $model_work]
    expect {[near [figure $run dnl_lsb] [expr {255.0 / 128.0 - 1.0}] 1e-5]}
    expect {[figure $run dnl_code] == 40}
}

# T3 (on at code 24) and T20 (on at code 160) carry unequal errors, the
# larger first, then last, then with a negative sign.
test model_worst_either_order {
    foreach {name total dnl dnl_code inl inl_code} {
        model_worst_early.cur    255.5  {2.0 * 255 / 255.5 - 1}  24   {25.0 * 255 / 255.5 - 24}  24
        model_worst_late.cur     255.5  {2.0 * 255 / 255.5 - 1}  160  {207.0 / 255.5}            159
        model_worst_negative.cur 254.5  {1.0}                     160  {207.0 / 254.5}            159
    } {
        set run [model_run $name]
        expect {[figure $run pass] == 0} $name
        expect {[near [figure $run dnl_lsb] [expr $dnl] 1e-5]} $name
        expect {[figure $run dnl_code] == $dnl_code} $name
        expect {[near [figure $run inl_lsb] [expr $inl] 1e-5]} $name
        expect {[figure $run inl_code] == $inl_code} $name
    }
}

test model_refuses {
    foreach name {model_missing.cur model_garbled.cur model_negative.cur model_twice.cur
                  model_unknown.cur model_short_line.cur absent.cur} {
        expect {[refused [model_run $name]]} $name
    }
    expect {[refused [tool model_linearity.tcl]]}
}

# -----------------------------------------------------------------------------
# Operating point log
# -----------------------------------------------------------------------------

test model_operating_point {
    foreach name {linearity_op.log linearity_op_gmin.log} {
        lassign [model::operating_point [file join $cases $name]] currents iref
        expect {[dict size $currents] == 34} $name
        expect {[near [dict get $currents T1] 63.0e-6 1e-15]} $name
        expect {[near [dict get $currents T31] 62.75e-6 1e-15]} $name
        expect {[near [dict get $currents B0] 7.84375e-6 1e-15]} $name
        expect {[near [dict get $currents B2] 31.375e-6 1e-15]} $name
        expect {[near $iref 63.5e-6 1e-15]} $name
    }
}

test model_operating_point_refuses {
    foreach name {linearity_op_transient.log linearity_op_missing.log linearity_op_garbled.log
                  linearity_op_reversed.log linearity_op_no_pin.log absent.log} {
        expect {[catch {model::operating_point [file join $cases $name]}]} $name
    }
}
