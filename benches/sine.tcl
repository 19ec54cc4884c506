# =============================================================================
# sine.tcl -- transistor and model sine with the model's block runs
# =============================================================================
#
# Usage: tclsh benches/sine.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [info script]] cellruns.tcl]
source [file join [file dirname [info script]] .. tools cell.tcl]

# A failure stops the runs still going, so no ngspice outlives the bench.
set runs [dict create]
proc fail {message} {
    puts stderr "sine: $message"
    foreach channel [dict values $::runs] {
        catch {exec kill {*}[pid $channel]}
    }
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set root   [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)

set points 128
set cycles 11
set codes  [sequence::sine $points $cycles 0.3]
set lead   [sequence::sine_lead]
set period $sequence::period
set stop   [sequence::stop_time $codes]

# power over the record's periods, from the first sample's edge
set from [sequence::seconds [expr {($lead + 1) * $period}]]
set to   [sequence::seconds [expr {($lead + 1 + $points) * $period}]]

# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

set kit "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
set lines [list "* sine -- coherent sine at fs x $cycles/$points" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    ".include \"$root/cells/dalsteer.spice\"" \
    ".include \"$root/build/logic/dalsteer_logic.spice\"" \
    ".include \"$kit\"" \
    ".include \"$root/benches/include/fixture.inc\"" \
    ""]
lappend lines {*}[sequence::data_sources $codes]
lappend lines ".control" \
    "save v(outp) v(outn) v(clk) i(vdd)" \
    "tran 20p $stop 0 100p" \
    "meas tran supply_a avg i(vdd) from=$from to=$to" \
    {*}[sequence::waveform_lines] \
    ".endc" \
    ".end"
set decks [dict create sine [join $lines \n]]
if {[catch {
    dict set decks operating_point [cellruns::operating_point $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) "cell currents -- operating point of bias, array and switch pairs"]
    dict set decks impedance [cellruns::impedance $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    dict set decks edges [cellruns::edges $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit]
} message]} {
    fail $message
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The block runs go beside the transistor sine, which is the longest, and the
# model runs as soon as they are done.
cd $folder
dict for {name text} $decks {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {open "|ngspice -b $name.sp >& $name.log" w} channel]} {
        fail "cannot start ngspice on $name.sp: $channel"
    }
    dict set runs $name $channel
}

proc finish {name} {
    set log [file join $::folder $name.log]
    set channel [dict get $::runs $name]
    dict unset ::runs $name
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $name.sp ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {(?i)error:} {Timestep too small} {simulation\(s\) aborted}} {
        if {[regexp $pattern $text line]} { fail "ngspice: $line, see $log" }
    }
    return $text
}

foreach name {operating_point impedance edges} {
    finish $name
}
if {[catch {
    lassign [model::operating_point operating_point.log] currents
    set impedance [cell::impedance impedance.txt $cellruns::measured]
    set edges [cell::edges edges.txt $cellruns::measured]
    set parameters [cellruns::parameters $currents $impedance $edges $vdd]
    set codes_101 [sequence::sine 256 101 0.3]
    model::waveform $parameters $codes $folder model_wave
    model::waveform $parameters $codes_101 $folder model_wave_101
} message]} {
    fail "model: $message"
}

set text [finish sine]
if {![regexp {(?m)^supply_a\s*=\s*(\S+)} $text -> supply] || ![string is double -strict $supply]} {
    fail "no supply current in sine.log"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Figures of tools/sine.tcl on one waveform, as a dict
proc spectrum {wave codes points bin} {
    global root lead
    if {[catch {exec tclsh [file join $root tools sine.tcl] $wave -codes $codes -lead $lead \
            -points $points -bin $bin 2>@1} output]} {
        fail "the spectrum of $wave could not be measured: $output"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "unexpected line from the spectrum of $wave: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

set transistor [spectrum wave.txt $codes $points $cycles]
set model [spectrum model_wave.txt $codes $points $cycles]
set model_101 [spectrum model_wave_101.txt $codes_101 256 101]

dict for {name value} $transistor {
    puts "$name = $value"
}
puts [format "power_mw = %.4f" [expr {-1000.0 * $supply * $vdd}]]
dict for {name value} $model {
    puts "model_$name = $value"
}
puts [format "model_error_db = %.4f" \
    [expr {abs([dict get $model sfdr_db] - [dict get $transistor sfdr_db])}]]
puts [format "model_excess_error_db = %.4f" \
    [expr {abs([dict get $model excess_sfdr_db] - [dict get $transistor excess_sfdr_db])}]]
puts "model_sndr_101_db = [dict get $model_101 sndr_db]"
puts "model_sfdr_101_db = [dict get $model_101 sfdr_db]"
puts "model_excess_sfdr_101_db = [dict get $model_101 excess_sfdr_db]"
