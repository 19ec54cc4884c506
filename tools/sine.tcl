# =============================================================================
# sine.tcl -- SFDR and SNDR of a coherent sine run
# =============================================================================

source [file join [file dirname [info script]] spectrum.tcl]

wave::main {
    set options [wave::options $argv {-codes "" -lead "" -points "" -bin ""}]
    foreach name {-codes -lead -points -bin} {
        if {[dict get $options $name] eq ""} {
            error "option $name is required"
        }
    }
    set codes [wave::codes [dict get $options -codes]]
    set lead [wave::integer [dict get $options -lead] -lead 0]
    set points [wave::integer [dict get $options -points] -points 8]
    set bin [wave::integer [dict get $options -bin] -bin 1]

    set result [spectrum::measure [dict get $options file] $codes $lead $points $bin]
    list \
        sfdr_db         [dict get $result sfdr_db] \
        sndr_db         [dict get $result sndr_db] \
        excess_sfdr_db  [dict get $result excess_sfdr_db] \
        delay_ns        [expr {1e9 * [dict get $result delay]}] \
        spur_bin        [dict get $result spur_bin] \
        excess_spur_bin [dict get $result excess_spur_bin]
}
