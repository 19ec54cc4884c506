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

# -----------------------------------------------------------------------------
# Dynamic model
# -----------------------------------------------------------------------------

source [file join $root benches sequences.tcl]

set sine_codes [sequence::sine 128 11 0.3]
set sine_record [lrange $sine_codes 5 end]

proc ideal_parameters {} {
    set currents [model::read_currents [file join $::cases model_nominal.cur]]
    return [model::static_parameters $currents 1.8]
}

# Samples of a model run, with the delay of the window given or measured
proc model_samples {parameters name {delay ""}} {
    set wave [model::waveform $parameters $::sine_codes $::model_work $name]
    if {$delay eq ""} {
        return [spectrum::measure $wave $::sine_codes 5 128 11]
    }
    lassign [wave::run $wave] time vd edges period
    return [dict create samples [spectrum::samples $time $vd $edges $period $delay 5 128]]
}

# Equal currents, no cell timing and a pole of 50 fs read the ideal codes'
# spectrum.
test model_ideal_spectrum {
    set parameters [ideal_parameters]
    dict set parameters load_capacitance 1e-18
    set result [model_samples $parameters ideal]
    set ideal [spectrum::analyse $sine_record 11]
    expect {[near [dict get $ideal sfdr_db] 59.1 0.05]}
    expect {[near [dict get $ideal sndr_db] 50.1 0.05]}
    expect {[near [dict get $result sfdr_db] [dict get $ideal sfdr_db] 0.01]}
    expect {[near [dict get $result sndr_db] [dict get $ideal sndr_db] 0.01]}
    expect {[dict get $result delay] < 5e-12}
}

# Every cell 400 ps late in both directions, and T16 50 ps later still. The
# window follows the 400 ps, and T16 moves 2 x 50 ohm x I x 50 ps / 5 ns of a
# sample each time that it switches. The spur of that
# sequence alone is the hand value.
test model_late_cell {
    set parameters [ideal_parameters]
    foreach group $model::groups {
        dict set parameters cells $group arrive_delay 400e-12
        dict set parameters cells $group depart_delay 400e-12
    }
    set on_time [model_samples $parameters on_time]
    set delay [dict get $on_time delay]
    expect {[near $delay [expr {400e-12 + 50.0 * 2.06e-12 * log(10.0 / 9.0)}] 2e-12]}

    dict set parameters cells T16 arrive_delay 450e-12
    dict set parameters cells T16 depart_delay 450e-12
    set late [dict get [model_samples $parameters late $delay] samples]
    set error [lmap a $late b [dict get $on_time samples] {expr {$a - $b}}]

    set current [dict get $parameters cells T16 current]
    set step [expr {2.0 * 50.0 * $current * 50e-12 / 5e-9}]
    set hand {}
    set previous [expr {[lindex $sine_codes 4] >= 128}]
    foreach code $sine_record {
        set state [expr {$code >= 128}]
        lappend hand [expr {-$step * ($state - $previous)}]
        set previous $state
    }
    set tone [lindex [spectrum::powers $late] 10]
    set spur_model [tcl::mathfunc::max {*}[spectrum::powers $error]]
    set spur_hand [tcl::mathfunc::max {*}[spectrum::powers $hand]]
    expect {[near [expr {10.0 * log10($tone / $spur_model)}] \
        [expr {10.0 * log10($tone / $spur_hand)}] 1.0]}
    expect {[near [lindex $error [lsearch -exact [lmap a $hand {expr {$a != 0.0}}] 1]] \
        [lindex $hand [lsearch -exact [lmap a $hand {expr {$a != 0.0}}] 1]] [expr {0.02 * $step}]]}
}

# T5 with twice its current moves the static transfer one group up from code
# 40, where it turns on, and one group down below.
test model_twice_current {
    set currents [model::read_currents [file join $cases model_nominal.cur]]
    set nominal [model::transfer $currents $model_work]
    dict set currents T5 [expr {2.0 * [dict get $currents T5]}]
    set twice [model::transfer $currents $model_work]
    foreach code {0 39 40 41 128 255} {
        set shift [expr {([dict get $twice $code] - [dict get $nominal $code]) / (8.0 * $unit)}]
        expect {[near $shift [expr {$code >= 40 ? 1.0 : -1.0}] 1e-9]} "code $code"
    }
}
