# =============================================================================
# dalsteer_array.tcl -- draws the current-source array in Magic
# =============================================================================
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/dalsteer_array.tcl
# Run from the project root. Writes build/layout/dalsteer_array.gds.

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

set source_w    3.0  ;# um, the schematic's unit source
set source_l    2.7
set cascode_w   4.0  ;# um, the schematic's cascode
set cascode_l   1.0
set columns     20   ;# sites across, ring included; must equal the map's
set rows        18   ;# sites up, ring included
set ring        1    ;# dummy sites around the core
set pitch_x     6.0  ;# um, cascode with its gate contacts (4.88) and poly spacing
set pitch_y     10.0 ;# um, device stack (6.9) with nine drain tracks across it
set source_y    1.2  ;# um, source above the row's tap and VSS rail
set stack_gap   0.3  ;# um, diffusion spacing between source and cascode
set track_y0    0.6  ;# um, first drain track above the site's bottom edge
set track_step  1.05 ;# um, met3 tracks 0.3 wide, 0.75 apart
set track_w     0.3
set column_step 2.6  ;# um, met4 column tracks 0.3 wide and 2.3 apart
set column_w    0.3
set spine_w     0.8  ;# um, met2 spines of VSS, VBN and VCN beside the ring
set spine_step  1.5
set port_margin 2.0  ;# um, column tracks run past the top ring to the ports

set cell dalsteer_array
set gds  build/layout/$cell.gds

source gen/sitemap.tcl
set map [sitemap::read cells/dalsteer_array.map]
foreach name {columns rows ring} {
    if {[dict get $map $name] != [set $name]} {
        error "the site map has $name [dict get $map $name], the layout $name [set $name]"
    }
}

# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# contact centred at (x, y) with the kit's drawing procedure
proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc place {def name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def 90
    identify $name
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Four drawings of one device each from the kit's generator. Rotated by 90
# degrees the gate runs along the row, the source terminal lies at the bottom
# and the drain at the top. Dummies keep their gate contacts off metal 1,
# since the VBN and VCN lines pass over them.
load $cell -force
proc device {name w l args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}
set source_def        [device proto_source $source_w $source_l viasrc 100 viadrn 0]
set cascode_def       [device proto_cascode $cascode_w $cascode_l viasrc 0 viadrn 100]
set dummy_source_def  [device proto_dummy_source $source_w $source_l \
                           viasrc 100 viadrn 0 viagate 0]
set dummy_cascode_def [device proto_dummy_cascode $cascode_w $cascode_l \
                           viasrc 0 viadrn 100 viagate 0]
select clear

# rotated extents: gate contacts at both ends of the gate
set source_x    [expr {$source_w + 0.88}]
set source_h    [expr {$source_l + 0.58}]
set cascode_x   [expr {$cascode_w + 0.88}]
set cascode_h   [expr {$cascode_l + 0.58}]

# site-relative heights
set cascode_y   [expr {$source_y + $source_h + $stack_gap}]
set vbn_y       [expr {$source_y + $source_h / 2.0}]
set vcn_y       [expr {$cascode_y + $cascode_h / 2.0}]
set drain_y     [expr {$cascode_y + $cascode_h - 0.145}]
set via1_y      [expr {$drain_y + 0.6}]
set rail_y      0.45

set width  [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y}]
set top    [expr {$height + $port_margin}]

# -----------------------------------------------------------------------------
# Sites
# -----------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set site   [format r%02dc%02d $row $column]
        set group  [sitemap::site $map $column $row]
        set x      [expr {$column * $pitch_x + $pitch_x / 2.0}]
        set y      [expr {$row * $pitch_y}]
        set dummy  [expr {$group eq "DUMMY"}]

        place [expr {$dummy ? $dummy_source_def : $source_def}] XS_$site \
            [expr {$x - $source_x / 2.0}] [expr {$y + $source_y}]
        place [expr {$dummy ? $dummy_cascode_def : $cascode_def}] XC_$site \
            [expr {$x - $cascode_x / 2.0}] [expr {$y + $cascode_y}]

        # source terminal to the VSS rail
        rect metal1 [expr {$x - 1.2}] [expr {$y + $rail_y}] \
                    [expr {$x + 1.2}] [expr {$y + $source_y + 0.2}]

        # internal node between source and cascode
        rect locali [expr {$x - 1.0}] [expr {$y + $source_y + $source_h - 0.23}] \
                    [expr {$x + 1.0}] [expr {$y + $cascode_y + 0.23}]

        if {$dummy} {
            # every terminal of a dummy on VSS
            rect locali [expr {$x - $cascode_x / 2.0 + 0.08}] [expr {$y + $source_y + 0.06}] \
                        [expr {$x + $cascode_x / 2.0 - 0.08}] [expr {$y + $cascode_y + $cascode_h - 0.06}]
            continue
        }

        # drain up to metal 2
        rect metal1 [expr {$x - 0.2}] [expr {$y + $drain_y}] \
                    [expr {$x + 0.2}] [expr {$y + $via1_y + 0.2}]
        via via1 $x [expr {$y + $via1_y}] 0.26
    }
}

