# =============================================================================
# tools_wave.tcl -- reader, edge and level tests
# =============================================================================

# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

test wave_columns {
    set path [synth [file join $work wave_steps.dat] [list 0.0 1.0 -0.5 0.25] -tau 0]
    set wave [wave::read $path]
    expect {[lsort [dict keys $wave]] eq {clk time vd}}
    expect {[llength [dict get $wave vd]] == [llength [dict get $wave time]]}
}

test wave_refuses_bad_files {
    foreach name {garbled.dat nan.dat short_row.dat} {
        expect {[catch {wave::read [file join $cases $name]}]} $name
    }
    expect {[catch {wave::read [file join $cases absent.dat]}]}
    expect {[catch {wave::column [wave::read [file join $cases no_vd.dat]] vd}]}
}

# -----------------------------------------------------------------------------
# Edges, means and levels
# -----------------------------------------------------------------------------

test wave_edges_and_levels {
    set wave [wave::read [file join $work wave_steps.dat]]
    set edges [wave::clock_edges $wave]
    expect {[llength $edges] >= 4}
    foreach k {0 1 2 3} {
        expect {[near [lindex $edges $k] [edge_time $k] 1e-15]} "edge $k"
    }
    expect {[near [wave::period $edges] 5e-9 1e-15]}
    set levels [wave::levels [dict get $wave time] [dict get $wave vd] $edges 5e-9]
    expect {[llength $levels] == 4}
    foreach level $levels target {0.0 1.0 -0.5 0.25} {
        expect {[near $level $target 1e-12]}
    }
}

test wave_mean_of_ramp {
    set time {0.0 1.0 1.5 4.0}
    set values {0.0 2.0 3.0 8.0}
    expect {[near [wave::mean $time $values 0.5 3.5] 4.0 1e-12]}
    expect {[near [wave::at $time $values 2.5] 5.0 1e-12]}
    expect {[catch {wave::mean $time $values 3.0 4.5}]}
}

# -----------------------------------------------------------------------------
# Printing
# -----------------------------------------------------------------------------

test wave_main_refuses_non_finite {
    set script [file join $work print_check.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $tools wave.tcl]]
    puts $channel {wave::main {list good 1.5 bad [lindex $argv 0]}}
    close $channel
    set command [list [info nameofexecutable] $script]
    foreach value {Inf -Inf NaN ""} {
        expect {[catch {exec {*}$command $value 2>@1} output]} "for '$value'"
        expect {![string match *good* $output]} "for '$value'"
    }
    expect {[exec {*}$command 2.25] eq "good = 1.5\nbad = 2.25"}
}
