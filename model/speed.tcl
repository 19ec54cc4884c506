# =============================================================================
# speed.tcl -- simulated time per CPU second, model and transistors
# =============================================================================
#
# Usage: tclsh model/speed.tcl ?-parameters FILE? ?-run FOLDER? ?-work FOLDER?
#
# A benchmark, printed and judged by nobody. The transistor figure comes from
# the ngspice log of the tt sine in a sign-off run folder.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools spectrum.tcl]
source [file join $root tools model.tcl]
source [file join $root benches sequences.tcl]

set points 2000
set cycles 173
set lead   [sequence::sine_lead]

# -----------------------------------------------------------------------------
# CPU time
# -----------------------------------------------------------------------------

# Runs a command count times with its output in a file and returns the user
# and system seconds of one run, from the shell's times. Verilator needs
# many runs to rise above the 10 ms tick.
proc cpu_seconds {count output args} {
    set script {
        count=$1
        shift
        n=0
        while [ $n -lt $count ]; do
            "$@" > "$0" || exit 1
            n=$((n + 1))
        done
        times
    }
    if {[catch {exec sh -c $script $output $count {*}$args} times]} {
        error "[lindex $args 0] failed: [string range [wave::text $output] 0 600] $times"
    }
    set line [lindex [split [string trim $times] \n] end]
    if {![regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$} $line -> user_m user_s system_m system_s]} {
        error "cannot read the shell's times: '$times'"
    }
    return [expr {(60.0 * ($user_m + $system_m) + $user_s + $system_s) / $count}]
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# The record run with the outputs at the edges only, and the same run with
# the outputs refreshed every 10 ps, as a system testbench sees them by
# default.
proc model_speed {parameters work simulator {refresh 0.0}} {
    global points cycles lead
    set sequence [sequence::sine $points $cycles 0.3]
    set codes [file join $work speed.codes]
    model::write_codes $sequence $codes
    set parameter_file [file join $work speed.parameters]
    model::write_parameters $parameters $parameter_file

    set name speed_${simulator}_[expr {$refresh > 0.0 ? "refresh" : "edges"}]
    set command [model::build dalsteer_sine_tb $work $simulator [list MODEL_STEP $refresh]]
    set output [file join $work $name.out]
    set seconds [cpu_seconds [expr {$simulator eq "verilator" ? 200 : 1}] $output {*}$command \
        +parameters=$parameter_file +codes=$codes +lead=$lead +points=$points]
    model::read_record [model::without_notes [wave::text $output]] $points
    if {!($seconds > 0.0)} {
        error "no CPU time measured"
    }
    set simulated [expr {([llength $sequence] + 2) * $model::period}]
    return [list $simulated $seconds]
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

proc transistor_speed {run} {
    set folder [file join $run spec sine tt]
    foreach name {sine.sp sine.log} {
        if {![file readable [file join $folder $name]]} {
            error "no [file join $folder $name]: no tt sine in this run folder"
        }
    }
    return [model::ngspice_speed [file join $folder sine.sp] [file join $folder sine.log]]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

set options [dict create -parameters [file join $root model dalsteer_tt.par] \
    -run [file join $root build signoff dalsteer] -work [file join $root build model-speed]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "speed.tcl: unknown option '$name'"
        exit 1
    }
    dict set options $name $value
}
set work [dict get $options -work]
file mkdir $work

if {[catch {model::read_parameters [dict get $options -parameters]} parameters]} {
    puts stderr "speed.tcl: $parameters"
    exit 1
}
puts [format "Model on a sine of %d samples at fs x %d/%d, lead-in of %d, parameters %s" \
    $points $cycles $points $lead [dict get $options -parameters]]

set status 0
set speeds [dict create]
foreach {label simulator refresh} {
    icarus                  icarus    0.0
    icarus_refresh_10ps     icarus    10e-12
    verilator               verilator 0.0
} {
    if {$simulator eq "verilator" && [auto_execok verilator] eq ""} {
        puts "verilator: not installed, so not built"
        continue
    }
    if {[catch {model_speed $parameters $work $simulator $refresh} result]} {
        puts "$label: failed: $result"
        set status 1
        continue
    }
    lassign $result simulated seconds
    dict set speeds $label [expr {1e6 * $simulated / $seconds}]
    puts [format "%-24s %8.3f us in %7.2f s of CPU, %9.3f us/s" $label [expr {1e6 * $simulated}] \
        $seconds [dict get $speeds $label]]
}

if {[catch {transistor_speed [dict get $options -run]} result]} {
    puts "transistors: $result"
    exit 1
}
lassign $result simulated seconds
set transistor [expr {1e6 * $simulated / $seconds}]
puts [format "%-24s %8.3f us in %7.2f s of CPU, %9.5f us/s (tt sine in %s)" transistors \
    [expr {1e6 * $simulated}] $seconds $transistor [dict get $options -run]]
dict for {label speed} $speeds {
    puts [format "%-24s %9.0f times the transistors" $label [expr {$speed / $transistor}]]
}
exit $status
