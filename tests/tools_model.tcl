# =============================================================================
# tools_model.tcl -- static transfer, records and parameter files of the model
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
set sine_record [lrange $sine_codes 5 end-1]

proc ideal_parameters {} {
    set currents [model::read_currents [file join $::cases model_nominal.cur]]
    return [model::static_parameters $currents 1.8]
}

proc sine_run {parameters name {delay ""}} {
    return [model::record $parameters $::sine_codes 5 128 $::model_work $name $delay]
}

# Equal currents, no cell timing and a pole of 50 fs read the ideal codes,
# (2 code - 255) x 50 ohm x one unit, and their spectrum. The 1 fs ramps that
# stand for no transition time leave 10 nV.
test model_ideal_spectrum {
    set parameters [ideal_parameters]
    dict set parameters load_capacitance 1e-18
    set run [sine_run $parameters ideal]
    set ideal [spectrum::analyse $sine_record 11]
    expect {[near [dict get $ideal sfdr_db] 59.1 0.05]}
    expect {[near [dict get $ideal sndr_db] 50.1 0.05]}
    set result [spectrum::analyse [dict get $run samples] 11]
    expect {[near [dict get $result sfdr_db] [dict get $ideal sfdr_db] 1e-3]}
    expect {[near [dict get $result sndr_db] [dict get $ideal sndr_db] 1e-3]}
    expect {[dict get $run delay] < 1e-15}
    foreach code $sine_record sample [dict get $run samples] {
        expect {[near $sample [expr {(2 * $code - 255) * 50.0 * $unit}] 2e-8]} "code $code"
    }
}

# Every cell 400 ps late in both directions, and T16 50 ps later still. The
# window follows the 400 ps and the load's 10 % point, and T16 moves 2 x 50
# ohm x I x 50 ps / 5 ns of a sample each time that it switches. The spur of
# that sequence alone is the hand value.
test model_late_cell {
    set parameters [ideal_parameters]
    foreach group $model::groups {
        dict set parameters cells $group arrive_delay 400e-12
        dict set parameters cells $group depart_delay 400e-12
    }
    set on_time [sine_run $parameters on_time]
    set delay [dict get $on_time delay]
    expect {[near $delay [expr {400e-12 + 50.0 * 2.06e-12 * log(10.0 / 9.0)}] 1e-15]}

    dict set parameters cells T16 arrive_delay 450e-12
    dict set parameters cells T16 depart_delay 450e-12
    set late [dict get [sine_run $parameters late $delay] samples]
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
    set first [lsearch -exact [lmap a $hand {expr {$a != 0.0}}] 1]
    expect {[near [lindex $error $first] [lindex $hand $first] [expr {0.02 * $step}]]}
}

# -----------------------------------------------------------------------------
# Closed form against fine steps
# -----------------------------------------------------------------------------

