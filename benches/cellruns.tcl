# =============================================================================
# cellruns.tcl -- block decks for the model's cell parameters
# =============================================================================

source [file join [file dirname [info script]] .. tools model.tcl]
source [file join [file dirname [info script]] .. tools cell.tcl]
source [file join [file dirname [info script]] sequences.tcl]
source [file join [file dirname [info script]] .. tools modes.tcl]

namespace eval cellruns {
    variable switches [dict create 8 dalsteer_switch8 4 dalsteer_switch4 \
        2 dalsteer_switch2 1 dalsteer_switch1]

    variable units [dict create B0 1 B1 2 B2 4]
    for {set k 1} {$k <= 31} {incr k} {
        dict set units T$k 8
    }

    # The cells measured for their size, and for T1 to T17 against T18 to T31,
    # the clock line's tap that they sit on at the top level
    variable measured {T1 T18 B2 B1 B0}
    variable taps [dict create T1 mid T18 far B2 far B1 far B0 far]

    # outputs held halfway through their swing in the edge run
    variable swing 0.1

    # GAIN's fall, its rise and the end of the gain step record (seconds)
    variable step_times {100e-9 2.6e-6 5.1e-6}

    # the output loads of every converter deck
    variable loads [file normalize [file join [file dirname [info script]] include loads.inc]]
}

# The array is connected by port name, because an extracted array need not
# list its ports in the schematic's order.
proc cellruns::array_nodes {netlist} {
    set text [wave::text $netlist]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line {^\s*\.subckt\s+dalsteer_array\s+(.*)$} $text -> line]} {
        error "no subcircuit dalsteer_array in $netlist"
    }
    set ports [string toupper [regexp -all -inline {\S+} $line]]
    if {[lsort $ports] ne [lsort [list VSS VBN VCN REF {*}$model::groups]]} {
        error "the ports of dalsteer_array are not the schematic's: $line"
    }
    return [lmap port $ports {
        switch -- $port {
            VSS       {string cat 0}
            VBN - REF {string cat vbn}
            VCN       {string cat vcn}
            default   {string cat d_[string tolower $port]}
        }
    }]
}

# The pins named in sources (gain, sleep or both) are held by bench sources,
# the gain pins at the code gain and SLEEP low; the bench drives the others.
proc cellruns::bias_lines {netlist {gain 7} {sources {gain sleep}}} {
    if {![string is integer -strict $gain] || $gain < 0 || $gain > 7} {
        error "gain '$gain' is not a code from 0 to 7"
    }
    set lines [list \
        "* supply and reference" \
        "VDD    vdd       0         {vdd}" \
        "IREF   vdd       iref_src  62.75u" \
        "RREF   vdd       iref_src  1meg" \
        "VIREF  iref_src  iref      0" \
        ""]
    if {"gain" in $sources} {
        lappend lines "* gain $gain"
        foreach bit {2 1 0} {
            set level [expr {($gain >> $bit) & 1 ? "{vdd}" : "0"}]
            lappend lines [format "VGAIN%d gain%d    0         %s" $bit $bit $level]
        }
    }
    if {"sleep" in $sources} {
        lappend lines "* awake" "VSLEEP sleep     0         0"
    }
    lappend lines \
        "" \
        "* bias and array, joined as at the top level" \
        "XBIAS  vdd 0 iref vbn vcn gain2 gain1 gain0 sleep dalsteer_bias" \
        "XARRAY [array_nodes $netlist]" \
        "+      dalsteer_array" \
        ""
    return $lines
}

# Models, cells, bias and array, with every switch on towards OUTP and both
# outputs at their full-scale levels
proc cellruns::static_lines {header netlist {gain 7}} {
    return [list \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        {*}[bias_lines $netlist $gain] \
        "* switch gates and outputs" \
        "VGP    gp        0         {vdd}" \
        "VGN    gn        0         0" \
        "VOUTP  outp      0         {vdd - 50 * 2e-3}" \
        "VOUTN  outn      0         {vdd}" \
        ""]
}

proc cellruns::switch_of {group} {
    variable switches
    variable units
    return [dict get $switches [dict get $units $group]]
}

# Every switch pair steered to OUTP, both outputs on their loads, for the
# transient decks
proc cellruns::loaded_pairs {} {
    variable loads
    return [list \
        "* switch gates and output loads" \
        "VGP    gp        0         {vdd}" \
        "VGN    gn        0         0" \
        ".include \"$loads\"" \
        "" \
        {*}[switch_pairs]]
}

