# =============================================================================
# model.tcl -- cell currents, parameter files and runs of the model
# =============================================================================

source [file join [file dirname [info script]] linearity.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # cell order of the model's current file
    variable groups {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend groups T$k
    }
    lappend groups B0 B1 B2

    # icarus or verilator, for the record runs
    variable simulator icarus

    # clock period of the model's testbench, as on the transistor benches
    variable period 5e-9

    # fields of a cell in the model's parameter file, in its order
    variable fields {
        current conductance capacitance off_capacitance arrive_delay depart_delay
        rise_time fall_time arrive_charge depart_charge
    }

    # the bench's loads: 50 ohm to VDD, 2 pF of pad and 60 fF of output bus
    variable load_resistance  50.0
    variable load_capacitance 2.06e-12
}

# -----------------------------------------------------------------------------
# Cell currents
# -----------------------------------------------------------------------------

# A current file holds one "GROUP AMPERES" line for each of the 34 groups, in
# any order. Blank lines and lines starting with # are skipped.
proc model::read_currents {path} {
    variable groups
    set text [wave::text $path]

    set currents [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $row: expected a group and a current: '$line'"
        }
        lassign $fields group text
        if {[lsearch -exact $groups $group] < 0} {
            error "$path line $row: unknown group '$group'"
        }
        if {[dict exists $currents $group]} {
            error "$path line $row: group $group given twice"
        }
        set value [wave::number $text]
        if {$value eq ""} {
            error "$path line $row: current of $group is not a number: '$text'"
        }
        if {$value < 0.0} {
            error "$path line $row: current of $group is negative ($value)"
        }
        dict set currents $group $value
    }
    return [check_currents $currents $path]
}

proc model::check_currents {currents what} {
    variable groups
    set missing [lmap group $groups {
        if {[dict exists $currents $group]} continue
        set group
    }]
    if {[llength $missing] > 0} {
        error "$what: no current for [join $missing {, }]"
    }
    return $currents
}

