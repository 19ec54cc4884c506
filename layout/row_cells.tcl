# =============================================================================
# row_cells.tcl -- leaf cells of the steering row in Magic
# =============================================================================

namespace eval row_cells {

    # -------------------------------------------------------------------------
    # Parameters
    # -------------------------------------------------------------------------

    variable site_w       7.7   ;# um, latch: nine gate tracks and eight drain tracks
    variable pitch        0.42  ;# um, metal2 tracks 0.26 wide, 0.16 apart
    variable track_w      0.26
    variable edge         0.45  ;# um, outermost track centre from the cell edge
    variable core_gap     0.32  ;# um, last gate track to the diffusion edge
    variable gate_pin_x   1.29  ;# um, GP pin centre from the left edge, GN mirrored
    variable driver_edge  0.77  ;# um, driver diffusion from the site edge
    variable slot_gap     0.32  ;# um, diffusion spacing between stacked devices (rule 0.27)
    variable rail_h       0.48
    variable pin_size     0.5
    variable pin_clear    0.3   ;# um, free metal2 around a pin for the row's via2
    variable jumper_step  0.5
    variable clock_finger 6.0   ;# um, widest finger of the clock driver
    variable switch_l     0.5
    variable switch_x     2.615 ;# um, centre of the left steering device
    variable switch_top   6.1   ;# um, diffusion top of every switch device, set by switch8
    variable switch_h     7.0
    variable dummy_x      0.79  ;# um, centre of the left dummy, 0.35 off the steering device
    variable drain_depth  0.31  ;# um, OP and ON vias below the diffusion top, inside switch1's finger

    # Offsets of the kit's generator (guard 0, gate contact on one end only):
    # the diffusion centre sits this far from the cell origin along the
    # channel width, and the gate contact this far beyond the diffusion.
    variable centre_offset {n 0.155 p 0.18}
    variable contact_offset {n 0.275 p 0.32}

    variable defs   [dict create]
    variable vias   {}
    variable pins   [dict create]
    variable tracks [dict create]
    variable count  0
}

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc row_cells::um {value} { format %.3fum $value }

proc row_cells::set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc row_cells::rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via1 at (x, y) on net; the net's track later joins its vias on metal2
proc row_cells::via {net x y} {
    variable vias
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
    lappend vias [list $net $x $y]
}

