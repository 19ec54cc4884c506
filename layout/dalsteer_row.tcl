# =============================================================================
# dalsteer_row.tcl -- draws the steering row in Magic
# =============================================================================
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/dalsteer_row.tcl
# Run from the project root. Writes build/layout/dalsteer_row.gds.

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

set sites       17   ;# sites in each of the two rows
set pitch_x     6.0  ;# um, the array's site pitch and column step
set column_step 2.6
set tree_w      0.6  ;# um, CK on metal 3 and CKB on metal 4, one above the other
set leaf_w      0.4  ;# um, tree leaves across the switch and the latch
set leaf_cross  6.24 ;# um, leaves from the site's left edge, between ON and S
set tree_step   1.2  ;# um, between the tree's horizontal levels
set root_band   1.4  ;# um, from the channel's centre line to the first level
set drop        1.0  ;# um, S via 4 below the switch row's edge
set s_w         0.4  ;# um, S lines on metal 4
set s_offset    3.2  ;# um, upper row's S line right of the lower row's
set s_latch     4.75 ;# um, the same across the latches, away from the clock leaf
set m5_w        1.6  ;# um, metal 5 minimum width and spacing
set bus_w       1.8  ;# um, OUTP and OUTN on metal 5
set bus_edge    1.4  ;# um, first bus above the switch row's channel edge
set jog_w       0.4  ;# um, metal 3 from a pin to its bus
set strap_w     1.0  ;# um, supply straps at both edges
set supply_w    3.0  ;# um, VDD and VSS on metal 5 over each row of latches
set strap_gap   0.6

set cell dalsteer_row
set gds  build/layout/$cell.gds

source layout/row_cells.tcl
source gen/sitemap.tcl

# Cells in the order of the array's column tracks, without REF. The lower row
# takes the even tracks and the upper row the odd ones, so that each site
# column feeds two neighbouring tracks.
set map   [sitemap::read cells/dalsteer_array.map]
set order [lsearch -all -inline -not -exact \
               [sitemap::column_order $map $pitch_x $column_step] REF]
if {[llength $order] != 2 * $sites} {
    error "[llength $order] cells for two rows of $sites sites"
}


# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of width w along one axis between two points
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
                    [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
                    [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# Contact centred at (x, y) with the kit's drawing procedure. Via 2 gets a
# metal 3 pad of the minimum area, since most of them end on a via 3.
proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
    if {$kind eq "via2"} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# contacts from metal 2 up to metal 3 or 4 at (x, y)
proc stack {x y top} {
    via via2 $x $y 0.28
    if {$top >= 4} { via via3 $x $y 0.32 }
}

# Via 4 with metal 5 of the minimum width
proc via4_pad {x y} {
    via via4 $x $y 1.18
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# A flipped cell keeps its lower-left corner where an upright one would have
# it, its own y running downwards from height.
proc place {def name x y height flip} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def
    identify $name
    if {$flip} {
        # box values reads in internal units, 200 to the um
        set before [box values]
        upsidedown
        set low  [expr {[lindex $before 1] / 200.0 - $y}]
        set high [expr {[lindex $before 3] / 200.0 - $y}]
        set shift [expr {$height - $low - $high}]
        if {$shift > 0} {
            move n [um $shift]
        } elseif {$shift < 0} {
            move s [um [expr {-$shift}]]
        }
    }
    select clear
}

proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    if {$port} { port make }
}

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------

set cells [row_cells::draw_all]
load $cell -force

proc size {name key} { dict get $::cells $name $key }
proc pin {name port} {
    set entry [dict get $::cells $name pins $port]
    lassign $entry layer x1 y1 x2 y2
    return [list $layer $x1 $y1 $x2 $y2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
proc pin_x {name port} { lindex [pin $name $port] 5 }
proc pin_y {name port} { lindex [pin $name $port] 6 }

set site_w  [size dalsteer_latch width]
set latch_h [size dalsteer_latch height]
set switch_h [size dalsteer_switch8 height]
foreach name {dalsteer_switch4 dalsteer_switch2 dalsteer_switch1} {
    if {[size $name width] != $site_w || [size $name height] != $switch_h} {
        error "$name is [size $name width] x [size $name height], dalsteer_switch8 $site_w x $switch_h"
    }
}
if {[size dalsteer_switch8 width] != $site_w} {
    error "the switch cells are [size dalsteer_switch8 width] wide, the latch $site_w"
}
foreach port {GP GN} {
    if {abs([pin_x dalsteer_latch $port] - [pin_x dalsteer_switch8 $port]) > 1e-6} {
        error "$port of the latch and of the switch cells are not at one x"
    }
}

# site-relative x of each column's lines
set ck_x     [pin_x dalsteer_latch CK]
set ckb_x    [pin_x dalsteer_latch CKB]
set s_x      [pin_x dalsteer_switch8 S]
set op_x     [pin_x dalsteer_switch8 OP]
set on_x     [pin_x dalsteer_switch8 ON]
set vss_x    [pin_x dalsteer_switch8 VSS]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Distances are taken outwards from the centre line of the clock channel, so
# that the lower row, drawn upside down, is the mirror image of the upper one.
# The clock driver lies turned by 90 degrees in the channel, its pins at its
# left end, half way between CK and CKB on the centre line.
set tree_top  [expr {$root_band + 6 * $tree_step + $tree_w / 2.0}]
set clock_w   [size dalsteer_clock width]
set clock_h   [size dalsteer_clock height]
set clock_mid [expr {([pin_x dalsteer_clock CK] + [pin_x dalsteer_clock CKB]) / 2.0}]
set half_channel [expr {max($tree_top + 0.3 + 0.59 + $drop,
                            $clock_mid + 1.0, $clock_w - $clock_mid + 1.0)}]
set half_channel [expr {ceil($half_channel * 10) / 10.0}]
set channel_h [expr {2 * $half_channel}]

set centre_y  [expr {$latch_h + $switch_h + $half_channel}]
set height    [expr {2 * $centre_y}]
set width     [expr {$sites * $site_w}]

proc Y {side distance} { expr {$::centre_y + $side * $distance} }

# distance from the centre line of a pin of the switch or latch
proc switch_u {port} { expr {$::half_channel + [pin_y dalsteer_switch8 $port]} }
proc latch_u {port}  { expr {$::half_channel + $::switch_h + [pin_y dalsteer_latch $port]} }

# -----------------------------------------------------------------------------
# Sites
# -----------------------------------------------------------------------------

# side 1 is the upper row, upright, and side -1 the lower row, upside down
set rows [dict create]
for {set site 0} {$site < $sites} {incr site} {
    dict set rows -1 $site [lindex $order [expr {2 * $site}]]
    dict set rows  1 $site [lindex $order [expr {2 * $site + 1}]]
}

foreach side {1 -1} {
    for {set site 0} {$site < $sites} {incr site} {
        set group [dict get $rows $side $site]
        set x [expr {$site * $site_w}]
        if {$side > 0} {
            place [sitemap::switch_of $group] XSW_$group $x [Y 1 $half_channel] $switch_h 0
            place dalsteer_latch XLATCH_$group $x [Y 1 [expr {$half_channel + $switch_h}]] \
                $latch_h 0
        } else {
            place [sitemap::switch_of $group] XSW_$group $x \
                [Y -1 [expr {$half_channel + $switch_h}]] $switch_h 1
            place dalsteer_latch XLATCH_$group $x 0 $latch_h 1
        }
    }
}

# clock driver right of the centre site's leaf
set centre_x [expr {($sites - 1) / 2 * $site_w + $leaf_cross}]
set clock_x  [expr {$centre_x + 2.5}]
set clock_y  [expr {$centre_y - $clock_mid}]
box values [um $clock_x] [um $clock_y] [um $clock_x] [um $clock_y]
getcell dalsteer_clock 270
identify XCLOCK
select clear

# driver pin centre after the turn
proc clock_pin {port} {
    set x [expr {$::clock_x + $::clock_h - [pin_y dalsteer_clock $port]}]
    set y [expr {$::clock_y + [pin_x dalsteer_clock $port]}]
    return [list $x $y]
}

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# Both phases draw the same tree, CK on metal 3 and CKB on metal 4 above it.
proc tree_wire {x1 y1 x2 y2} {
    wire metal3 $::tree_w $x1 $y1 $x2 $y2
    wire metal4 $::tree_w $x1 $y1 $x2 $y2
}

# Binary tree over leaves at the given offsets from the centre site, one
# level up for each split. Returns the horizontal length to a leaf.
proc tree_branch {side offsets node level} {
    if {[llength $offsets] == 1} { return 0.0 }
    set half  [expr {[llength $offsets] / 2}]
    set left  [lrange $offsets 0 [expr {$half - 1}]]
    set right [lrange $offsets $half end]
    set y1 [Y $side [expr {$::root_band + $level * $::tree_step}]]
    set y2 [Y $side [expr {$::root_band + ($level + 1) * $::tree_step}]]
    set length 0.0
    foreach part [list $left $right] {
        set child [expr {([lindex $part 0] + [lindex $part end]) / 2.0}]
        set x [expr {$::centre_x + $child * $::site_w}]
        tree_wire [expr {$::centre_x + $node * $::site_w}] $y1 $x $y1
        if {[llength $part] > 1} {
            tree_wire $x $y1 $x $y2
        } else {
            lappend ::leaf_ends [list $side $x $y1]
        }
        set length [expr {abs($child - $node) * $::site_w + [tree_branch $side $part $child [expr {$level + 1}]]}]
    }
    return $length
}

set half_sites [expr {($sites - 1) / 2}]
set offsets {}
for {set k $half_sites} {$k >= 1} {incr k -1} { lappend offsets -$k }
for {set k 1} {$k <= $half_sites} {incr k} { lappend offsets $k }
if {[llength $offsets] & ([llength $offsets] - 1)} {
    error "[llength $offsets] outer sites in a row, the tree needs a power of two"
}

set leaf_ends {}
foreach side {1 -1} {
    tree_wire $centre_x [Y $side 0] $centre_x [Y $side $root_band]
    set tree_length [tree_branch $side $offsets 0.0 0]

    # The centre site's leaf winds back and forth above the first level to
    # the same horizontal length as every other leaf.
    set swing [expr {$tree_length / 10.0}]
    if {$swing + $tree_w / 2.0 + 0.3 > $site_w - $leaf_w / 2.0} {
        error "the centre leaf's swing of $swing um reaches the next leaf"
    }
    set x $centre_x
    set u $root_band
    foreach step [list -1 2 -2 2 -2 1] {
        set next [expr {$u + $tree_step}]
        tree_wire $x [Y $side $u] $x [Y $side $next]
        set to [expr {$x + $step * $swing}]
        tree_wire $x [Y $side $next] $to [Y $side $next]
        set x $to
        set u $next
    }
    lappend leaf_ends [list $side $centre_x [Y $side $u]]
}

# Leaves at the tree's width up to the top of the centre leaf's winding,
# then narrower across the switch. Past the switch's buses each leaf steps
# over the latch's supply column, away from its GN track, and runs on to the
# latch's far edge. Both phases turn on metal 3 before the edge, CK first,
# so that the edge stays free for the latch's VDD tap.
set ck_u    [latch_u CK]
set ck_turn [expr {$ck_u - 1.55}]
set cb_turn [expr {$ck_u - 0.8}]
set leaf_x  [pin_x dalsteer_latch VDD]
set step_u  [expr {[switch_u OP] + ($bus_w + $m5_w) / 2.0 + 1.5}]
set step_dx [expr {$leaf_x - $leaf_cross}]
set ck_dx   [expr {$ck_x - $leaf_x}]
set ckb_dx  [expr {$ckb_x - $leaf_x}]
foreach end $leaf_ends {
    lassign $end side x y
    set pin_y  [Y $side $ck_u]
    set wide_y [Y $side [expr {$root_band + 6 * $tree_step}]]
    set step_y [Y $side $step_u]
    tree_wire $x $y $x $wide_y
    foreach layer {metal3 metal4} {
        wire $layer $leaf_w $x $wide_y $x $step_y
        wire $layer $leaf_w $x $step_y [expr {$x + $step_dx}] $step_y
    }
    set x [expr {$x + $step_dx}]
    foreach {layer turn dx} [list metal3 $ck_turn $ck_dx metal4 $cb_turn $ckb_dx] {
        set turn_y [Y $side $turn]
        wire $layer $leaf_w $x $step_y $x $turn_y
        if {$layer eq "metal4"} { via via3 $x $turn_y 0.32 }
        wire metal3 $leaf_w $x $turn_y [expr {$x + $dx}] $turn_y
        wire metal3 $leaf_w [expr {$x + $dx}] $turn_y [expr {$x + $dx}] $pin_y
        via via2 [expr {$x + $dx}] $pin_y 0.28
    }
}

# Driver to the centre line. CK steps left first, clear of the CKB via.
lassign [clock_pin CK] x y
via via2 $x $y 0.28
wire metal3 $leaf_w $x $y [expr {$x - 1.0}] $y
wire metal3 $tree_w [expr {$x - 1.0}] $y [expr {$x - 1.0}] $centre_y
wire metal3 $tree_w [expr {$x - 1.0}] $centre_y $centre_x $centre_y
lassign [clock_pin CKB] x y
via via2 $x $y 0.28
via via3 $x $y 0.32
wire metal4 $tree_w $x $y $x $centre_y
wire metal4 $tree_w $x $centre_y $centre_x $centre_y

# -----------------------------------------------------------------------------
# Output buses and the switches' VSS
# -----------------------------------------------------------------------------

# Metal 5 over each switch row. The bus nearer the channel is OUTP in the
# upper row and OUTN in the lower one, so OUTN is OUTP turned about the row's
# centre. Every drain takes a metal 3 jog of the same length to its bus.
set drain_u  [switch_u OP]
set bus_half [expr {($bus_w + $m5_w) / 2.0}]
set near_u   [expr {$drain_u - $bus_half}]
set far_u    [expr {$drain_u + $bus_half}]
if {$near_u - $bus_w / 2.0 < $half_channel + $bus_edge - 1e-6} {
    error "the drains sit too near the channel for two buses of $bus_w um"
}
set vss_bus_u [expr {$far_u + $bus_w / 2.0 + $m5_w + $m5_w / 2.0}]
set strap_x  [dict create VDD [expr {-$strap_gap - $strap_w / 2.0}] \
                          VSS [expr {-2 * ($strap_gap + $strap_w) + $strap_w / 2.0}] \
                          VSW [expr {-3 * ($strap_gap + $strap_w) - 0.3}] \
                          OUTP [expr {-3 * ($strap_gap + $strap_w) - 2.6}]]
set outn_x   [expr {$width - [dict get $strap_x OUTP]}]
set left_end [expr {[dict get $strap_x OUTP] - 1.5}]

foreach side {1 -1} {
    set outp_u [expr {$side > 0 ? $near_u : $far_u}]
    set outn_u [expr {$side > 0 ? $far_u : $near_u}]
    set outp_y [Y $side $outp_u]
    set outn_y [Y $side $outn_u]
    set vss_y  [Y $side $vss_bus_u]
    lappend outp_ys $outp_y
    lappend outn_ys $outn_y
    lappend vss_ys  $vss_y
    wire metal5 $bus_w [dict get $strap_x OUTP] $outp_y $width $outp_y
    wire metal5 $bus_w 0 $outn_y $outn_x $outn_y
    wire metal5 $m5_w [dict get $strap_x VSW] $vss_y $width $vss_y
    via4_pad [dict get $strap_x OUTP] $outp_y
    via4_pad $outn_x $outn_y
    via4_pad [dict get $strap_x VSW] $vss_y

    for {set site 0} {$site < $sites} {incr site} {
        set x0 [expr {$site * $site_w}]
        foreach {px bus_y port} [list $op_x $outp_y OP $on_x $outn_y ON] {
            set x [expr {$x0 + $px}]
            set y [Y $side [switch_u $port]]
            via via2 $x $y 0.28
            wire metal3 $jog_w $x $y $x $bus_y
            via via3 $x $bus_y 0.32
            via4_pad $x $bus_y
        }
        set x [expr {$x0 + $vss_x}]
        set y [Y $side [switch_u VSS]]
        via via2 $x $y 0.28
        wire metal3 $jog_w $x $y $x $vss_y
        via via3 $x $vss_y 0.32
        via4_pad $x $vss_y
    }
}

# straps joining both rows, upper line first
rect metal4 [expr {[dict get $strap_x OUTP] - 0.8}] [lindex $outp_ys 1] \
            [expr {[dict get $strap_x OUTP] + 0.8}] [lindex $outp_ys 0]
rect metal4 [expr {$outn_x - 0.8}] [lindex $outn_ys 1] [expr {$outn_x + 0.8}] [lindex $outn_ys 0]
rect metal4 [expr {[dict get $strap_x VSW] - 0.8}] [lindex $vss_ys 1] \
            [expr {[dict get $strap_x VSW] + 0.8}] [lindex $vss_ys 0]

# -----------------------------------------------------------------------------
# S lines
# -----------------------------------------------------------------------------

# The lower row's S runs straight down to the row's bottom edge on metal 4.
# The upper row's crosses the channel on metal 5, beside the lower row's pin,
# and then runs down beside it. Its lower via 4 sits a little further right,
# clear of the clock leaf. A metal 5 stub up into the channel gives the lower
# row's line most of the upper one's length.
set s_pin_u  [switch_u S]
set top_y    [Y 1 [expr {$half_channel - $drop}]]
set bottom_y [Y -1 [expr {$half_channel - $drop}]]
set stub_top [expr {$top_y - 0.8 - $m5_w}]
for {set site 0} {$site < $sites} {incr site} {
    set x  [expr {$site * $site_w + $s_x}]
    set xu [expr {$x + $s_offset}]

    set y [Y 1 $s_pin_u]
    stack $x $y 4
    wire metal4 $s_w $x $y $x $top_y
    via4_pad $x $top_y
    set xv [expr {$xu + 0.4}]
    set edge_y [Y -1 [expr {$half_channel - 0.2}]]
    wire metal5 $m5_w $x $top_y $xv $top_y
    wire metal5 $m5_w $xv $top_y $xv $bottom_y
    via4_pad $xv $bottom_y
    rect metal4 [expr {$xu - $s_w / 2.0}] [expr {$edge_y - $s_w / 2.0}] \
                [expr {$xv + 0.59}] $bottom_y
    set xl [expr {$x + $s_latch}]
    set jog_y [Y -1 [expr {$vss_bus_u + 1.1}]]
    wire metal4 $s_w $xu $edge_y $xu $jog_y
    wire metal4 $s_w $xu $jog_y $xl $jog_y
    wire metal4 $s_w $xl $jog_y $xl 0

    set y [Y -1 $s_pin_u]
    stack $x $y 4
    wire metal4 $s_w $x $bottom_y $x 0
    via4_pad $x $bottom_y
    rect metal5 [expr {$x - $m5_w / 2.0}] [expr {$bottom_y - 0.8}] \
                [expr {$x + $m5_w / 2.0}] $stub_top

    # The ports lie on the site pitch, not on the array's column step, so the
    # assembled core fans them out to the column tracks.
    set upper [dict get $rows 1 $site]
    set lower [dict get $rows -1 $site]
    label_on S_$lower metal4 [expr {$x - $s_w / 2.0}] 0 [expr {$x + $s_w / 2.0}] 0.5 1
    label_on S_$upper metal4 [expr {$xl - $s_w / 2.0}] 0 [expr {$xl + $s_w / 2.0}] 0.5 1
}
set s_length(upper) [expr {($s_pin_u - $half_channel + $drop) + $s_offset + 0.4
                           + ($top_y - $bottom_y) + ($bottom_y - $edge_y) + 0.4 + $edge_y
                           + $s_latch - $s_offset}]
set s_length(lower) [expr {([Y -1 $s_pin_u]) + ($bottom_y - [Y -1 $s_pin_u])
                           + ($stub_top - $bottom_y)}]

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

# The latches' rails reach VDD and VSS straps at both edges, and a metal 5
# line over each row of latches joins the straps, so every rail is fed from
# both ends. The driver reaches the left straps, the switches' VSS its own
# strap beside them. One link joins the two grounds.
# The right straps sit further out, clear of the last site's upper S line.
set right_shift 1.5
set supply_u [dict create VDD [expr {[latch_u VDD] - 3.0}] \
                          VSS [expr {$vss_bus_u + $m5_w / 2.0 + $m5_w + $supply_w / 2.0}]]
foreach side {1 -1} {
    foreach net {VDD VSS} {
        lassign [pin dalsteer_latch $net] layer x1 y1 x2 y2 px py
        set y [Y $side [latch_u $net]]
        set h [expr {($y2 - $y1) / 2.0}]
        set left  [dict get $strap_x $net]
        set right [expr {$width - $left + $right_shift}]
        rect metal1 [expr {$left - 0.2}] [expr {$y - $h}] 0 [expr {$y + $h}]
        rect metal1 $width [expr {$y - $h}] [expr {$right + 0.2}] [expr {$y + $h}]
        set bus_y [Y $side [dict get $supply_u $net]]
        wire metal5 $supply_w $left $bus_y $right $bus_y
        foreach x [list $left $right] {
            via via1 $x $y 0.26
            via via2 $x $y 0.28
            via via3 $x $bus_y 0.32
            via4_pad $x $bus_y
        }
        lappend rail_ys($net) $y $bus_y
    }
}
# Every latch's VDD pin also reaches the metal 5 line, through a metal 4 jog
# between the clock leaf and the upper row's S line.
set vdd_x [pin_x dalsteer_latch VDD]
set tap_x [expr {($leaf_x + $leaf_w / 2.0 + $s_x + $s_latch - $s_w / 2.0) / 2.0}]
foreach side {1 -1} {
    set pin_y [Y $side [latch_u VDD]]
    set bus_y [Y $side [dict get $supply_u VDD]]
    for {set site 0} {$site < $sites} {incr site} {
        set x0 [expr {$site * $site_w}]
        via via2 [expr {$x0 + $vdd_x}] $pin_y 0.28
        via via3 [expr {$x0 + $vdd_x}] $pin_y 0.32
        wire metal4 $leaf_w [expr {$x0 + $vdd_x}] $pin_y [expr {$x0 + $tap_x}] $pin_y
        wire metal4 $leaf_w [expr {$x0 + $tap_x}] $pin_y [expr {$x0 + $tap_x}] $bus_y
        via4_pad [expr {$x0 + $tap_x}] $bus_y
    }
}

foreach net {VDD VSS} {
    set ys [lsort -real $rail_ys($net)]
    set ys [list [lindex $ys 0] [lindex $ys end]]
    foreach x [list [dict get $strap_x $net] [expr {$width - [dict get $strap_x $net] + $right_shift}]] {
        rect metal3 [expr {$x - $strap_w / 2.0}] [lindex $ys 0] [expr {$x + $strap_w / 2.0}] [lindex $ys 1]
    }
}

# The driver's supplies run on wide metal 2 in the channel, VDD above the
# centre line and VSS below it. Its VSS pin is at its right end, so that line
# passes below the driver.
set drive_w 3.0
lassign [clock_pin VSS] x y
set below [expr {$clock_y - 0.8 - $drive_w / 2.0}]
wire metal2 1.0 $x $y [expr {$x + 1.0}] $y
wire metal2 1.0 [expr {$x + 1.0}] $y [expr {$x + 1.0}] $below
wire metal2 $drive_w [expr {$x + 1.0}] $below [dict get $strap_x VSS] $below
lassign [clock_pin VDD] x y
set above [expr {$clock_y + [pin_x dalsteer_clock VDD] + 1.8 + $drive_w / 2.0}]
wire metal2 0.5 $x $y [expr {$x - 1.0}] $y
wire metal2 1.0 [expr {$x - 1.0}] $y [expr {$x - 1.0}] $above
wire metal2 $drive_w [expr {$x - 1.0}] $above [dict get $strap_x VDD] $above
foreach {net y} [list VSS $below VDD $above] {
    foreach dy {-1.0 0.0 1.0} {
        via via2 [dict get $strap_x $net] [expr {$y + $dy}] 0.28
    }
}
foreach port {CLK SLEEP} {
    lassign [clock_pin $port] x y
    wire metal2 0.5 $left_end $y $x $y
    label_on $port metal2 $left_end [expr {$y - 0.25}] [expr {$left_end + 0.5}] [expr {$y + 0.25}] 1
}

set link_y [Y -1 [expr {$half_channel - 3.0}]]
wire metal3 0.5 [dict get $strap_x VSS] $link_y [dict get $strap_x VSW] $link_y
via via3 [dict get $strap_x VSW] $link_y 0.32

# -----------------------------------------------------------------------------
# Ports and gate labels
# -----------------------------------------------------------------------------

foreach net {VDD VSS} {
    set x [dict get $strap_x $net]
    label_on $net metal3 [expr {$x - 0.25}] [expr {$centre_y + 6.0}] [expr {$x + 0.25}] [expr {$centre_y + 6.5}] 1
}
set x [dict get $strap_x OUTP]
label_on OUTP metal4 [expr {$x - 0.25}] [expr {$centre_y - 0.25}] [expr {$x + 0.25}] [expr {$centre_y + 0.25}] 1
label_on OUTN metal4 [expr {$outn_x - 0.25}] [expr {$centre_y - 0.25}] [expr {$outn_x + 0.25}] [expr {$centre_y + 0.25}] 1

foreach side {1 -1} {
    for {set site 0} {$site < $sites} {incr site} {
        set group [dict get $rows $side $site]
        set x0 [expr {$site * $site_w}]

        lassign [pin dalsteer_latch D] layer x1 y1 x2 y2 px py
        set y [Y $side [latch_u D]]
        stack [expr {$x0 + $px}] $y 3
        label_on $group metal3 [expr {$x0 + $px - 0.25}] [expr {$y - 0.25}] \
                               [expr {$x0 + $px + 0.25}] [expr {$y + 0.25}] 1

        foreach port {GP GN} {
            lassign [pin dalsteer_latch $port] layer x1 y1 x2 y2 px py
            set y [Y $side [expr {$half_channel + $switch_h}]]
            label_on ${port}_$group metal2 [expr {$x0 + $x1}] [expr {$y - 0.1}] \
                                           [expr {$x0 + $x2}] [expr {$y + 0.1}]
        }
    }
}

# -----------------------------------------------------------------------------
# Summary and output
# -----------------------------------------------------------------------------

puts [format "row: %.1f x %.1f um, %d sites in two rows, channel %.1f um" \
          [expr {$outn_x + 0.8 - $left_end}] $height [expr {2 * $sites}] $channel_h]
puts [format "row: clock tree %.2f um across, CK %.2f um and CKB %.2f um from the split to every latch" \
          $tree_length [expr {$tree_length + [latch_u CK] + abs($step_dx) + abs($ck_dx)}] \
          [expr {$tree_length + [latch_u CK] + abs($step_dx) + abs($ckb_dx)}]]
puts [format "row: S lines %.2f um (upper row), %.2f um (lower row with its stub)" \
          $s_length(upper) $s_length(lower)]

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