# The node equations of the model, integrated from nothing but the
# parameters and the codes in fixed steps (fine for busy seconds after each
# retiming edge, coarse after), each step with the cells taken at its middle
# and advanced by the exponential of its constant coefficients. The ramps'
# starts, centres and ends are put on the grid, because the coupled current
# and the conductance jump there. Returns a dict of time -> {vd, integral of
# vd from time 0} at every grid time, which includes the given times.
proc fine_steps {parameters codes times {fine 1e-12} {coarse 5e-12} {busy 1e-9}} {
    set period 5e-9
    set vdd [dict get $parameters vdd]
    set resistance [dict get $parameters load_resistance]
    set load [dict get $parameters load_capacitance]
    set reference [dict get $parameters reference]

    set cells {}
    foreach group $model::groups {
        set cell [dict get $parameters cells $group]
        set widths {}
        foreach name {rise_time fall_time} {
            set transition [dict get $cell $name]
            lappend widths [expr {$transition > 0.8e-15 ? $transition / 0.8 : 1.0e-15}]
        }
        lappend cells [list {*}[lmap name {current conductance capacitance off_capacitance
            arrive_delay depart_delay} {dict get $cell $name}] {*}$widths \
            [dict get $cell arrive_charge] [dict get $cell depart_charge]]
    }

    # edge k retimes entry k (the reset code first), and the last entry stays on D
    set edges {}
    set states {}
    set count [llength $codes]
    for {set k 0} {$k <= $count + 1} {incr k} {
        set code [expr {$k == 0 ? 128 : [lindex $codes [expr {min($k, $count - 1)}]]}]
        set bits {}
        for {set i 1} {$i <= 31} {incr i} {
            lappend bits [expr {($code >> 3) >= $i}]
        }
        for {set j 0} {$j <= 2} {incr j} {
            lappend bits [expr {($code >> $j) & 1}]
        }
        lappend edges [expr {($k + 1) * $period}]
        lappend states $bits
    }
    set stop [expr {($count + 2) * $period}]

    # grid
    set grid {}
    set t 0.0
    set busy_until -1.0
    foreach edge [concat $edges [list $stop]] {
        while {$t < $edge} {
            lappend grid $t
            set t [expr {$t + ($t < $busy_until ? $fine : $coarse)}]
        }
        set t $edge
        set busy_until [expr {$edge + $busy}]
    }
    foreach edge $edges {
        foreach cell $cells {
            lassign $cell current conductance on_cap off_cap arrive depart arrive_width depart_width
            foreach delay [list $arrive $depart] width [list $arrive_width $depart_width] {
                foreach n {-0.5 0.0 0.5} {
                    set t [expr {$edge + $delay + $n * $width}]
                    if {$t > $edge && $t < $stop} {
                        lappend grid $t
                    }
                }
            }
        }
    }
    set grid [lsort -real -unique [concat $grid [list $stop] $times $edges]]

    # at rest with every cell split between the outputs
    set source [expr {$vdd / $resistance}]
    set total [expr {1.0 / $resistance}]
    foreach cell $cells {
        lassign $cell current conductance
        set source [expr {$source - 0.5 * $current + 0.5 * $conductance * $reference}]
        set total [expr {$total + 0.5 * $conductance}]
    }
    set voltage [lrepeat 2 [expr {$source / $total}]]

    set sides [lrepeat 34 -1]
    set since [lrepeat 34 0.0]
    set next_edge 0
    set area 0.0
    set previous [lindex $grid 0]
    set result [dict create]
    foreach t $grid {
        set h [expr {$t - $previous}]
        if {$h > 0.0} {
            set middle [expr {0.5 * ($previous + $t)}]
            foreach j {0 1} {
                set g($j) [expr {1.0 / $resistance}]
                set c($j) $load
                set s($j) [expr {$vdd / $resistance}]
            }
            foreach cell $cells side $sides edge $since {
                lassign $cell current conductance on_cap off_cap arrive depart \
                    arrive_width depart_width arrive_charge depart_charge
                if {$side < 0} {
                    set shares {0.5 0.5}
                    set ons {0.5 0.5}
                    set pulses {0.0 0.0}
                } else {
                    set x [expr {($middle - $edge - $arrive) / $arrive_width}]
                    set gained [expr {$x <= -0.5 ? 0.0 : $x >= 0.5 ? 1.0 : $x + 0.5}]
                    set gained_on [expr {$x > 0.0 ? 1.0 : 0.0}]
                    set gained_pulse [expr {abs($x) < 0.5 ? $arrive_charge / $arrive_width : 0.0}]
                    set x [expr {($middle - $edge - $depart) / $depart_width}]
                    set kept [expr {$x <= -0.5 ? 1.0 : $x >= 0.5 ? 0.0 : 0.5 - $x}]
                    set kept_on [expr {$x > 0.0 ? 0.0 : 1.0}]
                    set kept_pulse [expr {abs($x) < 0.5 ? $depart_charge / $depart_width : 0.0}]
                    if {$side} {
                        set shares [list $gained $kept]
                        set ons [list $gained_on $kept_on]
                        set pulses [list $gained_pulse $kept_pulse]
                    } else {
                        set shares [list $kept $gained]
                        set ons [list $kept_on $gained_on]
                        set pulses [list $kept_pulse $gained_pulse]
                    }
                }
                foreach j {0 1} share $shares on $ons pulse $pulses {
                    set g($j) [expr {$g($j) + $on * $conductance}]
                    set c($j) [expr {$c($j) + $off_cap + $on * ($on_cap - $off_cap)}]
                    set s($j) [expr {$s($j) - $share * $current + $on * $conductance * $reference - $pulse}]
                }
            }
            foreach j {0 1} sign {-1.0 1.0} {
                set final [expr {$s($j) / $g($j)}]
                set tau [expr {$c($j) / $g($j)}]
                set decay [expr {exp(-$h / $tau)}]
                set v [lindex $voltage $j]
                set area [expr {$area + $sign * ($final * $h + ($v - $final) * $tau * (1.0 - $decay))}]
                lset voltage $j [expr {$final + ($v - $final) * $decay}]
            }
        }

        # retiming edge at t, after the step that ends on it
        while {$next_edge < [llength $edges] && [lindex $edges $next_edge] <= $t} {
            set k 0
            foreach bit [lindex $states $next_edge] {
                if {[lindex $sides $k] != $bit} {
                    lset sides $k $bit
                    lset since $k [lindex $edges $next_edge]
                }
                incr k
            }
            incr next_edge
        }
        dict set result $t [list [expr {[lindex $voltage 1] - [lindex $voltage 0]}] $area]
        set previous $t
    }
    return $result
}

proc fine_area {fine from to} {
    return [expr {[lindex [dict get $fine $to] 1] - [lindex [dict get $fine $from] 1]}]
}

# Five timing classes with large conductance, capacitance and charge, B2
# switching at the edge itself. The lead-in's only full-scale step rises at
# edge 2.
set classes_codes {128 64 255 77 200 136 7 255 128 129}