# -----------------------------------------------------------------------------
# Row lines
# -----------------------------------------------------------------------------

# Spines beside the ring, outermost first: VCN, VBN, VSS. Each row line runs
# out to its own spine on both sides.
set spine_x [dict create VSS [expr {$spine_step}] VBN [expr {2 * $spine_step}] \
                         VCN [expr {3 * $spine_step}]]
proc spine_left  {net} { expr {-[dict get $::spine_x $net]} }
proc spine_right {net} { expr {$::width + [dict get $::spine_x $net]} }

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]

    # substrate tap under the VSS rail
    box values [um 0.3] [um [expr {$y + $rail_y - 0.085}]] \
               [um [expr {$width - 0.3}]] [um [expr {$y + $rail_y + 0.085}]]
    sky130::subconn_draw
    box values [um 0.4] [um [expr {$y + $rail_y - 0.085}]] \
               [um [expr {$width - 0.4}]] [um [expr {$y + $rail_y + 0.085}]]
    sky130::mcon_draw

    foreach {net line_y half} [list VSS $rail_y 0.25 VBN $vbn_y 0.25 VCN $vcn_y 0.2] {
        set left  [expr {[spine_left $net] - $spine_w / 2.0}]
        set right [expr {[spine_right $net] + $spine_w / 2.0}]
        rect metal1 $left [expr {$y + $line_y - $half}] $right [expr {$y + $line_y + $half}]
        via via1 [spine_left $net]  [expr {$y + $line_y}] 0.26
        via via1 [spine_right $net] [expr {$y + $line_y}] 0.26
    }
}

foreach net {VSS VBN VCN} {
    foreach x [list [spine_left $net] [spine_right $net]] {
        rect metal2 [expr {$x - $spine_w / 2.0}] 0 [expr {$x + $spine_w / 2.0}] $top
    }
}

# VSS straps on metal 2 between the columns
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$height - $pitch_y + $rail_y + 0.25}]
    for {set row 0} {$row < $rows} {incr row} {
        via via1 $x [expr {$row * $pitch_y + $rail_y}] 0.26
    }
}

# -----------------------------------------------------------------------------
# Group wiring
# -----------------------------------------------------------------------------

# Column tracks in one bundle at the centre
set groups   [sitemap::groups]
set column_x [sitemap::columns $map $pitch_x $column_step]

# One row track for each group in a row, from its units to its column track.
# Long and short tracks alternate across the row to keep the coupling
# between neighbouring groups down.
for {set row $ring} {$row < $rows - $ring} {incr row} {
    set y [expr {$row * $pitch_y}]
    set spans [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set group [sitemap::site $map $column $row]
        if {$group ne "DUMMY"} {
            dict lappend spans $group [expr {$column * $pitch_x + $pitch_x / 2.0}]
        }
    }
    set by_length {}
    dict for {group xs} $spans {
        set ends [lsort -real [concat $xs [dict get $column_x $group]]]
        lappend by_length [list $group [expr {[lindex $ends end] - [lindex $ends 0]}]]
    }
    set by_length [lsort -real -decreasing -index 1 [lsort -index 0 $by_length]]
    set order {}
    while {[llength $by_length] > 0} {
        lappend order [lindex $by_length 0 0]
        set by_length [lrange $by_length 1 end]
        if {[llength $by_length] > 0} {
            lappend order [lindex $by_length end 0]
            set by_length [lrange $by_length 0 end-1]
        }
    }

    set needed [expr {$track_y0 + ([llength $order] - 1) * $track_step + $track_w / 2.0 + 0.6}]
    if {$needed > $pitch_y} {
        error "row $row needs [llength $order] drain tracks, more than a site of $pitch_y um holds"
    }

    set slot 0
    foreach group $order {
        set track_y [expr {$y + $track_y0 + $slot * $track_step}]
        foreach x [dict get $spans $group] {
            set low  [expr {min($track_y, $y + $via1_y) - 0.19}]
            set high [expr {max($track_y, $y + $via1_y) + 0.19}]
            rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
            via via2 $x $track_y 0.28
        }
        set ends [lsort -real [concat [dict get $spans $group] [dict get $column_x $group]]]
        rect metal3 [expr {[lindex $ends 0] - 0.3}] [expr {$track_y - $track_w / 2.0}] \
                    [expr {[lindex $ends end] + 0.3}] [expr {$track_y + $track_w / 2.0}]
        via via3 [dict get $column_x $group] $track_y 0.32
        incr slot
    }
}

set bottom [expr {$ring * $pitch_y}]
dict for {group x} $column_x {
    rect metal4 [expr {$x - $column_w / 2.0}] $bottom [expr {$x + $column_w / 2.0}] $top
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
               [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

foreach net {VSS VBN VCN} {
    pin $net metal2 [spine_left $net] [expr {$top - 0.5}]
}
foreach group $groups {
    pin $group metal4 [dict get $column_x $group] [expr {$top - 0.5}]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
