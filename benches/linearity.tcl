# =============================================================================
# linearity.tcl -- static INL and DNL from one mismatch sample
# =============================================================================
#
# Usage: tclsh benches/linearity.tcl   (from the project root, under signoff,
# which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [info script]] .. tools model.tcl]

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

# Every pair is steered to OUTP, and both outputs sit at their full-scale
# levels, so each group's current is taken at its switch in the on state.
set switches [dict create 8 dalsteer_switch8 4 dalsteer_switch4 2 dalsteer_switch2 1 dalsteer_switch1]
set units [dict create B0 1 B1 2 B2 4]
for {set k 1} {$k <= 31} {incr k} {
    dict set units T$k 8
}

# The array is connected by port name, because an extracted array need not
# list its ports in the schematic's order.
proc array_nodes {netlist} {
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

if {[catch {array_nodes $env(SIGNOFF_NETLIST)} nodes]} {
    fail $nodes
}

set lines [list "* linearity -- operating point of bias, array and switch pairs" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    "" \
    "* supply and reference" \
    "VDD    vdd       0         {vdd}" \
    "IREF   vdd       iref_src  62.75u" \
    "RREF   vdd       iref_src  1meg" \
    "VIREF  iref_src  vbn       0" \
    "" \
    "* bias and array, joined as at the top level" \
    "XBIAS  vdd 0 vbn vcn dalsteer_bias" \
    "XARRAY $nodes" \
    "+      dalsteer_array" \
    "" \
    "* switch gates and outputs" \
    "VGP    gp        0         {vdd}" \
    "VGN    gn        0         0" \
    "VOUTP  outp      0         {vdd - 50 * 2e-3}" \
    "VOUTN  outn      0         {vdd}" \
    "" \
    "* group current sources and switch pairs"]
foreach group $model::groups {
    set name [string tolower $group]
    lappend lines \
        [format "%-8s %-8s %-8s 0" V$name s_$name d_$name] \
        [format "%-8s 0 gp gn s_%s outp outn %s" XSW_$name $name \
            [dict get $switches [dict get $units $group]]]
}
lappend lines "" ".control" "op"
foreach group [list {*}$model::groups iref] {
    lappend lines "print i(v[string tolower $group])"
}
lappend lines ".endc" ".end"

set deck [file join $folder linearity.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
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