test model_closed_form {
    set parameters [model::read_parameters [file join $cases model_classes.par]]
    set run [model::record $parameters $classes_codes 3 7 $model_work classes]
    set wave [model::waveform $parameters $classes_codes $model_work classes 50e-12]
    lassign [wave::run $wave] time vd edges period
    set delay [dict get $run delay]

    set windows {}
    for {set k 3} {$k <= 10} {incr k} {
        lappend windows [expr {($k + 1) * 5e-9 + $delay}]
    }
    set levels {}
    for {set k 1} {$k <= 2} {incr k} {
        lappend levels [expr {($k + 1) * 5e-9 + 3e-9}] [expr {($k + 2) * 5e-9}]
    }
    set fine [fine_steps $parameters $classes_codes [concat $time $windows $levels]]

    set worst 0.0
    foreach t $time value $vd {
        set worst [expr {max($worst, abs([lindex [dict get $fine $t] 0] - $value))}]
    }
    expect {$worst < 2e-6} "waveform"

    foreach from [lrange $windows 0 end-1] to [lrange $windows 1 end] sample [dict get $run samples] {
        expect {[near $sample [expr {[fine_area $fine $from $to] / 5e-9}] 2e-7]} "window at $from"
    }

    # 10 % of the step at edge 2, rising, from the levels of edges 1 and 2
    lassign [lmap {from to} $levels {expr {[fine_area $fine $from $to] / 2e-9}}] before after
    set target [expr {$before + 0.1 * ($after - $before)}]
    set previous ""
    foreach t [lsort -real [dict keys $fine]] {
        set value [lindex [dict get $fine $t] 0]
        if {$t >= 15e-9 && $value >= $target} {
            set reached [expr {$previous + ($t - $previous) * ($target - $last) / ($value - $last)}]
            break
        }
        set previous $t
        set last $value
    }
    expect {[near [dict get $run delay] [expr {$reached - 15e-9}] 1e-14]}
    expect {$delay > 400e-12 && $delay < 500e-12}
}

# The record takes delay and period means as tools/spectrum.tcl takes them
# from a waveform, here the model's own at 1 ps.
test model_record_as_spectrum {
    set parameters [model::read_parameters [file join $cases model_classes.par]]
    set run [model::record $parameters $classes_codes 3 7 $model_work classes]
    set wave [model::waveform $parameters $classes_codes $model_work classes_fine 1e-12]
    lassign [wave::run $wave] time vd edges period
    set levels [wave::levels $time $vd [lrange $edges 0 2] $period]
    set delay [spectrum::delay $time $vd $edges $period $levels $classes_codes 3]
    expect {[near [dict get $run delay] $delay 0.05e-12]}
    set samples [spectrum::samples $time $vd $edges $period $delay 3 7]
    foreach a [dict get $run samples] b $samples {
        expect {[near $a $b 2e-6]}
    }
}

# With STEP = 10 ps the output ports hold, 5 ps after each refresh, the
# exact voltages of the refresh, which a run without refresh writes on the
# grid itself. Icarus and Verilator must both hold them from the second
# edge, since Verilator has no unknown state in which the cells start.
test model_refreshed_outputs {
    set parameters [model::read_parameters [file join $cases model_classes.par]]
    set codes [file join $model_work refreshed.codes]
    set parameter_file [file join $model_work refreshed.parameters]
    model::write_codes $classes_codes $codes
    model::write_parameters $parameters $parameter_file
    set exact [file join $model_work refreshed_exact.txt]
    model::run [model::build dalsteer_sine_tb $model_work icarus] \
        +parameters=$parameter_file +codes=$codes +wave=$exact +offset=0
    set exact [wave::read $exact]

    foreach simulator {icarus verilator} {
        set ports [file join $model_work refreshed_$simulator.txt]
        model::run [model::build dalsteer_sine_tb $model_work $simulator {MODEL_STEP 10e-12}] \
            +parameters=$parameter_file +codes=$codes +wave=$ports +offset=5e-12
        set ports [wave::read $ports]
        set count 0
        foreach t [dict get $ports time] outp [dict get $ports outp] outn [dict get $ports outn] \
                grid [dict get $exact time] vd [dict get $exact vd] {
            if {$t eq "" || $grid eq ""} {
                break
            }
            expect {[near $t [expr {$grid + 5e-12}] 1e-16]} $simulator
            if {$grid < 10e-9} {
                continue
            }
            expect {[near [expr {$outn - $outp}] $vd 1e-9]} "$simulator at $grid"
            incr count
        }
        expect {$count > 4000} $simulator
    }
}

# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

proc load_run {name} {
    set codes [file join $::model_work load.codes]
    model::write_codes $::classes_codes $codes
    return [model::run [model::build dalsteer_sine_tb $::model_work icarus] \
        +parameters=[file join $::cases $name] +codes=$codes +lead=3 +points=7]
}

# Comment lines and blank lines anywhere change nothing, in the model and in
# the reader.
test model_parameter_comments {
    set plain [model::read_parameters [file join $cases model_classes.par]]
    set commented [model::read_parameters [file join $cases model_parameter_comments.par]]
    expect {$plain eq $commented}
    expect {[dict get $plain cells T18 depart_delay] == 455e-12}
    expect {[dict get $plain cells B1 rise_time] == 100e-12}
    set first [model::read_record [load_run model_classes.par] 7]
    set second [model::read_record [load_run model_parameter_comments.par] 7]
    expect {$first eq $second}
}

