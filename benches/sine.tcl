# =============================================================================
# sine.tcl -- transistor sine at fs x 11/128 with its power
# =============================================================================
#
# Usage: tclsh benches/sine.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [info script]] sequences.tcl]

proc fail {message} {
    puts stderr "sine: $message"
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

set lines [list "* sine -- coherent sine at fs x $cycles/$points" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    ".include \"$root/cells/dalsteer.spice\"" \
    ".include \"$root/build/logic/dalsteer_logic.spice\"" \
    ".include \"$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"" \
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
set deck [file join $folder sine.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

set log [file join $folder sine.log]
cd $folder
set status [catch {exec ngspice -b $deck > $log 2>@1} message]
set channel [open $log]
set text [read $channel]
close $channel
if {$status} { fail "ngspice failed ($message), see $log" }
foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {(?i)error:} {Timestep too small} {simulation\(s\) aborted}} {
    if {[regexp $pattern $text line]} { fail "ngspice: $line, see $log" }
}
if {![regexp {(?m)^supply_a\s*=\s*(\S+)} $text -> supply] || ![string is double -strict $supply]} {
    fail "no supply current in $log"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {exec tclsh [file join $root tools sine.tcl] [file join $folder wave.txt] \
        -codes $codes -lead $lead -points $points -bin $cycles >@ stdout 2>@ stderr}]} {
    fail "the spectrum could not be measured"
}
puts [format "power_mw = %.4f" [expr {-1000.0 * $supply * $vdd}]]
