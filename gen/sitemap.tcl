# =============================================================================
# sitemap.tcl -- reads the site map of the current-source array
# =============================================================================

namespace eval sitemap {}

proc sitemap::group {code} {
    switch -regexp -matchvar match -- $code {
        {^d$}                  { return DUMMY }
        {^R$}                  { return REF }
        {^b([0-2])$}           { return B[lindex $match 1] }
        {^([1-9]|[12][0-9]|3[01])$} { return T$code }
    }
    error "unknown site code '$code'"
}

proc sitemap::code {group} {
    switch -regexp -matchvar match -- $group {
        {^DUMMY$}  { return d }
        {^REF$}    { return R }
        {^B([0-2])$} { return b[lindex $match 1] }
        {^T([0-9]+)$} { return [lindex $match 1] }
    }
    error "unknown group '$group'"
}

# Returns a dict: columns, rows, ring, and site,COLUMN,ROW for every site,
# holding the group name. Row 0 is the bottom row, column 0 the left one.
proc sitemap::read {path} {
    if {![file readable $path]} {
        error "$path: cannot read the site map"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set map [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        switch -- [lindex $fields 0] {
            size {
                if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 1]]
                        || ![string is integer -strict [lindex $fields 2]]} {
                    error "$where: expected 'size COLUMNS ROWS'"
                }
                dict set map columns [lindex $fields 1]
                dict set map rows [lindex $fields 2]
            }
            ring {
                if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 1]]} {
                    error "$where: expected 'ring WIDTH'"
                }
                dict set map ring [lindex $fields 1]
            }
            row {
                foreach key {columns rows} {
                    if {![dict exists $map $key]} {
                        error "$where: row before size"
                    }
                }
                set row [lindex $fields 1]
                if {![string is integer -strict $row] || $row < 0 || $row >= [dict get $map rows]} {
                    error "$where: bad row number '$row'"
                }
                if {[dict exists $map seen,$row]} {
                    error "$where: row $row given twice"
                }
                dict set map seen,$row 1
                set codes [lrange $fields 2 end]
                if {[llength $codes] != [dict get $map columns]} {
                    error "$where: [llength $codes] sites, expected [dict get $map columns]"
                }
                set column 0
                foreach code $codes {
                    if {[catch {group $code} group]} {
                        error "$where: $group"
                    }
                    dict set map site,$column,$row $group
                    incr column
                }
            }
            default {
                error "$where: cannot read '[string trim $line]'"
            }
        }
    }

    foreach key {columns rows ring} {
        if {![dict exists $map $key]} {
            error "$path: no $key line"
        }
    }
    set columns [dict get $map columns]
    set rows    [dict get $map rows]
    set ring    [dict get $map ring]
    for {set row 0} {$row < $rows} {incr row} {
        if {![dict exists $map seen,$row]} {
            error "$path: row $row is missing"
        }
        dict unset map seen,$row
    }

    # the ring holds dummies only
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set inside [expr {$column >= $ring && $column < $columns - $ring
                              && $row >= $ring && $row < $rows - $ring}]
            if {!$inside && [dict get $map site,$column,$row] ne "DUMMY"} {
                error "$path: site ($column, $row) lies in the dummy ring"
            }
        }
    }
    return $map
}

proc sitemap::site {map column row} {
    return [dict get $map site,$column,$row]
}

# Units of each group, dummies included
proc sitemap::counts {map} {
    set counts [dict create]
    for {set row 0} {$row < [dict get $map rows]} {incr row} {
        for {set column 0} {$column < [dict get $map columns]} {incr column} {
            dict incr counts [site $map $column $row]
        }
    }
    return $counts
}

# Groups of the array in port order
proc sitemap::groups {} {
    set groups {REF}
    for {set t 1} {$t <= 31} {incr t} { lappend groups T$t }
    lappend groups B0 B1 B2
    return $groups
}