test model_parameter_refusals {
    foreach name {model_parameters_short.par model_parameters_garbled.par
                  model_parameters_long_line.par model_parameters_extra_cell.par
                  model_parameters_no_load.par model_parameters_nan.par absent.par
                  model_modes_none.par model_modes_no_ratio.par model_modes_no_wake.par
                  model_modes_garbled_ratio.par model_modes_seven_ratios.par
                  model_modes_ratio_not_one.par model_modes_zero_ratio.par
                  model_modes_negative_tau.par model_modes_short_wake.par
                  model_modes_nan_wake.par model_modes_extra_line.par
                  model_modes_no_step.par model_modes_garbled_step.par
                  model_modes_negative_step_tau.par model_modes_short_step.par
                  model_modes_step_extra_line.par} {
        expect {[catch {model::read_parameters [file join $cases $name]}]} "reader, $name"
        expect {[catch {load_run $name} message] && [string match "*not a parameter file*" $message]} \
            "model, $name"
    }
}

# The mode lines of the brute-force case, read and written back unchanged
test model_parameter_modes {
    set parameters [model::read_parameters [file join $cases model_classes.par]]
    set modes [dict get $parameters modes]
    expect {[llength [dict get $modes ratio]] == 8}
    expect {[lindex [dict get $modes ratio] 0] == 0.126 && [lindex [dict get $modes ratio] 4] == 0.626}
    expect {[lindex [dict get $modes ratio] 7] == 1.0}
    foreach value [concat {*}[dict get $modes wake]] hand {200e-9 50e-9 100e-9 25e-9} {
        expect {[near $value $hand 1e-21]}
    }
    foreach value [concat {*}[dict get $modes step]] hand {40e-9 15e-9 10e-9 5e-9} {
        expect {[near $value $hand 1e-21]}
    }
    set path [file join $model_work modes_written.par]
    model::write_parameters $parameters $path
    expect {[model::read_parameters $path] eq $parameters}
}

# The writer refuses what the model's load() would refuse.
test model_parameter_modes_refused {
    set parameters [model::read_parameters [file join $cases model_classes.par]]
    set path [file join $model_work modes_refused.par]
    set bad [dict remove $parameters modes]
    expect {[catch {model::write_parameters $bad $path}]} "no modes"
    foreach {key value note} {
        ratio {0.126 0.251 0.376 0.501 0.626 0.751 1.0}       "seven ratios"
        ratio {0.126 0.251 0.376 0.501 0.626 0.751 0.876 0.9} "gain 7 not 1"
        ratio {0.126 0.251 0.376 -0.501 0.626 0.751 0.876 1} "negative ratio"
        ratio {0.126 0.251 0.376 x 0.626 0.751 0.876 1}       "garbled ratio"
        wake  {{2e-7 5e-8} {1e-7 -2.5e-8}}                    "negative tau"
        wake  {{2e-7 5e-8} {1e-7}}                            "short wake"
        wake  {2e-7 5e-8 1e-7 2.5e-8}                         "flat wake"
        step  {{4e-8 -1.5e-8} {1e-8 5e-9}}                    "negative step tau"
        step  {{4e-8 1.5e-8} {1e-8}}                          "short step"
        step  {4e-8 1.5e-8 1e-8 5e-9}                         "flat step"
        step  {{4e-8 1.5e-8} {1e-8 5e-9} {1e-8 5e-9}}         "three steps"
        step  {{4e-8 1.5e-8} {1e-8 5e-9O}}                    "garbled step"
        step  {{4e-8 1.5e-8} {nan 5e-9}}                      "nan step"
    } {
        set bad $parameters
        dict set bad modes $key $value
        expect {[catch {model::write_parameters $bad $path}]} $note
    }
    foreach key {wake step} {
        set bad $parameters
        dict unset bad modes $key
        expect {[catch {model::write_parameters $bad $path}]} "no $key"
    }
}

# -----------------------------------------------------------------------------
# Modes
# -----------------------------------------------------------------------------

# Ideal cells behind a gain mirror up to 2 % off its ideal ratios, and a wake
# of 100 ns delay and 40 ns time constant at gain 0 and of 30 ns and 12 ns at
# gain 7, so 70 ns and 28 ns at gain 3
set mode_ratios {0.13 0.245 0.38 0.49 0.63 0.74 0.88 1.0}

proc mode_parameters {} {
    set parameters [ideal_parameters]
    dict set parameters modes [dict create ratio $::mode_ratios wake {{100e-9 40e-9} {30e-9 12e-9}} \
        step {{0.0 0.0} {0.0 0.0}}]
    return $parameters
}

# Entry k (D, SIGNED, SLEEP, GAIN) is on the inputs from k x 5 ns, is
# registered at 2.5 ns after that and retimed at (k + 1) x 5 ns. Entry 0 is
# registered under reset.
proc mode_run {parameters entries times name} {
    return [model::probe $parameters $entries $times $::model_work $name]
}

# times of a list of triples that start with a time
proc probe_times {expected} {
    return [lmap {time code scale} $expected {set time}]
}