proc model::write_currents {currents path} {
    variable groups
    set lines {}
    foreach group $groups {
        lappend lines [format "%s %.12e" $group [dict get $currents $group]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

# Parameters are a dict of vdd, reference (the output level at which the cell
# currents were taken), load_resistance, load_capacitance, cells, a dict of
# group -> dict of the fields above, and modes, a dict of
#
#   ratio  full scale at gains 0 to 7 over full scale at gain 7, eight
#          numbers of which the last is 1 (transistor bench gain_fullscale)
#   wake   {{delay tau} {delay tau}} at gain 0 and at gain 7, in seconds from
#          the fall of SLEEP_Q (transistor wake bench)
#   step   {{delay tau} {delay tau}} of the gain step from GAIN 7 to 0 and
#          from 0 to 7, in seconds from the GAIN change at the bias pins
#
# The cell currents are those at gain 7.
proc model::static_parameters {currents vdd} {
    variable groups
    variable fields
    variable load_resistance
    variable load_capacitance
    check_currents $currents "cell currents"
    set cells [dict create]
    foreach group $groups {
        set cell [dict create]
        foreach field $fields {
            dict set cell $field 0.0
        }
        dict set cell current [dict get $currents $group]
        dict set cells $group $cell
    }
    return [dict create vdd $vdd reference [expr {$vdd - 0.1}] \
        load_resistance $load_resistance load_capacitance $load_capacitance cells $cells \
        modes [ideal_modes]]
}

# Ideal gain mirror, (GAIN + 1)/8, an instant wake and an instant gain step
proc model::ideal_modes {} {
    set ratio {}
    for {set gain 0} {$gain <= 7} {incr gain} {
        lappend ratio [expr {($gain + 1) / 8.0}]
    }
    return [dict create ratio $ratio wake {{0.0 0.0} {0.0 0.0}} step {{0.0 0.0} {0.0 0.0}}]
}

# The modes as three lines of numbers, the ratios, the wake's delay and tau at
# gain 0 and at gain 7, and the step's down and up, after checking them as
# the model's load() does
proc model::mode_lines {modes what} {
    foreach key {ratio wake step} {
        if {![dict exists $modes $key]} {
            error "$what: no $key in the modes"
        }
    }
    set ratio [dict get $modes ratio]
    if {[llength $ratio] != 8} {
        error "$what: [llength $ratio] gain ratios where 8 belong"
    }
    foreach value $ratio {
        if {![wave::finite $value] || !($value > 0.0)} {
            error "$what: gain ratio is not a positive number: '$value'"
        }
    }
    if {abs([lindex $ratio end] - 1.0) > 1e-9} {
        error "$what: gain ratio at gain 7 is [lindex $ratio end], not 1"
    }
    set lines [list [join [lmap value $ratio {format %.12e $value}] " "]]
    foreach key {wake step} ends {"at gain 0 and 7" "down and up"} {
        set pairs [dict get $modes $key]
        if {[llength $pairs] != 2 || [llength [lindex $pairs 0]] != 2
                || [llength [lindex $pairs 1]] != 2} {
            error "$what: $key must be {{delay tau} {delay tau}} $ends: '$pairs'"
        }
        set times [concat {*}$pairs]
        foreach value $times {
            if {![wave::finite $value] || $value < 0.0} {
                error "$what: $key delay or tau is not a time: '$value'"
            }
        }
        lappend lines [join [lmap value $times {format %.12e $value}] " "]
    }
    return $lines
}

# Numbers only, in the order that the model's load() reads them, after
# comment lines
proc model::write_parameters {parameters path {comments {}}} {
    variable groups
    variable fields
    set line {}
    foreach name {vdd load_resistance load_capacitance reference} {
        set value [dict get $parameters $name]
        if {![wave::finite $value]} {
            error "model parameter $name is not a number: '$value'"
        }
        lappend line [format %.12e $value]
    }
    if {!([dict get $parameters load_resistance] > 0.0 && [dict get $parameters load_capacitance] > 0.0)} {
        error "model loads must be positive"
    }
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines [join $line " "]
    foreach group $groups {
        if {![dict exists $parameters cells $group]} {
            error "model parameters: no cell $group"
        }
        set line {}
        foreach field $fields {
            if {![dict exists $parameters cells $group $field]} {
                error "model parameters: no $field for $group"
            }
            set value [dict get $parameters cells $group $field]
            if {![wave::finite $value]} {
                error "model parameters: $field of $group is not a number: '$value'"
            }
            lappend line [format %.12e $value]
        }
        lappend lines [join $line " "]
    }
    if {![dict exists $parameters modes]} {
        error "model parameters: no modes"
    }
    lappend lines {*}[mode_lines [dict get $parameters modes] "model parameters"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Reads a parameter file as the model's load() does, and refuses what it
# refuses.
proc model::read_parameters {path} {
    variable groups
    variable fields
    set cells [llength $groups]
    set widths [list 4 {*}[lrepeat $cells [llength $fields]] 8 4 4]
    set rows {}
    set row 0
    foreach line [split [wave::text $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set numbers {}
        foreach text [regexp -all -inline {\S+} $line] {
            set value [wave::number $text]
            if {$value eq ""} {
                error "$path line $row: not a number: '$text'"
            }
            lappend numbers $value
        }
        if {[llength $rows] >= [llength $widths]} {
            error "$path line $row: a line after the step line"
        }
        set expected [lindex $widths [llength $rows]]
        if {[llength $numbers] != $expected} {
            error "$path line $row: [llength $numbers] numbers where $expected belong"
        }
        lappend rows $numbers
    }
    if {[llength $rows] < $cells + 1} {
        error "$path: [expr {max(0, [llength $rows] - 1)}] cells of $cells"
    }
    if {[llength $rows] < $cells + 4} {
        set missing [lindex {"gain ratio" wake step} [expr {[llength $rows] - $cells - 1}]]
        error "$path: no $missing line"
    }
    lassign [lindex $rows 0] vdd resistance capacitance reference
    if {!($vdd > 0.0 && $resistance > 0.0 && $capacitance > 0.0)} {
        error "$path: VDD and the loads must be positive"
    }
    set parameters [dict create vdd $vdd load_resistance $resistance \
        load_capacitance $capacitance reference $reference]
    foreach group $groups numbers [lrange $rows 1 $cells] {
        foreach field $fields value $numbers {
            dict set parameters cells $group $field $value
        }
    }
    set modes [dict create ratio [lindex $rows end-2]]
    foreach key {wake step} numbers [lrange $rows end-1 end] {
        dict set modes $key [list [lrange $numbers 0 1] [lrange $numbers 2 3]]
    }
    mode_lines $modes $path
    dict set parameters modes $modes
    return $parameters
}

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

# ngspice turns a failed operating point into a transient one without an
# error, so its fallback messages are refused here. A failed gmin stepping
# alone is no failure, because source stepping can still converge.
proc model::operating_point {path} {
    variable groups
    set text [wave::text $path]

    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal)\b[^\n]*}
        {(?i)error:[^\n]*}
        {(?i)transient op[^\n]*}
        {(?i)source stepping failed}
        {(?i)no convergence[^\n]*}
        {(?i)iteration limit reached}
        {(?i)simulation\(s\) aborted}
        {Timestep too small}
    } {
        if {[regexp $pattern $text line]} {
            error "$path: operating point failed: [string trim $line]"
        }
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*i\(v([a-z0-9]+)\)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string toupper $name] $value
        }
    }

    set currents [dict create]
    foreach group [list {*}$groups IREF] {
        if {![dict exists $values $group]} {
            continue
        }
        set value [wave::number [dict get $values $group]]
        if {$value eq ""} {
            error "$path: current of $group is not a number: '[dict get $values $group]'"
        }
        dict set currents $group $value
    }
    if {![dict exists $currents IREF]} {
        error "$path: no reference pin current"
    }
    set iref [dict get $currents IREF]
    dict unset currents IREF
    check_currents $currents $path
    dict for {group value} $currents {
        if {$value < 0.0} {
            error "$path: current of $group is negative ($value)"
        }
    }
    return [list $currents $iref]
}

# -----------------------------------------------------------------------------
# Static transfer
# -----------------------------------------------------------------------------

# Runs the model over the 256 codes in Icarus and returns a dict of code ->
# I(OUTP) - I(OUTN).
proc model::transfer {currents work} {
    check_currents $currents "cell currents"
    file mkdir $work

    set vector [file join $work parameters.txt]
    write_parameters [static_parameters $currents 1.8] $vector
    set output [run [build dalsteer_transfer_tb $work icarus] +parameters=$vector]

    set table [dict create]
    set done 0
    foreach line [split $output \n] {
        if {$line eq ""} {
            continue
        }
        if {$done} {
            error "model: output after the last code: '$line'"
        }
        if {$line eq "done"} {
            set done 1
        } elseif {[regexp {^level (\d+) (\S+) (\S+)$} $line -> code outp outn]} {
            if {$code != [dict size $table]} {
                error "model: code $code out of order"
            }
            set outp [wave::number $outp]
            set outn [wave::number $outn]
            if {$outp eq "" || $outn eq ""} {
                error "model: output not a number: '$line'"
            }
            dict set table $code [expr {$outp - $outn}]
        } else {
            error "model: unexpected line: '$line'"
        }
    }
    if {!$done || [dict size $table] != 256} {
        error "model: [dict size $table] codes of 256"
    }
    return $table
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

proc model::worst_code {values} {
    set worst 0.0
    set at -1
    dict for {code value} $values {
        if {$at < 0 || abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set at $code
        }
    }
    return $at
}

# A sample passes when |INL| and |DNL| both stay within the limit in LSB.
proc model::linearity {currents work {limit 0.5}} {
    set result [linearity::analyse [transfer $currents $work]]
    set inl [dict get $result inl_lsb]
    set dnl [dict get $result dnl_lsb]
    return [dict create \
        pass     [expr {$inl <= $limit && $dnl <= $limit ? 1 : 0}] \
        inl_lsb  $inl \
        dnl_lsb  $dnl \
        inl_code [worst_code [dict get $result inl]] \
        dnl_code [worst_code [dict get $result dnl]]]
}

# -----------------------------------------------------------------------------
# Simulators
# -----------------------------------------------------------------------------

# Builds a testbench with the model and the logic in Icarus or Verilator,
# with the given values of its parameters, and returns the command that runs
# it. A build is kept for the life of the process until a source changes.
proc model::build {bench work {simulator ""} {values {}}} {
    variable root
    variable built
    if {$simulator eq ""} {
        set simulator $model::simulator
    }
    set files [lmap source [list model/$bench.sv model/dalsteer_model.sv rtl/dalsteer_logic.sv \
            rtl/dalsteer_clock_gate.sv] {
        file join $root $source
    }]
    foreach path $files {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set newest [tcl::mathfunc::max {*}[lmap path $files {file mtime $path}]]
    set key [list $bench $simulator [file normalize $work] $values]
    if {[info exists built] && [dict exists $built $key]} {
        lassign [dict get $built $key] command stamp
        if {$stamp >= $newest} {
            return $command
        }
    }
    file mkdir $work
    set name $bench
    dict for {parameter value} $values {
        append name _${parameter}_$value
    }

    switch -- $simulator {
        icarus {
            set binary [file join $work $name.vvp]
            set overrides [lmap {parameter value} $values {string cat -P $bench.$parameter = $value}]
            if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-array \
                    -s $bench {*}$overrides -o $binary {*}$files 2>@1} message]} {
                error "iverilog failed: $message"
            }
            set command [list vvp -n $binary]
        }
        verilator {
            set folder [file join $work verilator_$name]
            set log [file join $work verilator_$name.log]
            set waivers [file join $root model dalsteer_model.vlt]
            set overrides [lmap {parameter value} $values {string cat -G $parameter = $value}]
            if {[catch {exec verilator --binary --timing --no-sched-zero-delay --top-module $bench \
                    --build-jobs 2 {*}$overrides -Mdir $folder -o $bench $waivers {*}$files \
                    > $log 2>@1}]} {
                error "verilator failed on $bench, see $log"
            }
            set command [list [file join $folder $bench] +verilator+quiet]
        }
        default {
            error "unknown simulator '$simulator' (icarus or verilator)"
        }
    }
    dict set built $key [list $command $newest]
    return $command
}

