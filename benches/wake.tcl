# =============================================================================
# wake.tcl -- full-scale current from SLEEP's fall
# =============================================================================
#
# Usage: tclsh benches/wake.tcl   (from the project root, under signoff, which
# sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_GAIN)

source [file join [file dirname [info script]] cellruns.tcl]
source [file join [file dirname [info script]] .. tools modes.tcl]

proc fail {message} {
    puts stderr "wake: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_GAIN PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
if {[catch {modes::gain_code $env(SIGNOFF_GAIN)} gain]} { fail $gain }
set kit  "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# SLEEP falls at 0.1 us, and the record runs 2.5 us past it.
set fall 100e-9
set stop 2.6e-6

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Code 255 from bench sources, both outputs on their 50 ohm loads. The
# operating point deck is the same circuit awake, and gives the final level.
proc deck {title sleep_source} {
    global env gain kit
    set lines [list "* $title" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$kit\"" \
        "" \
        {*}[cellruns::bias_lines $env(SIGNOFF_NETLIST) $gain 0] \
        "* SLEEP through a kit buffer" \
        "VSLEEP sleep_src 0 $sleep_source" \
        "XBUFS  sleep_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2" \
        "" \
        "* switch gates and output loads" \
        "VGP    gp        0         {vdd}" \
        "VGN    gn        0         0" \
        "ROUTP  vdd       outp_sense 50" \
        "VOUTP  outp_sense outp     0" \
        "COUTP  outp      0         2p" \
        "ROUTN  vdd       outn_sense 50" \
        "VOUTN  outn_sense outn     0" \
        "COUTN  outn      0         2p" \
        "" \
        "* group current sources and switch pairs"]
    foreach group $model::groups {
        set name [string tolower $group]
        lappend lines \
            [format "%-8s %-8s %-8s 0" V$name s_$name d_$name] \
            [format "%-8s 0 gp gn s_%s outp outn %s" XSW_$name $name [cellruns::switch_of $group]]
    }
    return $lines
}

if {[catch {
    set awake [deck "wake -- awake operating point at gain $gain" 0]
    lappend awake "" ".control" "op" "print i(voutp)" ".endc" ".end"

    set wake [deck "wake -- full scale from SLEEP's fall at gain $gain" \
        [format "PWL(0 {vdd} %s {vdd} %s 0)" [sequence::seconds $fall] \
            [sequence::seconds [expr {$fall + 100e-12}]]]]
    lappend wake "" ".control" \
        "save v(sleep) i(voutp)" \
        "tran 1n [sequence::seconds $stop] 0 2n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "let sleep = v(sleep)" \
        "let outp = i(voutp)" \
        "wrdata wake.txt sleep outp" \
        ".endc" ".end"
} message]} {
    fail $message
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
foreach {name text} [list awake $awake wake $wake] {
    set channel [open $name.sp w]
    puts $channel [join $text \n]
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp ($message), see [file join $env(SIGNOFF_DIR) $name.log]"
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    set text [wave::text awake.log]
    if {![regexp {(?m)^\s*i\(voutp\)\s*=\s*(\S+)\s*$} $text -> value]
        || [set final [wave::number $value]] eq ""} {
        error "awake.log: no full-scale current"
    }
    if {!($final > 0.0)} {
        error "awake.log: full-scale current $final is not positive"
    }
    set record [wave::read wake.txt]
    set time [wave::column $record time]
    set band [expr {0.5 * $final / 255.0}]
    set wake [modes::wake $time [wave::column $record sleep] [wave::column $record outp] \
        $final $band]
} message]} {
    fail $message
}
puts [format "time_us = %.4f"      [expr {1e6 * $wake}]]
puts [format "fullscale_ua = %.3f" [expr {1e6 * $final}]]