# The sinks at a probe hold code x scale units on OUTP and the rest on OUTN,
# within tolerance (amperes) added to 1 nA.
proc expect_sinks {probe code scale {tolerance 0.0}} {
    set note "at [dict get $probe time] s"
    expect {[dict get $probe code] == $code} $note
    set outp [expr {$scale * $code * $::unit}]
    set outn [expr {$scale * (255 - $code) * $::unit}]
    set tolerance [expr {$tolerance + 1e-9}]
    expect {[near [dict get $probe outp_sink] $outp $tolerance]} $note
    expect {[near [dict get $probe outn_sink] $outn $tolerance]} $note
}

# Full scale and 37 at each gain, from the file's ratios and from the
# model's own (GAIN + 1)/8. Both probes of a gain lie in periods at that gain.
test model_gain {
    set entries {{128 0 0 7}}
    set times {}
    for {set gain 0} {$gain <= 7} {incr gain} {
        lappend entries [list 255 0 0 $gain] [list 37 0 0 $gain] [list 37 0 0 $gain]
        lappend times [expr {(12 + 15 * $gain) * 1e-9}] [expr {(17 + 15 * $gain) * 1e-9}]
    }
    foreach {parameters ratios name} [list \
            [mode_parameters] $mode_ratios gain_file \
            "" {0.125 0.25 0.375 0.5 0.625 0.75 0.875 1.0} gain_ideal] {
        set probes [mode_run $parameters $entries $times $name]
        for {set gain 0} {$gain <= 7} {incr gain} {
            set ratio [lindex $ratios $gain]
            expect_sinks [lindex $probes [expr {2 * $gain}]] 255 $ratio
            expect_sinks [lindex $probes [expr {2 * $gain + 1}]] 37 $ratio
        }
    }
}

# Two's complement: 0 is midscale, -128 zero scale and 127 full scale.
test model_signed {
    set entries {{0 1 0 7} {0 1 0 7} {128 1 0 7} {127 1 0 7} {255 1 0 7} {1 1 0 7} {0 0 0 7}
                 {200 1 0 7} {200 1 0 7}}
    set times {14e-9 19e-9 24e-9 29e-9 34e-9 39e-9 44e-9}
    set probes [mode_run [mode_parameters] $entries $times signed]
    foreach probe $probes code {128 0 255 127 129 0 72} {
        expect_sinks $probe $code 1.0
    }
}

# Sleep from the edge at 17.5 ns to the edge at 42.5 ns at gain 3. The cells
# keep code 60 and carry nothing, D moves meanwhile, and 150, registered at
# the waking edge, is retimed at 45 ns. The wake envelope starts 70 ns after
# the waking edge and rises with 28 ns, in steps of 1.75 ns, each probed at
# its middle against the exponential itself. Later codes change at 105 ns
# and 155 ns.
test model_sleep_and_wake {
    set entries {{200 0 0 3} {200 0 0 3} {60 0 0 3} {90 0 1 3} {10 0 1 3} {20 0 1 3} {30 0 1 3}
                 {40 0 1 3}}
    for {set k 8} {$k < 90} {incr k} {
        lappend entries [list [expr {$k < 20 ? 150 : $k < 30 ? 220 : 100}] 0 0 3]
    }
    set ratio [lindex $mode_ratios 3]
    set start 112.5e-9
    set tau 28e-9
    set step 1.75e-9
    set expected {
        16.0e-9  60  1.0
        17.4e-9  60  1.0
        17.6e-9  60  0.0
        20.1e-9  60  0.0
        41.0e-9  60  0.0
        42.6e-9  60  0.0
        45.1e-9  150 0.0
        112.4e-9 220 0.0
    }
    foreach n {0 5 16 40} {
        set t [expr {$start + ($n + 0.5) * $step}]
        lappend expected $t [expr {$t < 155e-9 ? 220 : 100}] [expr {1.0 - exp(-($t - $start) / $tau)}]
    }
    lappend expected 400e-9 100 1.0 449e-9 100 1.0
    set probes [mode_run [mode_parameters] $entries [probe_times $expected] sleep]
    foreach probe $probes {time code envelope} $expected {
        expect_sinks $probe $code [expr {$ratio * $envelope}] [expr {3e-4 * $ratio * 255 * $unit}]
    }

    # no retiming edge from 20 ns to 40 ns
    foreach index {1 3 4 5 6} edge {15e-9 15e-9 15e-9 15e-9 45e-9} {
        expect {[near [dict get [lindex $probes $index] edge] $edge 1e-15]} "probe $index"
    }
}

# Asleep again at 52.5 ns, 5 ns into a wake at gain 7 (30 ns, then 12 ns),
# and awake at 57.5 ns: the first envelope stops and the second starts over
# at 87.5 ns from zero.
test model_sleep_in_wake {
    set entries {{128 0 0 7} {255 0 0 7} {255 0 1 7} {255 0 0 7}}
    for {set k 4} {$k < 60} {incr k} {
        lappend entries [list [expr {$k < 11 ? 255 : 0}] 0 [expr {$k == 10}] 7]
    }
    set expected [list \
        12.4e-9 255 1.0 \
        12.6e-9 255 0.0 \
        47.4e-9 255 0.0 \
        50.125e-9 255 [expr {1.0 - exp(-3.5 / 16.0)}] \
        55.0e-9 255 0.0 \
        60.1e-9 0 0.0 \
        87.4e-9 0 0.0 \
        99.875e-9 0 [expr {1.0 - exp(-16.5 / 16.0)}] \
        210e-9 0 1.0]
    set probes [mode_run [mode_parameters] $entries [probe_times $expected] sleep_in_wake]
    foreach probe $probes {time code envelope} $expected {
        expect_sinks $probe $code $envelope [expr {3e-4 * 255 * $unit}]
    }
}