# Output of a testbench run
proc model::run {command args} {
    if {[catch {exec {*}$command {*}$args 2>@1} output]} {
        error "model run failed: [string range $output 0 1000]"
    }
    return [without_notes $output]
}

# Verilator's closing note on $finish is dropped.
proc model::without_notes {output} {
    return [join [lsearch -all -inline -not -regexp [split $output \n] {^- .*: Verilog \$finish$}] \n]
}

proc model::check_codes {codes} {
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "not a code: '$code'"
        }
    }
}

proc model::write_codes {codes path} {
    check_codes $codes
    set channel [open $path w]
    puts $channel [join $codes \n]
    close $channel
}

# -----------------------------------------------------------------------------
# Record of period means
# -----------------------------------------------------------------------------

# Runs the model over codes (entry k on D from k periods) and returns a dict
# of samples, the points period means of v(outn) - v(outp) in volts after
# lead lead-in periods, and delay, the clock-to-output delay in seconds that
# places their windows. Both come from the model's exact integrals, and the
# delay from the 10 % point of the lead-in's full-scale step, unless a delay
# is given, which then places the windows.
proc model::record {parameters codes lead points work name {delay ""}} {
    foreach {value label least} [list $lead lead 2 $points points 1] {
        if {![string is integer -strict $value] || $value < $least} {
            error "$label must be an integer of at least $least: '$value'"
        }
    }
    if {[llength $codes] < $lead + $points} {
        error "[llength $codes] codes cannot hold $lead lead-in periods and $points points"
    }
    set parameter_file [file join $work $name.parameters]
    set code_file [file join $work $name.codes]
    file mkdir $work
    write_parameters $parameters $parameter_file
    write_codes $codes $code_file

    set options [list +parameters=$parameter_file +codes=$code_file +lead=$lead +points=$points]
    if {$delay ne ""} {
        if {![wave::finite $delay] || $delay < 0.0 || $delay >= $model::period} {
            error "delay must lie within one period: '$delay'"
        }
        lappend options [format +delay=%.17e $delay]
    }
    set output [run [build dalsteer_sine_tb $work] {*}$options]
    return [read_record $output $points]
}