# Each group's current through a zero source into its switch pair, with
# every pair steered to OUTP by the gate nodes gp and gn
proc cellruns::switch_pairs {} {
    set lines [list "* group current sources and switch pairs"]
    foreach group $model::groups {
        set name [string tolower $group]
        lappend lines \
            [format "%-8s %-8s %-8s 0" V$name s_$name d_$name] \
            [format "%-8s 0 gp gn s_%s outp outn %s" XSW_$name $name [switch_of $group]]
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

# Every pair is steered to OUTP, and both outputs sit at their full-scale
# levels, so each group's current is taken at its switch in the on state.
proc cellruns::operating_point {header netlist title {gain 7}} {
    set lines [list "* $title" \
        {*}[static_lines $header $netlist $gain] \
        {*}[switch_pairs]]
    lappend lines "" ".control" "op"
    foreach group [list {*}$model::groups iref] {
        lappend lines "print i(v[string tolower $group])"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Output impedance
# -----------------------------------------------------------------------------

# The deck of the operating point, with each measured cell's outputs on their
# own sources at the full-scale levels. The first run puts 1 V of AC on the
# side that the switch steers to, the second on the other.
proc cellruns::impedance {header netlist} {
    variable measured
    set lines [list "* cell impedance -- output admittance of one cell of each size" \
        {*}[static_lines $header $netlist] \
        "* switch pairs, the measured ones on their own outputs"]
    foreach group $model::groups {
        set name [string tolower $group]
        if {$group in $measured} {
            lappend lines \
                [format "%-8s 0 gp gn d_%s op_%s on_%s %s" XSW_$name $name $name $name [switch_of $group]] \
                [format "%-8s op_%s 0 dc {vdd - 50 * 2e-3} ac 1" VOP_$name $name] \
                [format "%-8s on_%s 0 dc {vdd} ac 0" VON_$name $name]
        } else {
            lappend lines [format "%-8s 0 gp gn d_%s outp outn %s" XSW_$name $name [switch_of $group]]
        }
    }
    lappend lines "" ".control" "ac dec 10 1meg 100meg"
    foreach group $measured {
        set name [string tolower $group]
        lappend lines "let re_$name = -real(i(vop_$name))" "let im_$name = -imag(i(vop_$name))"
    }
    foreach group $measured {
        set name [string tolower $group]
        lappend lines "alter @vop_$name\[acmag\] = 0" "alter @von_$name\[acmag\] = 1"
    }
    lappend lines "ac dec 10 1meg 100meg"
    set vectors {}
    foreach group $measured {
        set name [string tolower $group]
        lappend lines "let off_re_$name = -real(i(von_$name))" "let off_im_$name = -imag(i(von_$name))"
        lappend vectors ac1.re_$name ac1.im_$name off_re_$name off_im_$name
    }
    lappend lines \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata impedance.txt [join $vectors]" \
        ".endc" ".end"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

# The clock driver with the top level's line and all 34 latches as its load.
# The record runs half a period past the last edge's settled window, which
# the clock buffer's delay would otherwise push off its end.
# The measured cells have their switch pairs and groups, each output on its
# own source, and their latches' D toggles 0, 1, 0 after the rising edges
# that precede the retiming edges at 15 and 20 ns.
proc cellruns::edges {header netlist kit} {
    variable measured
    variable taps
    variable swing
    set period $sequence::period
    set edge $sequence::edge
    set lines [list "* cell edges -- retiming cell, switch pair and clock driver of each size" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$kit\"" \
        "" \
        {*}[bias_lines $netlist] \
        "VDDB   vddb      0         {vdd}" \
        "VOUT   out       0         {vdd - [expr {$swing / 2.0}]}" \
        "" \
        "* clock: rises at 2.5 ns, falls at 5 ns, 200 MHz" \
        "VCLK   clk_src   0  PWL(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0) r=2.45n" \
        "XBUFCLK clk_src  0  0  vddb  vddb  clk    sky130_fd_sc_hd__clkbuf_8" \
        "" \
        "* clock driver and line, as at the top level" \
        "XCLOCK vdd 0 clk 0 ck_drv ckb_drv dalsteer_clock" \
        "RCK1   ck_drv  ck_mid  90" \
        "RCK2   ck_mid  ck_far  90" \
        "RCKB1  ckb_drv ckb_mid 90" \
        "RCKB2  ckb_mid ckb_far 90" \
        "CCK1   ck_mid  0       20f" \
        "CCK2   ck_far  0       20f" \
        "CCKB1  ckb_mid 0       20f" \
        "CCKB2  ckb_far 0       20f" \
        "" \
        "* data of the measured cells, launched 0.3 ns after the rising edges" \
        [format "VDATA  data_src  0  PWL(0 0 %s 0 %s {vdd} %s {vdd} %s 0)" \
            [sequence::seconds [expr {2.5 * $period + 0.3e-9}]] \
            [sequence::seconds [expr {2.5 * $period + 0.3e-9 + $edge}]] \
            [sequence::seconds [expr {3.5 * $period + 0.3e-9}]] \
            [sequence::seconds [expr {3.5 * $period + 0.3e-9 + $edge}]]] \
        "XBUFD  data_src  0  0  vddb  vddb  data   sky130_fd_sc_hd__buf_2" \
        "" \
        "* retiming cells"]
    set index 0
    foreach group $model::groups {
        incr index
        set name [string tolower $group]
        set tap [expr {$index <= 17 ? "mid" : "far"}]
        if {[dict exists $taps $group] && [dict get $taps $group] ne $tap} {
            error "cell $group sits on the $tap tap, not [dict get $taps $group]"
        }
        if {$group in $measured} {
            lappend lines \
                [format "XLATCH_%s vdd 0 data ck_%s ckb_%s gp_%s gn_%s dalsteer_latch" $name $tap $tap $name $name] \
                [format "XSW_%s 0 gp_%s gn_%s s_%s op_%s on_%s %s" $name $name $name $name $name $name [switch_of $group]] \
                [format "VOP_%s out op_%s 0" $name $name] \
                [format "VON_%s out on_%s 0" $name $name] \
                [format "VS_%s s_%s d_%s 0" $name $name $name] \
                [format "CS_%s s_%s 0 10f" $name $name]
        } else {
            # idle cells hold their reset level and only load the clock
            set level [expr {$index <= 16 ? "vdd" : "0"}]
            lappend lines \
                [format "XLATCH_%s vdd 0 %s ck_%s ckb_%s gp_%s gn_%s dalsteer_latch" $name $level $tap $tap $name $name] \
                [format "VS_%s vdd d_%s 0" $name $name]
        }
        lappend lines \
            [format "CGP_%s gp_%s 0 5f" $name $name] \
            [format "CGN_%s gn_%s 0 5f" $name $name]
    }
    lappend lines "CD data 0 [expr {10 * [llength $measured]}]f"

    set saved {}
    foreach group $measured {
        set name [string tolower $group]
        lappend saved i(vop_$name) i(von_$name)
    }
    lappend lines "" ".control" \
        "save v(clk) [join $saved]" \
        "tran 5p [sequence::seconds [expr {5.5 * $period}]] 0 5p" \
        "set wr_singlescale" \
        "set wr_vecnames"
    set names {}
    foreach group $measured {
        set name [string tolower $group]
        lappend lines "let p_$name = i(vop_$name)" "let n_$name = i(von_$name)"
        lappend names p_$name n_$name
    }
    lappend lines "let clk = v(clk)" "wrdata edges.txt clk [join $names]" ".endc" ".end"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

# Code 255 from bench sources, both outputs on their 50 ohm loads, SLEEP
# through a kit buffer. The operating point deck is the same circuit awake
# and gives the final level. SLEEP falls at 0.1 us, and the record runs
# 2.5 us past it.
proc cellruns::wake_deck {header netlist kit gain title sleep_source} {
    set lines [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$kit\"" \
        "" \
        {*}[bias_lines $netlist $gain gain] \
        "* SLEEP through a kit buffer" \
        "VSLEEP sleep_src 0 $sleep_source" \
        "XBUFS  sleep_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2" \
        "" \
        {*}[loaded_pairs]]
    return $lines
}

# The awake and wake decks of one gain. The wake deck writes TABLE.
proc cellruns::wake_decks {header netlist kit gain {table wake.txt}} {
    set fall 100e-9
    set stop 2.6e-6
    set awake [wake_deck $header $netlist $kit $gain \
        "wake -- awake operating point at gain $gain" 0]
    lappend awake "" ".control" "op" "print i(voutp)" ".endc" ".end"
    set wake [wake_deck $header $netlist $kit $gain \
        "wake -- full scale from SLEEP's fall at gain $gain" \
        [format "PWL(0 {vdd} %s {vdd} %s 0)" [sequence::seconds $fall] \
            [sequence::seconds [expr {$fall + 100e-12}]]]]
    lappend wake "" ".control" \
        "save v(sleep) i(voutp)" \
        "tran 1n [sequence::seconds $stop] 0 2n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "let sleep = v(sleep)" \
        "let outp = i(voutp)" \
        "wrdata $table sleep outp" \
        ".endc" ".end"
    return [list [join $awake \n] [join $wake \n]]
}

# Final full scale, wake time, and the delay and time constant of the
# envelope fitted to it, from the logs of the two decks
proc cellruns::wake_figures {awake_log table} {
    set final [awake_fullscale $awake_log]
    set record [wave::read $table]
    set time [wave::column $record time]
    set sleep [wave::column $record sleep]
    set current [wave::column $record outp]
    set band [expr {0.5 * $final / 255.0}]
    set wake [modes::wake $time $sleep $current $final $band]
    lassign [modes::wake_fit $time $sleep $current $final $band] delay tau
    return [list $final $wake $delay $tau]
}

# -----------------------------------------------------------------------------
# Gain step
# -----------------------------------------------------------------------------

# Awake at code 255 with both outputs on their loads, as the wake deck, and
# the three GAIN pins through kit buffers: 7 to 0 at 0.1 us, 0 to 7 at
# 2.6 us, and 2.5 us of record after each. The simulation starts from the
# operating point at GAIN = 7, with the timer run down. It writes TABLE.
proc cellruns::step_deck {header netlist kit {table gain_step.txt}} {
    variable step_times
    lassign $step_times down up stop
    set source [format "PWL(0 {vdd} %s {vdd} %s 0 %s 0 %s {vdd})" \
        [sequence::seconds $down] [sequence::seconds [expr {$down + 100e-12}]] \
        [sequence::seconds $up] [sequence::seconds [expr {$up + 100e-12}]]]
    set lines [list "* gain step -- full scale from GAIN 7 to 0 and back, awake" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$kit\"" \
        "" \
        {*}[bias_lines $netlist 7 sleep] \
        "* GAIN through kit buffers" \
        "VGAIN  gain_src  0 $source"]
    foreach bit {2 1 0} {
        lappend lines "XBUFG$bit gain_src 0 0 vdd vdd gain$bit sky130_fd_sc_hd__buf_2"
    }
    lappend lines \
        "" \
        {*}[loaded_pairs] \
        "" ".control" \
        "save v(gain0) i(voutp)" \
        "tran 1n [sequence::seconds $stop] 0 2n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "let gain = v(gain0)" \
        "let outp = i(voutp)" \
        "wrdata $table gain outp" \
        ".endc" ".end"
    return [join $lines \n]
}

# The full scale of an awake operating point log
proc cellruns::awake_fullscale {log} {
    set text [wave::text $log]
    if {![regexp {(?m)^\s*i\(voutp\)\s*=\s*(\S+)\s*$} $text -> value]
        || [set final [wave::number $value]] eq ""} {
        error "$log: no full-scale current"
    }
    if {!($final > 0.0)} {
        error "$log: full-scale current $final is not positive"
    }
    return $final
}

# Settling time, delay and time constant of the step down (7 to 0) and up
# (0 to 7), from the awake logs at GAIN = 0 and 7 and the step record. The
# bands are 0.5 LSB of the new full scale.
proc cellruns::step_figures {awake0_log awake7_log table} {
    variable step_times
    set low [awake_fullscale $awake0_log]
    set high [awake_fullscale $awake7_log]
    set record [wave::read $table]
    set time [wave::column $record time]
    set gain [wave::column $record gain]
    set current [wave::column $record outp]
    # the step down's record ends 50 ns before GAIN rises
    set split [expr {[lindex $step_times 1] - 50e-9}]
    set parts {down {} up {}}
    foreach t $time g $gain y $current {
        set part [expr {$t < $split ? "down" : "up"}]
        dict lappend parts $part [list $t $g $y]
    }
    set figures {}
    foreach part {down up} initial [list $high $low] final [list $low $high] {
        set rows [dict get $parts $part]
        if {[llength $rows] < 3} {
            error "$table: no record of the step $part"
        }
        set t [lmap row $rows { lindex $row 0 }]
        set g [lmap row $rows { lindex $row 1 }]
        set y [lmap row $rows { lindex $row 2 }]
        set band [expr {0.5 * $final / 255.0}]
        set settle [modes::step $t $g $y $initial $final $band]
        lassign [modes::step_fit $t $g $y $initial $final $band] delay tau
        lappend figures [list $settle $delay $tau]
    }
    return [list $low $high {*}$figures]
}

# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

# Each cell takes the impedance and timing of the measured cell of its size
# and, for the thermometer cells, of its clock tap.
proc cellruns::representative {group} {
    variable measured
    if {$group in $measured} {
        return $group
    }
    if {[regexp {^T([0-9]+)$} $group -> index]} {
        return [expr {$index <= 17 ? "T1" : "T18"}]
    }
    error "no measured cell stands for $group"
}

proc cellruns::parameters {currents impedance edges vdd} {
    set parameters [model::static_parameters $currents $vdd]
    foreach group $model::groups {
        set source [representative $group]
        foreach table [list $impedance $edges] {
            if {![dict exists $table $source]} {
                error "no figures for $source"
            }
            dict for {field value} [dict get $table $source] {
                dict set parameters cells $group $field $value
            }
        }
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The three decks of one corner by name, each to be run in the same folder
proc cellruns::decks {header netlist kit} {
    return [dict create \
        operating_point [operating_point $header $netlist \
            "cell currents -- operating point of bias, array and switch pairs"] \
        impedance       [impedance $header $netlist] \
        edges           [edges $header $netlist $kit]]
}

# The mode decks of one corner: full scale at every gain, the wake at
# GAIN = 0 and 7, and the gain step from 7 to 0 and back
proc cellruns::mode_decks {header netlist kit} {
    set decks [dict create]
    for {set gain 0} {$gain <= 7} {incr gain} {
        dict set decks gain_$gain [operating_point $header $netlist \
            "gain $gain -- full scale of bias, array and switch pairs" $gain]
    }
    foreach gain {0 7} {
        lassign [wake_decks $header $netlist $kit $gain wake_$gain.txt] awake wake
        dict set decks awake_$gain $awake
        dict set decks wake_$gain $wake
    }
    dict set decks gain_step [step_deck $header $netlist $kit gain_step.txt]
    return $decks
}

# Model parameters from what the decks left in folder. Without the mode
# decks the modes stay ideal, as for a record at full scale, awake.
proc cellruns::measure {folder vdd {with_modes 0}} {
    variable measured
    lassign [model::operating_point [file join $folder operating_point.log]] currents
    set impedance [cell::impedance [file join $folder impedance.txt] $measured]
    set edges [cell::edges [file join $folder edges.txt] $measured]
    set parameters [parameters $currents $impedance $edges $vdd]
    if {$with_modes} {
        dict set parameters modes [modes $folder]
    }
    return $parameters
}

# Full scale at each gain over that at GAIN = 7, the wake envelope's delay
# and time constant at GAIN = 0 and 7, and the gain step's from 7 to 0 and
# from 0 to 7
proc cellruns::modes {folder} {
    set fullscale {}
    for {set gain 0} {$gain <= 7} {incr gain} {
        lassign [model::operating_point [file join $folder gain_$gain.log]] currents
        set sum 0.0
        dict for {group current} $currents {
            set sum [expr {$sum + $current}]
        }
        lappend fullscale $sum
    }
    set top [lindex $fullscale end]
    set ratios [lmap value $fullscale { expr {$value / $top} }]
    set wakes {}
    foreach gain {0 7} {
        lassign [wake_figures [file join $folder awake_$gain.log] \
            [file join $folder wake_$gain.txt]] final wake delay tau
        lappend wakes [list $delay $tau]
    }
    lassign [step_figures [file join $folder awake_0.log] [file join $folder awake_7.log] \
        [file join $folder gain_step.txt]] low high down up
    set steps [list [lrange $down 1 2] [lrange $up 1 2]]
    return [dict create ratio $ratios wake $wakes step $steps]
}