# Without a parameter file the cells return at once with the waking edge.
test model_sleep_ideal {
    set entries {{128 0 0 5} {40 0 0 5} {40 0 1 5} {90 0 1 5} {90 0 0 5} {90 0 0 5}}
    set expected {11e-9 40 0.75 13e-9 40 0.0 20.1e-9 40 0.0 22.4e-9 40 0.0 22.6e-9 40 0.75
                  25.1e-9 90 0.75}
    set probes [mode_run "" $entries [probe_times $expected] sleep_ideal]
    foreach probe $probes {time code scale} $expected {
        expect_sinks $probe $code $scale
    }
}

# -----------------------------------------------------------------------------
# Gain step
# -----------------------------------------------------------------------------

# The mode ratios with an instant wake and unequal steps: down after 8 ns
# with 20 ns (steps of 1.25 ns), up after 3 ns with 6 ns (steps of 375 ps)
proc step_parameters {{wake {{0.0 0.0} {0.0 0.0}}}} {
    set parameters [ideal_parameters]
    dict set parameters modes [dict create ratio $::mode_ratios wake $wake \
        step {{8e-9 20e-9} {3e-9 6e-9}}]
    return $parameters
}

# Full scale from entry 1 on. Changes are triples of first entry, GAIN and
# SLEEP, each in force up to the next, from GAIN 7 awake.
proc step_entries {count changes} {
    set entries {}
    set gain 7
    set sleep 0
    for {set k 0} {$k < $count} {incr k} {
        foreach {first code asleep} $changes {
            if {$k == $first} {
                set gain $code
                set sleep $asleep
            }
        }
        lappend entries [list [expr {$k == 0 ? 128 : 255}] 0 $sleep $gain]
    }
    return $entries
}

# r1 + (r0 - r1) exp(-(t - start) / tau), or r0 before start
proc step_factor {t start tau from to} {
    if {$t < $start} {
        return $from
    }
    return [expr {$to + ($from - $to) * exp(-($t - $start) / $tau)}]
}

# mean of exp(-x / tau) over staircase step n, as the model holds it
proc stair_mean {n width tau} {
    return [expr {$tau / $width * exp(-$n * $width / $tau) * (1.0 - exp(-$width / $tau))}]
}

# probe times and factors of the known-answer run, at the middles of
# staircase steps
proc step_expected {} {
    set ratio0 [lindex $::mode_ratios 0]
    set expected [list 20.1e-9 1.0 27.9e-9 1.0]
    foreach n {0 4 16 40 100} {
        set t [expr {28e-9 + ($n + 0.5) * 1.25e-9}]
        lappend expected $t [step_factor $t 28e-9 20e-9 1.0 $ratio0]
    }
    lappend expected 229e-9 $ratio0 252.9e-9 $ratio0
    foreach n {0 4 16 40} {
        set t [expr {253e-9 + ($n + 0.5) * 0.375e-9}]
        lappend expected $t [step_factor $t 253e-9 6e-9 $ratio0 1.0]
    }
    lappend expected 314e-9 1.0 340e-9 1.0
    return $expected
}

proc step_known_entries {} {
    return [step_entries 70 {4 0 0 50 7 0}]
}

# GAIN from 7 to 0 at 20 ns and back to 7 at 250 ns, full scale on OUTP. The
# down step holds 1 up to 28 ns and reaches the gain 0 ratio at 228 ns, the
# up step holds it up to 253 ns and reaches 1 at 313 ns. Probes in the
# middle of a staircase step lie within 1.7e-4 of the exponential's part of
# the change, so a doubled delay or tau, or the two pairs swapped, fail.
test model_gain_step {
    set expected [step_expected]
    set times [lmap {time factor} $expected {set time}]
    set probes [mode_run [step_parameters] [step_known_entries] $times gain_step]
    foreach probe $probes {time factor} $expected {
        expect_sinks $probe 255 $factor [expr {3e-4 * 255 * $unit}]
    }
}

# With a delay and tau of 0, from a file and from the model's own ideal
# modes, GAIN acts at once in both directions.
test model_gain_step_instant {
    set ideal [model::ideal_modes]
    expect {[dict get $ideal step] eq {{0.0 0.0} {0.0 0.0}}}
    set entries [step_entries 12 {4 0 0 8 7 0}]
    set times {19.9e-9 20.001e-9 39.9e-9 40.001e-9}
    foreach parameters [list [mode_parameters] ""] ratio0 [list [lindex $mode_ratios 0] 0.125] \
            name {gain_step_file gain_step_ideal} {
        set probes [mode_run $parameters $entries $times $name]
        foreach probe $probes factor [list 1.0 $ratio0 $ratio0 1.0] {
            expect_sinks $probe 255 $factor
        }
    }
}