proc model::read_record {output points} {
    set samples {}
    set delay ""
    set done 0
    foreach line [split [string trimright $output \n] \n] {
        if {$done} {
            error "model: output after the record: '$line'"
        }
        if {$line eq "done"} {
            set done 1
        } elseif {[regexp {^delay (\S+)$} $line -> value] && $delay eq ""} {
            set delay [wave::number $value]
            if {$delay eq "" || $delay < 0.0} {
                error "model: delay is not a time: '$line'"
            }
        } elseif {[regexp {^sample (\d+) (\S+)$} $line -> index value]} {
            if {$index != [llength $samples]} {
                error "model: sample $index out of order"
            }
            set value [wave::number $value]
            if {$value eq ""} {
                error "model: sample not a number: '$line'"
            }
            lappend samples $value
        } else {
            error "model: unexpected line: '$line'"
        }
    }
    if {!$done || $delay eq "" || [llength $samples] != $points} {
        error "model: [llength $samples] samples of $points"
    }
    return [dict create samples $samples delay $delay]
}

# -----------------------------------------------------------------------------
# Modes
# -----------------------------------------------------------------------------

# Runs the model through entries, each a list of D, SIGNED, SLEEP and GAIN
# applied for one period, and returns one dict for each probe time (seconds)
# of time, code, outp_sink, outn_sink, outp_current, outn_current and edge,
# the time of the last retiming edge.
# Parameters "" runs the model without a parameter file.
proc model::probe {parameters entries times work name {simulator icarus}} {
    file mkdir $work
    set options {}
    if {$parameters ne ""} {
        set parameter_file [file join $work $name.parameters]
        write_parameters $parameters $parameter_file
        lappend options +parameters=$parameter_file
    }
    set lines {}
    foreach entry $entries {
        if {[llength $entry] != 4} {
            error "entry is not D, SIGNED, SLEEP and GAIN: '$entry'"
        }
        lassign $entry data format sleep gain
        check_codes [list $data]
        foreach value [list $format $sleep] {
            if {$value ni {0 1}} {
                error "SIGNED and SLEEP must be 0 or 1: '$entry'"
            }
        }
        if {![string is integer -strict $gain] || $gain < 0 || $gain > 7} {
            error "not a gain code: '$entry'"
        }
        lappend lines $entry
    }
    set entry_file [file join $work $name.entries]
    set channel [open $entry_file w]
    puts $channel [join $lines \n]
    close $channel
    foreach time $times {
        if {![wave::finite $time]} {
            error "probe time is not a number: '$time'"
        }
    }
    set probe_file [file join $work $name.probes]
    set channel [open $probe_file w]
    puts $channel [join [lmap time $times {format %.6e $time}] \n]
    close $channel

    set output [run [build dalsteer_modes_tb $work $simulator] {*}$options \
        +entries=$entry_file +probes=$probe_file]
    return [read_probes $output [llength $times]]
}

