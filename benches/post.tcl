# =============================================================================
# post.tcl -- figures of a converter deck from its run folder
# =============================================================================
#
# Usage: tclsh benches/post.tcl BENCH   (SIGNOFF_DIR names the run folder)

source [file join [file dirname [info script]] sequences.tcl]
set tools [file join [file dirname [info script]] .. tools]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set wave [file join $folder wave.txt]

switch -- [lindex $argv 0] {
    fullscale {
        set command [list [file join $tools fullscale_meas.tcl] [file join $folder run.log]]
    }
    settle {
        set command [list [file join $tools settle_meas.tcl] $wave -codes [sequence::settle]]
    }
    glitch {
        set command [list [file join $tools glitch_meas.tcl] $wave -codes [sequence::glitch]]
    }
    ramp {
        # signoff passes the segment as a real number, such as 2.0
        if {![info exists env(SIGNOFF_SEGMENT)] || ![string is double -strict $env(SIGNOFF_SEGMENT)]
                || $env(SIGNOFF_SEGMENT) != int($env(SIGNOFF_SEGMENT)) || $env(SIGNOFF_SEGMENT) < 0
                || $env(SIGNOFF_SEGMENT) > 3} {
            puts stderr "post: the ramp needs SIGNOFF_SEGMENT, a whole number from 0 to 3"
            exit 1
        }
        set segment [expr {int($env(SIGNOFF_SEGMENT))}]
        set command [list [file join $tools ramp.tcl] $wave -codes [sequence::ramp $segment]]
    }
    default {
        puts stderr "post: no bench [lindex $argv 0]"
        exit 1
    }
}

if {[catch {exec tclsh {*}$command >@ stdout 2>@ stderr}]} {
    exit 1
}