# Three runs of the known-answer steps in one:
#   GAIN back to 7 at 40 ns, during step 9 of the down staircase. The up step
#   starts from that step's factor, held to 43 ns.
#   GAIN to 0 at 140 ns, asleep from 152.5 ns to 172.5 ns. The wake takes
#   the gain 0 ratio at once.
#   GAIN to 5 at 230 ns while asleep from 222.5 ns to 242.5 ns. The wake
#   takes the gain 5 ratio at once.
test model_gain_step_cancelled {
    set ratio0 [lindex $mode_ratios 0]
    set ratio5 [lindex $mode_ratios 5]
    set entries [step_entries 56 {4 0 0 8 7 0 28 0 0 30 0 1 34 0 0 44 0 1 46 5 1 48 5 0}]
    set held [expr {$ratio0 + (1.0 - $ratio0) * [stair_mean 9 1.25e-9 20e-9]}]
    set expected [list \
        39.9e-9     $held \
        42.9e-9     $held \
        46.1875e-9  [step_factor 46.1875e-9 43e-9 6e-9 $held 1.0] \
        120e-9      1.0 \
        151.125e-9  [step_factor 151.125e-9 148e-9 20e-9 1.0 $ratio0] \
        160e-9      0.0 \
        173e-9      $ratio0 \
        200e-9      $ratio0 \
        242.4e-9    0.0 \
        243e-9      $ratio5 \
        260e-9      $ratio5]
    set times [lmap {time factor} $expected {set time}]
    set probes [mode_run [step_parameters] $entries $times gain_step_cancelled]
    foreach probe $probes {time factor} $expected {
        expect_sinks $probe 255 $factor [expr {3e-4 * 255 * $unit}]
    }
}

# Awake at 17.5 ns at gain 7, so the envelope starts at 47.5 ns and rises
# with 12 ns in steps of 750 ps. GAIN to 0 at 60 ns scales the envelope by
# the gain 0 ratio at once. Back to 7 at 200 ns, after the envelope, the up
# step holds to 203 ns.
test model_gain_step_in_wake {
    set ratio0 [lindex $mode_ratios 0]
    set entries [step_entries 56 {2 7 1 3 7 0 12 0 0 40 7 0}]
    set expected [list \
        59.875e-9   [step_factor 59.875e-9 47.5e-9 12e-9 0.0 1.0] \
        60.625e-9   [expr {$ratio0 * [step_factor 60.625e-9 47.5e-9 12e-9 0.0 1.0]}] \
        170e-9      $ratio0 \
        202.9e-9    $ratio0 \
        206.1875e-9 [step_factor 206.1875e-9 203e-9 6e-9 $ratio0 1.0] \
        270e-9      1.0]
    set times [lmap {time factor} $expected {set time}]
    set parameters [step_parameters {{100e-9 40e-9} {30e-9 12e-9}}]
    set probes [mode_run $parameters $entries $times gain_step_in_wake]
    foreach probe $probes {time factor} $expected {
        expect_sinks $probe 255 $factor [expr {3e-4 * 255 * $unit}]
    }
}

# The known-answer run in Verilator, against Icarus and the closed form
test model_gain_step_verilator {
    set expected [step_expected]
    set times [lmap {time factor} $expected {set time}]
    set icarus [mode_run [step_parameters] [step_known_entries] $times gain_step]
    set verilator [model::probe [step_parameters] [step_known_entries] $times $model_work \
        gain_step_verilator verilator]
    foreach a $icarus b $verilator {time factor} $expected {
        expect {[dict get $a code] == [dict get $b code]}
        foreach name {outp_sink outn_sink} {
            expect {[near [dict get $a $name] [dict get $b $name] 1e-15]} "$name at $time"
        }
        expect_sinks $b 255 $factor [expr {3e-4 * 255 * $unit}]
    }
}

# A parameter file without mode lines or with a bad one stops the bench.
test model_modes_refused {
    set entries [file join $model_work refused.entries]
    set probes [file join $model_work refused.probes]
    foreach {path text} [list $entries "128 0 0 7\n200 0 0 7" $probes 7e-9] {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }
    expect {[llength [model::run [model::build dalsteer_modes_tb $model_work icarus] \
        +parameters=[file join $cases model_classes.par] +entries=$entries +probes=$probes]] > 0}
    foreach name {model_modes_none.par model_modes_no_wake.par model_modes_garbled_ratio.par
                  model_modes_negative_tau.par model_modes_no_step.par model_modes_garbled_step.par
                  model_modes_negative_step_tau.par model_modes_short_step.par
                  model_modes_step_extra_line.par} {
        set broken [catch {model::run [model::build dalsteer_modes_tb $model_work icarus] \
            +parameters=[file join $cases $name] +entries=$entries +probes=$probes} message]
        expect {$broken && [string match "*not a parameter file*" $message]} $name
    }
    expect {[catch {mode_run "" {{128 0 0 8}} {4e-9} bad_gain}]}
    expect {[catch {mode_run "" {{128 0 2 7}} {4e-9} bad_sleep}]}
    expect {[llength [model::read_probes "probe 0 1e-9 12 0 0 0 0 0\ndone" 1]] == 1}
    expect {[catch {model::read_probes "probe 0 1e-9 x 0 0 0 0 0\ndone" 1}]}
    expect {[catch {model::read_probes "probe 0 1e-9 12 0 0 0 0 0" 1}]}
    expect {[catch {model::read_probes "probe 1 1e-9 12 0 0 0 0 0\ndone" 1}]}
    expect {[catch {model::read_probes "probe 0 1e-9 12 0 0 0 0\ndone" 1}]}
    expect {[catch {model::read_probes "probe 0 1e-9 12 0 0 0 0 0\ndone\nprobe 1 1e-9 12 0 0 0 0 0" 1}]}
}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

