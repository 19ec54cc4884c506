# =============================================================================
# sine.tcl -- transistor and model sine with the model's block runs
# =============================================================================
#
# Usage: tclsh benches/sine.tcl ?-points N? ?-cycles K? ?-trtol T? ?-step S?
# (from the project root, under signoff, which sets SIGNOFF_DIR,
# SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [info script]] cellruns.tcl]
source [file join [file dirname [info script]] .. tools cell.tcl]
source [file join [file dirname [info script]] .. tools spectrum.tcl]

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

set options [dict create -points 128 -cycles 11 -trtol 1 -step 100p]
foreach {name value} $argv {
    if {![dict exists $options $name] || $value eq ""} {
        fail "usage: tclsh benches/sine.tcl ?-points N? ?-cycles K? ?-trtol T? ?-step S?"
    }
    dict set options $name $value
}
set points [dict get $options -points]
set cycles [dict get $options -cycles]
if {![string is integer -strict $points] || ![string is integer -strict $cycles]
        || $points < 8 || $cycles < 1 || 2 * $cycles >= $points} {
    fail "no coherent record of $cycles cycles in $points points"
}

# Time-step control. At the default trtol the clock driver's edges were
# placed in 37 to 90 ps steps and the retiming clock wandered by 42 ps at the
# slow corner, which read as a sampling error growing with the input
# frequency. The convergence run tightens both figures.
set tolerance [dict get $options -trtol]
set largest_step [dict get $options -step]
if {![string is double -strict $tolerance] || !($tolerance > 0.0 && $tolerance <= 7.0)
        || ![regexp {^[0-9]+(\.[0-9]+)?p$} $largest_step]} {
    fail "no time-step control in trtol '$tolerance' and step '$largest_step'"
}

set codes  [sequence::sine $points $cycles 0.3]

# The stretch rows read the model at fs x 101/256 beside the 11/128 record.
set stretch [expr {$points == 128 && $cycles == 11}]
set codes_101 [sequence::sine 256 101 0.3]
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
# full-scale current at the start and at the end of the lead-in
set start_at  [sequence::seconds 1e-9]
set lead_from [sequence::seconds [expr {($lead - 1) * $period}]]
set lead_to   [sequence::seconds [expr {$lead * $period}]]
lappend lines "* time step: trtol of $tolerance, at most $largest_step" \
    ".option trtol=$tolerance" \
    "" \
    ".control" \
    "save v(outp) v(outn) v(clk) v(xdut.ck_mid) i(vdd) i(voutp) i(voutn)" \
    "tran 20p $stop 0 $largest_step" \
    "meas tran supply_a avg i(vdd) from=$from to=$to" \
    "meas tran start_p find i(voutp) at=$start_at" \
    "meas tran start_n find i(voutn) at=$start_at" \
    "meas tran lead_p avg i(voutp) from=$lead_from to=$lead_to" \
    "meas tran lead_n avg i(voutn) from=$lead_from to=$lead_to" \
    "rusage time tranpoints" \
    {*}[sequence::waveform_lines {tap v(xdut.ck_mid)}] \
    ".endc" \
    ".end"
# A mismatch sample (SIGNOFF_SEED set) runs the transistor record alone: no
# row reads the model at a sample, and its block runs would hold the run's
# last record six minutes longer.
set nominal [expr {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""}]
set decks [dict create sine [join $lines \n]]
if {$nominal} {
    if {[catch {cellruns::decks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit} blocks]} {
        fail $blocks
    }
    set decks [dict merge $decks $blocks]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# One ngspice at a time. The transistor sine holds about 2.1 GB and the edge
# run 1.5 GB, and six sine benches starting their block runs beside their
# sines ran a 23 GB machine out of memory.
cd $folder
proc start {name} {
    if {[catch {open "|ngspice -b $name.sp >& $name.log" w} channel]} {
        fail "cannot start ngspice on $name.sp: $channel"
    }
    dict set ::runs $name $channel
}
dict for {name text} $decks {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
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

# The start state is lost without an error when the operating point falls
# back to a transient one, which never applies .ic, or when .ic names a node
# that does not exist.
proc check_start {text log} {
    foreach pattern {{(?i)IC on non-existent node[^\n]*} {(?i)transient op[^\n]*}} {
        if {[regexp $pattern $text line]} { fail "start state lost: [string trim $line], see $log" }
    }
}

proc measured {text name log} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in $log"
    }
    return $value
}

# Figures of the model's period means, from its closed form
proc model_figures {parameters codes points bin name} {
    global folder lead
    set record [model::record $parameters $codes $lead $points $folder $name]
    set samples [dict get $record samples]
    set codes [lrange $codes $lead-1 [expr {$lead + $points - 1}]]
    set result [dict merge [spectrum::analyse $samples $bin] \
        [spectrum::excess $samples [lrange $codes 1 end] [lrange $codes 0 end-1] $bin]]
    set figures [dict create]
    foreach figure {sfdr_db sndr_db excess_sfdr_db circuit_error_lsb} {
        dict set figures $figure [format %.6g [dict get $result $figure]]
    }
    dict set figures delay_ns [format %.6g [expr {1e9 * [dict get $record delay]}]]
    dict set figures spur_bin [dict get $result spur_bin]
    dict set figures excess_spur_bin [dict get $result excess_spur_bin]
    return $figures
}

start sine
set text [finish sine]
if {$nominal} {
    foreach name {operating_point impedance edges} {
        start $name
        finish $name
    }
    if {[catch {
        set parameters [cellruns::measure $folder $vdd]
        set model [model_figures $parameters $codes $points $cycles model]
        if {$stretch} {
            set model_101 [model_figures $parameters $codes_101 256 101 model_101]
            model::waveform $parameters $codes $folder model_wave
        }
    } message]} {
        fail "model: $message"
    }
}

check_start $text sine.log
set supply [measured $text supply_a sine.log]
set start [expr {[measured $text start_p sine.log] + [measured $text start_n sine.log]}]
set settled [expr {[measured $text lead_p sine.log] + [measured $text lead_n sine.log]}]
if {!($settled > 0.0)} {
    fail "no full-scale current at the end of the lead-in"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Figures of tools/sine.tcl on one waveform, as a dict
proc transistor_figures {wave codes points bin args} {
    global root lead
    if {[catch {exec tclsh [file join $root tools sine.tcl] $wave -codes $codes -lead $lead \
            -points $points -bin $bin {*}$args 2>@1} output]} {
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

set transistor [transistor_figures wave.txt $codes $points $cycles -tap tap -samples samples.txt]

dict for {name value} $transistor {
    puts "$name = $value"
}
puts [format "power_mw = %.4f" [expr {-1000.0 * $supply * $vdd}]]
puts [format "start_current_pct = %.4f" [expr {100.0 * ($start - $settled) / $settled}]]
if {!$nominal} {
    exit 0
}
dict for {name value} $model {
    puts "model_$name = $value"
}
foreach {figure name format} {sfdr_db error_db %.4f excess_sfdr_db excess_error_db %.4f
        sndr_db sndr_error_db %.4f circuit_error_lsb circuit_error_diff_lsb %.5f} {
    puts [format "model_%s = $format" $name \
        [expr {abs([dict get $model $figure] - [dict get $transistor $figure])}]]
}
if {$stretch} {
    puts "model_sndr_101_db = [dict get $model_101 sndr_db]"
    puts "model_sfdr_101_db = [dict get $model_101 sfdr_db]"
    puts "model_excess_sfdr_101_db = [dict get $model_101 excess_sfdr_db]"
}
