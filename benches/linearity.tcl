# =============================================================================
# linearity.tcl -- static INL and DNL from one mismatch sample
# =============================================================================
#
# Usage: tclsh benches/linearity.tcl   (from the project root, under signoff,
# which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [info script]] cellruns.tcl]
source [file join [file dirname [info script]] .. tools modes.tcl]

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

# Full scale unless a row sets the gain
set gain 7
if {[info exists env(SIGNOFF_GAIN)] && [catch {modes::gain_code $env(SIGNOFF_GAIN)} gain]} {
    fail $gain
}
if {[catch {cellruns::operating_point $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        "linearity -- operating point of bias, array and switch pairs at gain $gain" $gain} text]} {
    fail $text
}

set deck [file join $folder linearity.sp]
set channel [open $deck w]
puts $channel $text
close $channel

set log [file join $folder linearity.log]
cd $folder
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    fail "ngspice failed ($message), see $log"
}
if {[catch {model::operating_point $log} result]} {
    fail $result
}
lassign $result currents iref
model::write_currents $currents [file join $folder group_currents.txt]

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

if {[catch {model::linearity $currents [file join $folder model]} result]} {
    fail "model: $result"
}
foreach name {pass inl_lsb dnl_lsb inl_code dnl_code} {
    set value [dict get $result $name]
    if {[string is entier -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}
puts [format "iref_ua = %.6g" [expr {1e6 * $iref}]]