# A sign-off run folder laid out from the cases
proc case_run_folder {name files} {
    set run [file join $::work $name]
    file delete -force $run
    foreach {path case} $files {
        file mkdir [file dirname [file join $run $path]]
        file copy [file join $::cases $case] [file join $run $path]
    }
    return $run
}

set case_run [case_run_folder case_run {
    spec/sine/tt/command.log          model_run_command.log
    spec/sine/tt/sine.sp              model_run_sine.sp
    spec/sine/tt/sine.log             model_run_sine.log
    spec/sine_nyquist/slow/command.log model_run_nyquist_command.log
}]

test model_bench_figures {
    set figures [model::bench_figures $case_run sine tt]
    expect {[dict get $figures sfdr_db] == 58.99}
    expect {[dict get $figures excess_sfdr_db] == 68.9}
    expect {[dict get $figures model_sfdr_db] == 59.19}
    expect {![dict exists $figures power_mw]}
    set figures [model::bench_figures $case_run sine_nyquist slow]
    expect {[dict get $figures sndr_db] == 49.84 && ![dict exists $figures excess_sfdr_db]}
    expect {[catch {model::bench_figures $case_run sine fast}]}
}

# 675 ns in 742.5 s of analysis time
test model_ngspice_speed {
    set folder [file join $case_run spec sine tt]
    lassign [model::ngspice_speed [file join $folder sine.sp] [file join $folder sine.log]] simulated seconds
    expect {[near $simulated 675e-9 1e-18] && [near $seconds 742.5 1e-9]}
    expect {[catch {model::ngspice_speed [file join $folder sine.sp] \
        [file join $cases model_run_no_rusage.log]} message] && [string match "*no CPU time*" $message]}
    expect {[catch {model::ngspice_speed [file join $folder sine.log] [file join $folder sine.log]}]}
}

# -----------------------------------------------------------------------------
# Verilator
# -----------------------------------------------------------------------------

# The model alone must lint clean, and the same record must come out of a
# Verilator build as out of Icarus.
test model_verilator {
    set files [lmap name {model/dalsteer_model.vlt model/dalsteer_model.sv rtl/dalsteer_logic.sv
                          rtl/dalsteer_clock_gate.sv} {
        file join $root $name
    }]
    if {[catch {exec verilator --lint-only --timing --top-module dalsteer_model {*}$files 2>@1} message]} {
        error "verilator lint: $message"
    }

    set parameters [ideal_parameters]
    dict set parameters load_capacitance 1e-18
    set model::simulator verilator
    set broken [catch {
        set ideal [sine_run $parameters ideal_verilator]
        set classes [model::record [model::read_parameters [file join $cases model_classes.par]] \
            $classes_codes 3 7 $model_work classes_verilator]
    } message]
    set model::simulator icarus
    if {$broken} {
        error $message
    }
    set result [spectrum::analyse [dict get $ideal samples] 11]
    expect {[near [dict get $result sfdr_db] 59.1185 0.0001]}
    set icarus [model::record [model::read_parameters [file join $cases model_classes.par]] \
        $classes_codes 3 7 $model_work classes]
    expect {[near [dict get $classes delay] [dict get $icarus delay] 1e-18]}
    foreach a [dict get $classes samples] b [dict get $icarus samples] {
        expect {[near $a $b 1e-10]}
    }

    # the wake envelope, which forks a process of its own
    set entries [lrepeat 40 {255 0 0 7}]
    lset entries 2 {255 0 1 7}
    set times {12.4e-9 12.6e-9 47.4e-9 50.125e-9 99.875e-9 190e-9}
    set icarus [mode_run [mode_parameters] $entries $times wake_icarus]
    set verilator [model::probe [mode_parameters] $entries $times $model_work wake_verilator verilator]
    foreach a $icarus b $verilator {
        expect {[dict get $a code] == [dict get $b code]}
        foreach name {outp_sink outn_sink edge} {
            expect {[near [dict get $a $name] [dict get $b $name] 1e-15]} "$name at [dict get $a time]"
        }
    }
    expect {[near [dict get [lindex $verilator 3] outp_sink] \
        [expr {(1.0 - exp(-3.5 / 16.0)) * 255 * $unit}] [expr {3e-4 * 255 * $unit}]]}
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
