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

# Column track of each group across an array of the given site pitch, in
# one bundle of the given step at the centre. Groups whose units reach least
# far from the centre take the middle of the bundle, each the free position
# that needs the least row track. Returns a dict of group and x in um.
proc sitemap::columns {map pitch step} {
    set ring  [dict get $map ring]
    set rows  [dict get $map rows]
    set width [expr {[dict get $map columns] * $pitch}]

    set sites [dict create]
    for {set row $ring} {$row < $rows - $ring} {incr row} {
        for {set column 0} {$column < [dict get $map columns]} {incr column} {
            set group [site $map $column $row]
            if {$group ne "DUMMY"} {
                dict lappend sites $group $row [expr {$column * $pitch + $pitch / 2.0}]
            }
        }
    }

    set groups [groups]
    set positions {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        set x [expr {$width / 2.0 + ($index - ([llength $groups] - 1) / 2.0) * $step}]
        lappend positions [list $x [expr {abs($x - $width / 2.0)}]]
    }
    set positions [lmap entry [lsort -real -index 1 $positions] {lindex $entry 0}]

    set by_reach {}
    foreach group $groups {
        set reach 1e9
        foreach {row site_x} [dict get $sites $group] {
            set reach [expr {min($reach, abs($site_x - $width / 2.0))}]
        }
        lappend by_reach [list $group $reach]
    }

    set column_x [dict create]
    foreach entry [lsort -real -index 1 $by_reach] {
        set group [lindex $entry 0]
        set best ""
        foreach x $positions {
            set length [track_length [dict get $sites $group] $x]
            if {$best eq "" || $length < $best_length - 1e-6} {
                set best $x
                set best_length $length
            }
        }
        dict set column_x $group $best
        set positions [lsearch -all -inline -not -exact $positions $best]
    }
    return $column_x
}

# Row track length that a group's units need with their column track at x
proc sitemap::track_length {sites x} {
    set extents [dict create]
    foreach {row site_x} $sites {
        dict lappend extents $row $site_x
    }
    set length 0.0
    dict for {row xs} $extents {
        set ends [lsort -real [concat $xs $x]]
        set length [expr {$length + [lindex $ends end] - [lindex $ends 0]}]
    }
    return $length
}

# Groups in the left-to-right order of their column tracks
proc sitemap::column_order {map pitch step} {
    set columns [sitemap::columns $map $pitch $step]
    set order {}
    dict for {group x} $columns { lappend order [list $group $x] }
    return [lmap entry [lsort -real -index 1 $order] {lindex $entry 0}]
}

# Switch pair subcircuit of a group
proc sitemap::switch_of {group} {
    switch -- $group {
        B0      { return dalsteer_switch1 }
        B1      { return dalsteer_switch2 }
        B2      { return dalsteer_switch4 }
        default { return dalsteer_switch8 }
    }
}