proc model::read_probes {output count} {
    set probes {}
    set done 0
    set names {time code outp_sink outn_sink outp_current outn_current edge}
    foreach line [split [string trimright $output \n] \n] {
        if {$done} {
            error "model: output after the probes: '$line'"
        }
        if {$line eq "done"} {
            set done 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "probe" || [llength $fields] != 9
                || [lindex $fields 1] ne [llength $probes]} {
            error "model: unexpected line: '$line'"
        }
        set probe [dict create]
        foreach name $names text [lrange $fields 2 end] {
            set value [expr {$name eq "code" ? $text : [wave::number $text]}]
            if {$name eq "code" ? ![string is integer -strict $value] : $value eq ""} {
                error "model: $name is not a number: '$line'"
            }
            dict set probe $name $value
        }
        lappend probes $probe
    }
    if {!$done || [llength $probes] != $count} {
        error "model: [llength $probes] probes of $count"
    }
    return $probes
}

# -----------------------------------------------------------------------------
# Waveform
# -----------------------------------------------------------------------------

# The same run, written every step seconds from the model's closed form into
# a file with the columns of the transistor benches' wrdata files. Returns
# its path.
proc model::waveform {parameters codes work name {step 10e-12}} {
    file mkdir $work
    set parameter_file [file join $work $name.parameters]
    set code_file [file join $work $name.codes]
    set wave [file join $work $name.txt]
    write_parameters $parameters $parameter_file
    write_codes $codes $code_file
    if {!($step >= 1e-12)} {
        error "waveform step of $step s is below the 1 ps time precision"
    }

    file delete $wave
    set command [build dalsteer_sine_tb $work icarus]
    set output [run $command +parameters=$parameter_file +codes=$code_file +wave=$wave \
        +step=$step]
    if {[string trim $output] ne "done"} {
        error "model: unexpected output: [string range $output 0 400]"
    }
    return $wave
}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

# Figures that a command bench printed into its command.log in a sign-off
# run folder, as a dict. A figure not printed as "name = number" is absent.
proc model::bench_figures {run bench corner} {
    set log [file join $run spec $bench $corner command.log]
    set figures [dict create]
    foreach line [split [wave::text $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name text]} {
            set value [wave::number $text]
            if {$value ne ""} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Simulated seconds and ngspice's analysis (CPU) seconds of a transient, from
# the stop time on the deck's tran line and the log's rusage lines
proc model::ngspice_speed {deck log} {
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)} [wave::text $deck] -> stop]} {
        error "no tran line in $deck"
    }
    set simulated [wave::number $stop]
    if {$simulated eq "" || !($simulated > 0.0)} {
        error "the stop time of $deck is not a plain number of seconds: '$stop'"
    }
    set times [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} [wave::text $log]]
    if {[llength $times] == 0} {
        error "no CPU time in $log: its deck prints none (ngspice's rusage)"
    }
    set seconds [wave::number [lindex $times end]]
    if {$seconds eq "" || !($seconds > 0.0)} {
        error "$log: analysis time is not a number of seconds: '[lindex $times end]'"
    }
    return [list $simulated $seconds]
}
