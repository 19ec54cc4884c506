# =============================================================================
# flow.tcl -- dalsteer_logic through the stock ORFS flow
# =============================================================================
#
# Usage: tclsh flow/flow.tcl RUN_DIR   (needs FLOW_HOME and PDK_ROOT)

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {$argc != 1} {
    puts stderr "usage: tclsh flow/flow.tcl RUN_DIR"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

set root    [file normalize [file join [file dirname [info script]] ..]]
set run     [file normalize [lindex $argv 0]]
set log     [file join $run flow.log]
set results [file join $run results sky130hd dalsteer_logic base]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Every run starts empty, so that no step of an earlier run is reused.
file mkdir $run
foreach folder {logs objects reports results} {
    file delete -force [file join $run $folder]
}
foreach corner [dict keys $corners] {
    file delete -force [file join $run timing_$corner.rpt]
}

# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------

# ABC hangs when TMPDIR is a long path, so the flow always gets /tmp. The
# flags of a calling make would reach ORFS's own make, so they are dropped.
set env(TMPDIR) /tmp
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$run NUM_CORES=2 finish drc]
set channel [open $log w]
puts $channel [join $command]
close $channel
if {[catch {exec {*}$command >>& $log} message]} {
    fail "ORFS failed, see $log"
}

# -----------------------------------------------------------------------------
# Slack at each corner on its own
# -----------------------------------------------------------------------------

# Each corner gets its own session, so that no delay of the other library
# leaks into its paths. The committed SDC is read again with clocks
# propagated, on the final database and its extracted parasitics. The clock
# gate's enable check is reported on its own as well, because it rarely
# ranks among the worst paths, and a run whose gate has no such check fails.
dict for {corner liberty} $corners {
    set report [file join $run timing_$corner.rpt]
    set channel [open $report w]
    puts $channel "corner $corner $liberty"
    close $channel

    set script [file join $run timing_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_db [file join $results 6_final.odb]" \
        "read_liberty [file join $library $liberty]" \
        "read_sdc [file join $root flow dalsteer_logic.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock\
            -no_input_delay -loops -generated_clocks >> $report" \
        "report_checks -path_delay max -group_path_count 5 -digits 4 >> $report" \
        "report_checks -path_delay min -group_path_count 5 -digits 4 >> $report" \
        {set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]} \
        {set enables [get_pins -of_objects $gates -filter "lib_pin_name == GATE"]} \
        {if {[llength $enables] != 1
             || [llength [find_timing_paths -to $enables -path_delay min_max]] != 2} {
            error "expected one clock gate with a setup and a hold check on GATE"
        }} \
        "report_checks -path_delay min_max -to \$enables -digits 4 >> $report"] \n]
    close $channel

    # The session must be silent, since a warning here can mean an SDC line
    # that matched nothing or a net without parasitics.
    set status [catch {exec openroad -exit -no_init -threads 2 $script 2>@1} output]
    set channel [open $log a]
    puts $channel $output
    close $channel
    if {$status} {
        fail "timing at the $corner corner failed, see $log"
    }
    if {[regexp -line {^.*(WARNING|ERROR|Error|Warning).*$} $output line]} {
        fail "timing at the $corner corner: $line"
    }
}
