# =============================================================================
# tools_cell.tcl -- cell impedance and edge timing tests
# =============================================================================

source [file join $tools cell.tcl]

# -----------------------------------------------------------------------------
# Output impedance
# -----------------------------------------------------------------------------

# T1: 2 nS at 1 MHz, 7 fF on, 5 fF off. B0: 50 pS, 1 fF on both sides. The
# real part rises with frequency, and only its lowest point counts.
test cell_impedance_known {
    set result [cell::impedance [file join $cases cell_impedance.txt] {T1 B0}]
    expect {[near [dict get $result T1 conductance] 2.0e-9 1e-21]}
    expect {[near [dict get $result T1 capacitance] 7.0e-15 1e-20]}
    expect {[near [dict get $result T1 off_capacitance] 5.0e-15 1e-20]}
    expect {[near [dict get $result B0 conductance] 5.0e-11 1e-23]}
    expect {[near [dict get $result B0 capacitance] 1.0e-15 1e-20]}
    expect {[near [dict get $result B0 off_capacitance] 1.0e-15 1e-20]}
}

test cell_impedance_refuses {
    foreach name {cell_impedance_short.txt cell_impedance_no_column.txt
                  cell_impedance_garbled.txt cell_impedance_negative.txt absent.txt} {
        expect {[catch {cell::impedance [file join $cases $name] {T1 B0}}]} $name
    }
    expect {[catch {cell::impedance [file join $cases cell_impedance.txt] {T1 B1}}]}
}

# -----------------------------------------------------------------------------
# Edge timing
# -----------------------------------------------------------------------------

# Writes an edge run of one cell of 60 uA, starting on the side initial:
# CLK falls at 5, 10, 15 and 20 ns, and each move is a linear ramp whose 50 %
# point lies its delay after its edge. A charge comes as a raised cosine of
# 40 ps that ends 60 ps before its ramp starts, so it moves no crossing.
proc edge_run {path initial moves {sides {p n}} {leak 0.0}} {
    set current 60e-6
    set lines [list " time clk [join [lmap side $sides {string cat ${side}_t1}]]"]
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 5e-12}]
        set phase [expr {fmod($t, 5e-9)}]
        set clk [expr {$phase < 2.5e-9 ? 0.0 : 1.8}]
        if {$phase < 0.05e-9 && $t > 1e-9} {
            set clk [expr {1.8 * (0.5 - $phase / 0.1e-9)}]
        } elseif {$phase > 4.95e-9} {
            set clk [expr {1.8 * (0.5 + (5e-9 - $phase) / 0.1e-9)}]
        } elseif {abs($phase - 2.5e-9) < 0.05e-9} {
            set clk [expr {1.8 * (0.5 + ($phase - 2.5e-9) / 0.1e-9)}]
        }

        # leakage on both sides, which falls to 40 % at 10.5 ns when a leak is given
        set leaking [expr {$t < 10.5e-9 ? $leak : 0.4 * $leak}]
        set value [dict create p $leaking n $leaking]
        dict set value $initial [expr {$current + $leaking}]
        foreach {edge to delay transition charges} $moves {
            set from [expr {$to eq "p" ? "n" : "p"}]
            foreach role {arrive depart} side [list $to $from] sign {1.0 -1.0} {
                set centre [expr {$edge + [dict get $delay $role]}]
                set width [expr {[dict get $transition $role] / 0.8}]
                set x [expr {($t - $centre) / $width}]
                set moved [expr {$x <= -0.5 ? 0.0 : $x >= 0.5 ? 1.0 : $x + 0.5}]
                set start [expr {$centre - $width / 2.0}]
                set pulse 0.0
                set x [expr {($t - $start + 100e-12) / 40e-12}]
                if {$x > 0.0 && $x < 1.0} {
                    set pulse [expr {[dict get $charges $role] / 40e-12
                                     * (1.0 - cos(2.0 * acos(-1.0) * $x))}]
                }
                dict set value $side [expr {[dict get $value $side] + $sign * $current * $moved + $pulse}]
            }
        }
        lappend lines [format " %.6e %.6e %s" $t $clk \
            [join [lmap side $sides {format %.9e [dict get $value $side]}]]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# To OUTP at 15 ns: arrives 400 ps after the edge in 40 ps with -2 fC, departs
# 380 ps after it in 60 ps with +1 fC. Back at 20 ns: 420 and 390 ps, 44 and
# 64 ps, -3 and +2 fC. The figures are the means of both moves.
set edge_moves {
    15.0e-9 p {arrive 400e-12 depart 380e-12} {arrive 40e-12 depart 60e-12}
        {arrive -2e-15 depart 1e-15}
    20.0e-9 n {arrive 420e-12 depart 390e-12} {arrive 44e-12 depart 64e-12}
        {arrive -3e-15 depart 2e-15}
}

test cell_edges_known {
    set path [file join $work cell_edges.txt]
    edge_run $path n $edge_moves
    set result [dict get [cell::edges $path {T1}] T1]
    expect {[near [dict get $result arrive_delay] 410e-12 1.0e-12]}
    expect {[near [dict get $result depart_delay] 385e-12 1.0e-12]}
    expect {[near [dict get $result rise_time] 42e-12 1.0e-12]}
    expect {[near [dict get $result fall_time] 62e-12 1.0e-12]}
    expect {[near [dict get $result arrive_charge] -2.5e-15 0.05e-15]}
    expect {[near [dict get $result depart_charge] 1.5e-15 0.05e-15]}
}

# A move out of the power-up state at 5 ns comes first and must not count.
test cell_edges_power_up_move {
    set path [file join $work cell_edges_power_up.txt]
    edge_run $path p [list \
        5.0e-9 n {arrive 300e-12 depart 300e-12} {arrive 100e-12 depart 100e-12} \
            {arrive 0.0 depart 0.0} \
        {*}$edge_moves]
    set result [dict get [cell::edges $path {T1}] T1]
    expect {[near [dict get $result arrive_delay] 410e-12 1.0e-12]}
    expect {[near [dict get $result rise_time] 42e-12 1.0e-12]}
}

# Both sides leak 2.5 pA until the leak falls to 1 pA between the edges at
# 10 and 15 ns, as the off side fell from 2.6 to 1.2 pA in a mismatch sample
# at slow. A change that small against the cell's 60 uA is no move.
test cell_edges_leak {
    set path [file join $work cell_edges_leak.txt]
    edge_run $path n $edge_moves {p n} 2.5e-12
    set result [dict get [cell::edges $path {T1}] T1]
    expect {[near [dict get $result arrive_delay] 410e-12 1.0e-12]}
    expect {[near [dict get $result depart_delay] 385e-12 1.0e-12]}
}

test cell_edges_refuses {
    # one direction only
    set path [file join $work cell_edges_one_way.txt]
    edge_run $path n [lrange $edge_moves 0 4]
    expect {[catch {cell::edges $path {T1}}]}

    # no n side
    set path [file join $work cell_edges_no_side.txt]
    edge_run $path n $edge_moves {p}
    expect {[catch {cell::edges $path {T1}}]}

    # a cell that is not in the run
    set path [file join $work cell_edges.txt]
    edge_run $path n $edge_moves
    expect {[catch {cell::edges $path {T1 B0}}]}

    foreach name {garbled.dat no_vd.dat absent.txt} {
        expect {[catch {cell::edges [file join $cases $name] {T1}}]} $name
    }
}
