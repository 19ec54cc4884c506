# =============================================================================
# sine.tcl -- SFDR and SNDR of a coherent sine run
# =============================================================================

source [file join [file dirname [info script]] spectrum.tcl]

wave::main {
    set options [wave::options $argv {-codes "" -lead "" -points "" -bin "" -tap "" -samples ""}]
    foreach name {-codes -lead -points -bin} {
        if {[dict get $options $name] eq ""} {
            error "option $name is required"
        }
    }
    set path [dict get $options file]
    set codes [wave::codes [dict get $options -codes]]
    set lead [wave::integer [dict get $options -lead] -lead 0]
    set points [wave::integer [dict get $options -points] -points 8]
    set bin [wave::integer [dict get $options -bin] -bin 1]

    set result [spectrum::measure $path $codes $lead $points $bin]
    set figures [list \
        sfdr_db           [dict get $result sfdr_db] \
        sndr_db           [dict get $result sndr_db] \
        excess_sfdr_db    [dict get $result excess_sfdr_db] \
        circuit_error_lsb [dict get $result circuit_error_lsb] \
        delay_ns          [expr {1e9 * [dict get $result delay]}] \
        spur_bin          [dict get $result spur_bin] \
        excess_spur_bin   [dict get $result excess_spur_bin]]

    # retiming clock over the record's edges
    set tap [dict get $options -tap]
    if {$tap ne ""} {
        set wave [wave::read $path]
        set edges [lrange [wave::clock_edges $wave] $lead [expr {$lead + $points - 1}]]
        if {[llength $edges] != $points} {
            error "the record needs $points clock edges after the lead-in, found [llength $edges]"
        }
        set spread [spectrum::clock_spread [wave::column $wave time] [wave::column $wave $tap] \
            $edges [wave::period $edges]]
        lappend figures clock_spread_ps [expr {1e12 * $spread}]
    }

    # period means with their codes, for comparing two runs
    set output [dict get $options -samples]
    if {$output ne ""} {
        set lines [list [format "# lsb_v %.12e" [dict get $result lsb_v]]]
        set index 0
        foreach code [lrange $codes $lead [expr {$lead + $points - 1}]] \
                sample [dict get $result samples] {
            lappend lines [format "%d %d %.12e" $index $code $sample]
            incr index
        }
        set channel [open $output w]
        puts $channel [join $lines \n]
        close $channel
    }
    set figures
}