proc row_cells::ptap {x1 x2 y} {
    set_box $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::subconn_draw
    set_box [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

# The kit has no drawing procedure for an n-well tie, so this one follows
# subconn_draw with the n-type layers.
proc row_cells::ntap {x1 x2 y} {
    set_box $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    set_box [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

proc row_cells::snap {value} {
    expr {double(round($value * 1000.0)) / 1000.0}
}

proc row_cells::pin {net x1 y1 x2 y2} {
    variable pins
    foreach name {x1 y1 x2 y2} { set $name [snap [set $name]] }
    rect metal2 $x1 $y1 $x2 $y2
    set_box $x1 $y1 $x2 $y2
    label $net c metal2
    port make
    dict set pins $net [list metal2 $x1 $y1 $x2 $y2]
}

proc row_cells::pin_at {net x y1} {
    variable pin_size
    set half [expr {$pin_size / 2.0}]
    pin $net [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + $pin_size}]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# One definition for each size, drawn by the kit's generator with the gate
# contact on one end, so that the other end stays free for the drain wiring.
proc row_cells::definition {type w l nf} {
    variable defs
    variable count
    set key "$type $w $l $nf"
    if {![dict exists $defs $key]} {
        set name generated_[incr count]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name \
            w $w l $l nf $nf guard 0 topc 0 botc 1
        dict set defs $key [instance list celldef $name]
        select cell $name
        delete
        select clear
    }
    return [dict get $defs $key]
}

proc row_cells::place {name type w l nf orient x y} {
    set def [definition $type $w $l $nf]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def $orient child 0 0
    identify $name
}

proc row_cells::polarity {type} {
    expr {[string match pfet* $type] ? "p" : "n"}
}

proc row_cells::nearest {net candidates side edge margin} {
    set best {}
    foreach x $candidates {
        if {$side < 0 && $x <= $edge - $margin} {
            if {$best eq "" || $x > $best} { set best $x }
        }
        if {$side > 0 && $x >= $edge + $margin} {
            if {$best eq "" || $x < $best} { set best $x }
        }
    }
    if {$best eq ""} {
        error "no track of $net reachable from the device edge at $edge"
    }
    return $best
}

proc row_cells::track_of {net} {
    variable tracks
    if {![dict exists $tracks $net]} { error "net $net has no track" }
    dict get $tracks $net
}

# Device turned so that its gate runs across the cell at height y. Orient 90
# puts the gate contact on the left of the diffusion (edge is then its left
# side), orient 270 on the right (edge is its right side). The gate joins the
# nearest track of its net on the contact side, each diffusion strip the
# nearest track of its net on the other side or under the diffusion.
proc row_cells::device {spec y} {
    variable centre_offset
    variable contact_offset
    lassign $spec name type w l orient edge gate lower upper
    set kind   [polarity $type]
    set centre [dict get $centre_offset $kind]
    set offset [dict get $contact_offset $kind]
    set strip  [expr {$l / 2.0 + 0.145}]

    if {$orient == 90} {
        place $name $type $w $l 1 90 [expr {$edge - $centre + $w / 2.0}] $y
        set side -1
    } else {
        place $name $type $w $l 1 270 [expr {$edge + $centre - $w / 2.0}] $y
        set side 1
    }

    # gate
    set contact [expr {$edge + $side * $offset}]
    set x [nearest $gate [track_of $gate] $side $edge 0.2]
    rect metal1 [expr {$contact - $side * 0.1}] [expr {$y - 0.13}] \
                [expr {$x + $side * 0.18}] [expr {$y + 0.13}]
    via $gate $x $y

    # diffusion strips
    set far [expr {$edge - $side * $w}]
    foreach net [list $lower $upper] strip_y [list [expr {$y - $strip}] [expr {$y + $strip}]] {
        set x [nearest $net [track_of $net] [expr {-$side}] $edge 0.18]
        set end [expr {$side < 0 ? max($far, $x + 0.18) : min($far, $x - 0.18)}]
        rect metal1 $edge [expr {$strip_y - 0.13}] $end [expr {$strip_y + 0.13}]
        via $net $x $strip_y
    }
}

# Slots stacked upwards from y, one or more devices each; returns the top of
# the last diffusion.
proc row_cells::stack {slots y} {
    variable slot_gap
    set first 1
    foreach slot $slots {
        set height 0
        foreach spec $slot {
            set height [expr {max($height, [lindex $spec 3] + 0.58)}]
        }
        set centre [expr {$y + ($first ? 0 : $slot_gap) + $height / 2.0}]
        foreach spec $slot { device $spec $centre }
        set y [expr {$centre + $height / 2.0}]
        set first 0
    }
    return $y
}

# metal1 line across at y joining every track of net
proc row_cells::jumper {net y} {
    set xs [lsort -real [track_of $net]]
    rect metal1 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.13}] \
                [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.13}]
    foreach x $xs { via $net $x $y }
}

# Device table rows {name type w l gate lower upper} as single-device slots
# with the gate contact on the left and the diffusion from x. A width above
# finger is split into equal fingers on the 5 nm grid, each total then within
# 0.1 %.
proc row_cells::slots {devices x {finger 100.0}} {
    set slots {}
    foreach row $devices {
        lassign $row name type w l gate lower upper
        set count [expr {int(ceil($w / $finger - 1e-9))}]
        set part [expr {round($w / $count / 0.005) * 0.005}]
        for {set i 1} {$i <= $count} {incr i} {
            set label [expr {$count > 1 ? "${name}_$i" : $name}]
            lappend slots [list [list $label $type $part $l 90 $x $gate $lower $upper]]
        }
    }
    return $slots
}

# Standard-cell-like column: VSS rail and N devices from the bottom, then a
# substrate tie, the jumpers between gate and drain tracks and an n-well tie,
# then P devices up to the VDD rail. Returns the height.
proc row_cells::column {w n_slots p_slots jumpers} {
    variable rail_h
    variable jumper_step

    # VSS rail and substrate tie
    rect metal1 0 0 $w $rail_h
    ptap 0.3 [expr {$w - 0.3}] 0.24
    via VSS [track_of VSS] 0.24

    # N devices
    set y [stack $n_slots 0.73]

    # substrate tie, jumpers, n-well tie
    set y [expr {$y + 0.45}]
    ptap 0.3 [expr {$w - 0.3}] $y
    via VSS [track_of VSS] $y
    foreach net $jumpers {
        set y [expr {$y + $jumper_step}]
        jumper $net $y
    }
    set y [expr {$y + 0.6}]
    set well_y [expr {$y - 0.085 - 0.3}]
    ntap 0.3 [expr {$w - 0.3}] $y
    via VDD [track_of VDD] $y

    # P devices
    set y [stack $p_slots [expr {$y + 0.45}]]

    # VDD rail and n-well tie
    set h [expr {ceil(($y + 0.9) * 100.0 - 1e-6) / 100.0}]
    rect metal1 0 [expr {$h - $rail_h}] $w $h
    ntap 0.3 [expr {$w - 0.3}] [expr {$h - 0.3}]
    via VDD [track_of VDD] [expr {$h - 0.3}]
    rect nwell 0 $well_y $w $h
    return $h
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

# One metal2 segment for each net and track position, from its lowest to its
# highest via or pin. Segments of different nets in one column must keep the
# metal2 spacing, and pins must keep their clearance.
proc row_cells::draw_tracks {} {
    variable vias
    variable pins
    variable track_w
    variable pin_clear
    set half [expr {$track_w / 2.0}]

    set spans [dict create]
    foreach item $vias {
        lassign $item net x y
        set key [list $net [format %.3f $x]]
        set low  [expr {$y - 0.18}]
        set high [expr {$y + 0.18}]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] old_low old_high
            set low  [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set spans $key [list $low $high]
    }
    dict for {net shape} $pins {
        lassign $shape layer x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        dict for {key span} $spans {
            lassign $key span_net x
            if {$span_net eq $net && abs($x - $centre) < 0.01} {
                lassign $span low high
                dict set spans $key [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
            }
        }
    }

    set shapes {}
    dict for {key span} $spans {
        lassign $key net x
        lassign $span low high
        rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
        lappend shapes [list $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
    }
    dict for {net shape} $pins {
        lappend shapes [list $net {*}[lrange $shape 1 end]]
    }

    foreach a $shapes {
        foreach b $shapes {
            lassign $a net_a ax1 ay1 ax2 ay2
            lassign $b net_b bx1 by1 bx2 by2
            if {$net_a eq $net_b} continue
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
            set gap [expr {hypot($dx, $dy)}]
            set need 0.14
            if {[dict exists $pins $net_a] && [lrange [dict get $pins $net_a] 1 end] eq [lrange $a 1 end]} {
                set need $pin_clear
            }
            if {$gap < $need - 1e-6} {
                error "metal2 of $net_a and $net_b [format %.3f $gap] um apart"
            }
        }
    }
}

proc row_cells::begin {cell} {
    variable vias
    variable pins
    variable tracks
    load $cell -force

    # a second call redraws from empty
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set vias {}
    set pins [dict create]
    set tracks [dict create]
}

proc row_cells::finish {cell width height} {
    variable pins
    draw_tracks
    select clear
    return [list width [snap $width] height [snap $height] pins $pins]
}

# -----------------------------------------------------------------------------
# Retiming latch
# -----------------------------------------------------------------------------

proc row_cells::draw_latch {} {
    variable site_w
    variable pitch
    variable edge
    variable core_gap
    variable gate_pin_x
    variable driver_edge
    variable tracks
    set cell dalsteer_latch
    begin $cell
    set w $site_w

    # Gate tracks from the left edge, drain tracks from the right edge. Both
    # sets mirror each other about the centre line, so GP and GN sit at
    # mirrored places. The local nodes of the series stacks share one column
    # at different heights, and so do VSS and VDD. GP and GN each run between
    # M and MB, which swing in opposite directions. With CK beside GP, the
    # extraction gave GP 1.8 fF to CK and GN none. Q runs between CK and CKB,
    # so their kicks cancel on it. The innermost drain track faces CKB and
    # holds DB, which is still at the clock edge. With QB there, QB took
    # 2.7 fF from CKB and the 0 to 255 crossings came 21 ps before the 255
    # to 0 ones.
    set left  {QB M GP MB D DB CK Q CKB}
    set right {Q MB GN M supply QB local DB}
    set core_x [expr {$edge + ([llength $left] - 1) * $pitch + $core_gap}]
    foreach net $left index [lsearch -all $left *] {
        dict lappend tracks $net [expr {$edge + $index * $pitch}]
    }
    foreach net $right index [lsearch -all $right *] {
        set x [expr {$w - $edge - $index * $pitch}]
        if {$net eq "local"} {
            foreach local {TM TSA TSB HM HSA HSB} { dict lappend tracks $local $x }
        } elseif {$net eq "supply"} {
            dict lappend tracks VSS $x
            dict lappend tracks VDD $x
        } else {
            dict lappend tracks $net $x
        }
    }
    if {abs([track_of GP] - $gate_pin_x) > 1e-6} {
        error "GP track at [track_of GP], the switch cells expect $gate_pin_x"
    }

    # Driver pairs, GP device on the left and GN device mirrored on the
    # right. Each P driver is two fingers in two slots.
    set d $driver_edge
    set e [expr {$w - $d}]
    set n_drivers [list [list \
        [list XGPN   nfet_01v8 1.5 0.15 90  $d QB VSS GP] \
        [list XGNN   nfet_01v8 1.5 0.15 270 $e Q  VSS GN]]]
    set p_drivers {}
    foreach i {1 2} {
        lappend p_drivers [list \
            [list XGPP_$i pfet_01v8 1.5 0.15 90  $d QB VDD GP] \
            [list XGNP_$i pfet_01v8 1.5 0.15 270 $e Q  VDD GN]]
    }

    # name type w l gate lower upper
    set n_devices {
        {XSKN1 nfet_01v8     0.42 0.3  QB  VSS Q}
        {XSKN2 nfet_01v8     0.42 0.3  Q   VSS QB}
        {XSDNB nfet_01v8     0.5  0.15 CKB Q   Q}
        {XSDNA nfet_01v8     0.5  0.15 CKB QB  QB}
        {XSNTB nfet_01v8     1.5  0.15 CK  TSB Q}
        {XSNB  nfet_01v8     1.5  0.15 MB  VSS TSB}
        {XSNTA nfet_01v8     1.5  0.15 CK  TSA QB}
        {XSNA  nfet_01v8     1.5  0.15 M   VSS TSA}
        {XMKN1 nfet_01v8     0.42 0.3  MB  VSS M}
        {XMKN2 nfet_01v8     0.42 0.3  M   VSS MB}
        {XMNT  nfet_01v8     0.5  0.15 CKB VSS TM}
        {XMNA  nfet_01v8     0.42 0.15 D   TM  MB}
        {XMNB  nfet_01v8     0.42 0.15 DB  TM  M}
        {XDN   nfet_01v8     0.42 0.15 D   VSS DB}
    }
    set p_devices {
        {XSKP1 pfet_01v8_hvt 0.42 0.3  QB  VDD Q}
        {XSKP2 pfet_01v8_hvt 0.42 0.3  Q   VDD QB}
        {XSDPB pfet_01v8     0.5  0.15 CK  Q   Q}
        {XSDPA pfet_01v8     0.5  0.15 CK  QB  QB}
        {XSPTB pfet_01v8     1.5  0.15 CKB HSB Q}
        {XSPB  pfet_01v8     1.5  0.15 MB  VDD HSB}
        {XSPTA pfet_01v8     1.5  0.15 CKB HSA QB}
        {XSPA  pfet_01v8     1.5  0.15 M   VDD HSA}
        {XMKP1 pfet_01v8_hvt 0.42 0.3  MB  VDD M}
        {XMKP2 pfet_01v8_hvt 0.42 0.3  M   VDD MB}
        {XMPT  pfet_01v8     0.5  0.15 CK  VDD HM}
        {XMPA  pfet_01v8     0.5  0.15 D   HM  MB}
        {XMPB  pfet_01v8     0.5  0.15 DB  HM  M}
        {XDP   pfet_01v8     0.84 0.15 D   VDD DB}
    }

    set h [column $w [concat $n_drivers [slots $n_devices $core_x]] \
                     [concat $p_drivers [slots $p_devices $core_x]] {DB MB M QB Q}]

    # ports in the schematic's order
    set top [expr {$h - 0.5}]
    pin_at VDD [track_of VDD] $top
    pin_at VSS [track_of VSS] 0
    pin_at D   [track_of D]   $top
    pin_at CK  [track_of CK]  $top
    pin_at CKB [track_of CKB] $top
    pin_at GP  [track_of GP]  0
    pin_at GN  [track_of GN]  0

    return [finish $cell $w $h]
}

# -----------------------------------------------------------------------------
# Steering pairs
# -----------------------------------------------------------------------------

# Each steering device is two fingers (source, drain, source) with the gate
# contacts on top. Dummies sit outside the pair, where their strips can run
# down to the VSS rail past the common-source bus.
proc row_cells::draw_switch {cell width dummy} {
    variable site_w
    variable switch_l
    variable switch_x
    variable switch_top
    variable switch_h
    variable dummy_x
    variable drain_depth
    variable gate_pin_x
    variable contact_offset
    variable centre_offset
    begin $cell
    set w $site_w
    set l $switch_l
    set finger [expr {$width / 2.0}]
    set step [expr {$l + 0.29}]
    set centre [dict get $centre_offset n]
    set gate_y [expr {$switch_top + [dict get $contact_offset n]}]
    set bottom [expr {$switch_top - $finger}]
    set bus_low 0.6
    set bus_high 0.9
    set drains [dict create]

    # VSS rail and substrate tie
    rect metal1 0 0 $w 0.4
    ptap 0.3 [expr {$w - 0.3}] 0.22

    foreach side {-1 1} net {OP ON} gate {GP GN} {
        set x [expr {$side < 0 ? $switch_x : $w - $switch_x}]
        place [expr {$side < 0 ? "XMP" : "XMN"}] nfet_01v8_lvt $finger $l 2 180 \
            $x [expr {$switch_top + $centre - $finger / 2.0}]
        set gate_x1 [expr {$x - $step / 2.0 - 0.23}]
        set gate_x2 [expr {$x + $step / 2.0 + 0.23}]

        # sources down to the bus, drain up to its pin
        foreach strip [list [expr {$x - $step}] [expr {$x + $step}]] {
            rect metal1 [expr {$strip - 0.13}] $bus_low [expr {$strip + 0.13}] $bottom
        }
        set drain_y [expr {$switch_top - $drain_depth}]
        via $net $x $drain_y
        dict set drains $net [list $x [expr {$drain_y - 0.25}]]

        if {$dummy > 0} {
            set dx [expr {$side < 0 ? $dummy_x : $w - $dummy_x}]
            place [expr {$side < 0 ? "XDP" : "XDN"}] nfet_01v8_lvt $dummy $l 1 180 \
                $dx [expr {$switch_top + $centre - $dummy / 2.0}]
            foreach strip [list [expr {$dx - $l / 2.0 - 0.145}] [expr {$dx + $l / 2.0 + 0.145}]] {
                rect metal1 [expr {$strip - 0.13}] 0.2 [expr {$strip + 0.13}] \
                            [expr {$switch_top - $dummy}]
            }
            set gate_x1 [expr {min($gate_x1, $dx - 0.23)}]
            set gate_x2 [expr {max($gate_x2, $dx + 0.23)}]
        }

        # gate bar up to the pin at the top edge
        set gx [expr {$side < 0 ? $gate_pin_x : $w - $gate_pin_x}]
        set gate_x1 [expr {min($gate_x1, $gx - 0.18)}]
        set gate_x2 [expr {max($gate_x2, $gx + 0.18)}]
        rect metal1 $gate_x1 [expr {$gate_y - 0.13}] $gate_x2 [expr {$gate_y + 0.13}]
        via $gate $gx $gate_y
    }

    # common source bus down to S
    set x1 [expr {$switch_x - $step - 0.13}]
    rect metal1 $x1 $bus_low [expr {$w - $x1}] $bus_high
    via S [expr {$w / 2.0}] [expr {($bus_low + $bus_high) / 2.0}]
    via VSS 0.55 0.22

    # ports in the schematic's order
    pin_at VSS 0.55 0
    pin_at GP $gate_pin_x [expr {$switch_h - 0.5}]
    pin_at GN [expr {$w - $gate_pin_x}] [expr {$switch_h - 0.5}]
    pin_at S  [expr {$w / 2.0}] 0
    pin_at OP {*}[dict get $drains OP]
    pin_at ON {*}[dict get $drains ON]
    return [finish $cell $w $switch_h]
}

# -----------------------------------------------------------------------------
# Clock driver
# -----------------------------------------------------------------------------

proc row_cells::draw_clock {} {
    variable pitch
    variable edge
    variable clock_finger
    variable core_gap
    variable tracks
    set cell dalsteer_clock
    begin $cell

    set left {CLK A1 SLEEP A2 B1}
    set core [expr {$edge + ([llength $left] - 1) * $pitch + $core_gap}]
    set w [expr {$core + $clock_finger + 0.45}]
    set right {CK local CKB A1 supply A2 B1}
    foreach net $left index [lsearch -all $left *] {
        dict lappend tracks $net [expr {$edge + $index * $pitch}]
    }
    foreach net $right index [lsearch -all $right *] {
        set x [expr {$core + 0.18 + $index * $pitch}]
        if {$net eq "local"} {
            foreach local {NA1 NB1} { dict lappend tracks $local $x }
        } elseif {$net eq "supply"} {
            dict lappend tracks VSS $x
            dict lappend tracks VDD $x
        } else {
            dict lappend tracks $net $x
        }
    }

    # name type w l gate lower upper
    set n_devices {
        {XA1S nfet_01v8 0.42 0.15 SLEEP VSS A1}
        {XA1N nfet_01v8 1.7  0.15 CLK   VSS A1}
        {XB1S nfet_01v8 0.42 0.15 SLEEP VSS B1}
        {XB1N nfet_01v8 2.8  0.15 CLK   VSS B1}
        {XX1N nfet_01v8 1.2  0.15 A2    VSS B1}
        {XX2N nfet_01v8 1.2  0.15 B1    VSS A2}
        {XA2N nfet_01v8 4.0  0.15 A1    VSS A2}
        {XA3N nfet_01v8 10.0 0.15 A2    VSS CK}
        {XB2N nfet_01v8 10.0 0.15 B1    VSS CKB}
    }
    set p_devices {
        {XX1P pfet_01v8 3.0  0.15 A2    VDD B1}
        {XX2P pfet_01v8 3.0  0.15 B1    VDD A2}
        {XA1Q pfet_01v8 8.5  0.15 SLEEP VDD NA1}
        {XA1P pfet_01v8 8.5  0.15 CLK   NA1 A1}
        {XB1Q pfet_01v8 14.0 0.15 SLEEP VDD NB1}
        {XB1P pfet_01v8 14.0 0.15 CLK   NB1 B1}
        {XA2P pfet_01v8 10.0 0.15 A1    VDD A2}
        {XA3P pfet_01v8 24.0 0.15 A2    VDD CK}
        {XB2P pfet_01v8 24.0 0.15 B1    VDD CKB}
    }

    set h [column $w [slots $n_devices $core $clock_finger] \
                     [slots $p_devices $core $clock_finger] {A1 A2 B1}]

    set top [expr {$h - 0.5}]
    pin_at VDD   [track_of VDD]   $top
    pin_at VSS   [track_of VSS]   0
    pin_at CLK   [track_of CLK]   $top
    pin_at SLEEP [track_of SLEEP] $top
    pin_at CK    [track_of CK]    $top
    pin_at CKB   [track_of CKB]   $top

    return [finish $cell $w $h]
}

# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

proc row_cells::draw_all {} {
    set caller [lindex [cellname list window] 0]
    set result [dict create]
    dict set result dalsteer_latch   [draw_latch]
    dict set result dalsteer_switch8 [draw_switch dalsteer_switch8 10.0 0]
    dict set result dalsteer_switch4 [draw_switch dalsteer_switch4 5.0 2.0]
    dict set result dalsteer_switch2 [draw_switch dalsteer_switch2 2.5 3.0]
    dict set result dalsteer_switch1 [draw_switch dalsteer_switch1 1.25 3.5]
    dict set result dalsteer_clock   [draw_clock]
    if {$caller ne ""} {
        load $caller
    }
    return $result
}
