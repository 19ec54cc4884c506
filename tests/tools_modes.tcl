# =============================================================================
# tools_modes.tcl -- supply, wake and gain code of the mode benches
# =============================================================================

source [file join $tools modes.tcl]

# -----------------------------------------------------------------------------
# Supply
# -----------------------------------------------------------------------------

test modes_supply_known {
    expect {[near [modes::supply [file join $cases modes_supply.log]] 85.66151e-6 1e-12]}
}

test modes_supply_refuses {
    foreach name {modes_supply_twice.log modes_supply_garbled.log no_such_file.log} {
        expect {[catch {modes::supply [file join $cases $name]}]} $name
    }
}

# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

# SLEEP falls at 100 ns, the current rises as 1 - exp(-(t - 150 ns)/100 ns)
# towards 1 mA and enters its 2 uA band at 150 + 100 ln(500) = 771.46 ns,
# so the wake time is 671.46 ns. A swapped edge would read from 0 and a
# doubled band 602 ns.
proc wake_record {{overshoot 0.0}} {
    set time {}
    set sleep {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        lappend sleep [expr {$t < 100e-9 ? 1.8 : ($t < 101e-9 ? 1.8 * (101e-9 - $t) / 1e-9 : 0.0)}]
        if {$t < 150e-9} {
            lappend current 0.0
        } else {
            set rise [expr {1e-3 * (1.0 - exp(-($t - 150e-9) / 100e-9))}]
            lappend current [expr {$rise + $overshoot * exp(-($t - 150e-9) / 300e-9)}]
        }
    }
    return [list $time $sleep $current]
}

test modes_wake_known {
    lassign [wake_record] time sleep current
    set wake [modes::wake $time $sleep $current 1e-3 2e-6]
    expect {[near $wake 671.46e-9 1.5e-9]} $wake
}

# An overshoot that leaves the band again after the first entry moves the
# figure to the last entry.
test modes_wake_last_entry {
    lassign [wake_record 2e-4] time sleep current
    set wake [modes::wake $time $sleep $current 1e-3 2e-6]
    expect {$wake > 1200e-9} $wake
}

test modes_wake_refuses {
    lassign [wake_record] time sleep current
    # not settled at the end, no edge, two edges, no band
    expect {[catch {modes::wake $time $sleep $current 0.9e-3 2e-6}]}
    expect {[catch {modes::wake $time [lrepeat [llength $time] 1.8] $current 1e-3 2e-6}]}
    set twice [lreplace $sleep 1500 1600 {*}[lrepeat 101 1.8]]
    expect {[catch {modes::wake $time $twice $current 1e-3 2e-6}]}
    expect {[catch {modes::wake $time $sleep $current 1e-3 0.0}]}
}

# -----------------------------------------------------------------------------
# Gain code
# -----------------------------------------------------------------------------

test modes_gain_code {
    expect {[modes::gain_code 7.0] == 7}
    expect {[modes::gain_code 0] == 0}
    expect {[modes::gain_code " 3 "] == 3}
    foreach bad {7.5 8 -1 x ""} {
        expect {[catch {modes::gain_code $bad}]} $bad
    }
}

# The synthetic record is the envelope itself: 50 ns of delay after the edge
# and 100 ns of time constant.
test modes_wake_fit_known {
    lassign [wake_record] time sleep current
    lassign [modes::wake_fit $time $sleep $current 1e-3 2e-6] delay tau
    expect {[near $delay 50e-9 1.5e-9]} $delay
    expect {[near $tau 100e-9 1.5e-9]} $tau
}

test modes_wake_fit_refuses {
    lassign [wake_record] time sleep current
    expect {[catch {modes::wake_fit $time $sleep [lrepeat [llength $time] 0.0] 1e-3 2e-6}]}
    expect {[catch {modes::wake_fit $time $sleep $current 1e-3 0.6e-3}]}
}

# -----------------------------------------------------------------------------
# Gain step
# -----------------------------------------------------------------------------

# GAIN changes at 100 ns, and full scale moves from initial to final as
# final + (initial - final) exp(-(t - 150 ns)/100 ns). With 1 mA and 125 uA
# and a band of 0.25 uA it enters the band at 150 + 100 ln(3500) =
# 966.28 ns, so the step takes 866.28 ns in either direction. A doubled band
# would read 797 ns, and timing from time zero 966 ns.
proc step_record {initial final {rising 0}} {
    set time {}
    set control {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        set fall [expr {$t < 100e-9 ? 1.8 : ($t < 101e-9 ? 1.8 * (101e-9 - $t) / 1e-9 : 0.0)}]
        lappend control [expr {$rising ? 1.8 - $fall : $fall}]
        if {$t < 150e-9} {
            lappend current $initial
        } else {
            lappend current [expr {$final + ($initial - $final) * exp(-($t - 150e-9) / 100e-9)}]
        }
    }
    return [list $time $control $current]
}

test modes_step_known {
    lassign [step_record 1e-3 125e-6] time control current
    set down [modes::step $time $control $current 1e-3 125e-6 0.25e-6]
    expect {[near $down 866.28e-9 1.5e-9]} $down
    lassign [step_record 125e-6 1e-3 1] time control current
    set up [modes::step $time $control $current 125e-6 1e-3 0.25e-6]
    expect {[near $up 866.28e-9 1.5e-9]} $up
}

test modes_step_fit_known {
    foreach {initial final rising} {1e-3 125e-6 0 125e-6 1e-3 1} {
        lassign [step_record $initial $final $rising] time control current
        lassign [modes::step_fit $time $control $current $initial $final 0.25e-6] delay tau
        expect {[near $delay 50e-9 1.5e-9]} "$initial to $final: delay $delay"
        expect {[near $tau 100e-9 1.5e-9]} "$initial to $final: tau $tau"
    }
}

test modes_step_refuses {
    lassign [step_record 1e-3 125e-6] time control current
    # no step, zero band, not settled at the end, a flat pin, two changes
    expect {[catch {modes::step $time $control $current 125e-6 125e-6 0.25e-6}]}
    expect {[catch {modes::step $time $control $current 1e-3 125e-6 0.0}]}
    expect {[catch {modes::step $time $control $current 1e-3 120e-6 0.25e-6}]}
    expect {[catch {modes::step $time [lrepeat [llength $time] 1.8] $current 1e-3 125e-6 0.25e-6}]}
    set twice [lreplace $control 1500 1600 {*}[lrepeat 101 1.8]]
    expect {[catch {modes::step $time $twice $current 1e-3 125e-6 0.25e-6}]}
    # a record that moves the wrong way never passes halfway
    expect {[catch {modes::step_fit $time $control [lrepeat [llength $time] 1e-3] \
        125e-6 1e-3 0.25e-6}]}
}

test modes_worst {
    expect {[modes::worst 0.9e-6 0.4e-6] == 0.9e-6}
    expect {[modes::worst 0.4e-6 0.9e-6] == 0.9e-6}
    foreach bad {{x 0.4e-6} {0.4e-6 ""} {-1e-9 0.4e-6}} {
        expect {[catch {modes::worst {*}$bad}]} $bad
    }
}
