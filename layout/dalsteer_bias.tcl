# =============================================================================
# dalsteer_bias.tcl -- draws the gain mirror, sleep and cascode bias in Magic
# =============================================================================
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/dalsteer_bias.tcl
# Run from the project root. Writes build/layout/dalsteer_bias.gds.

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

set row_width   240.0 ;# um, a row wraps beyond this width
set lane        0.6   ;# um, drain and source lanes beside their contact columns
set slot_gap    0.3   ;# um, between the lanes of neighbouring devices
set tap_h       0.17  ;# um, row tap contact strip
set device_y    0.8   ;# um, device boxes above the row's base
set channel_gap 0.8   ;# um, from the highest gate via to the first track
set track_step  0.8   ;# um, metal 3 tracks 0.4 wide
set track_w     0.4
set row_gap     0.6   ;# um, from a channel's last track to the next row
set spine_step  0.8   ;# um, metal 4 spines 0.4 wide, left of the rows
set spine_w     0.4
set cap_gap     1.5   ;# um, between MIM capacitors and around their band

set cell dalsteer_bias
set gds  build/layout/$cell.gds

# unit sizes, shared with the netlist generator
source gen/bias_sizes.tcl

# -----------------------------------------------------------------------------
# Unit tables
# -----------------------------------------------------------------------------

# Rows in their order from the bottom. Every item is one of
#   mos NAME KIND W L NF DRAIN GATE SOURCE
#   pair MOS MOS     two devices whose inner node is joined by a metal 1 strap
#   res NAME L TOP BOTTOM
# Capacitors {NAME NET SIZE ROW} are placed in a band below ROW.
set rows      {}
set row_items [dict create]
set row_well  [dict create]
set caps      {}

proc row {name well} {
    global rows row_items row_well
    lappend rows $name
    dict set row_items $name {}
    dict set row_well $name $well
}

proc put {name item} {
    global row_items
    dict lappend row_items $name $item
}

proc mos {name drain gate source kind width length {nf 1}} {
    list mos $name $kind $width $length $nf $drain $gate $source
}

# logic devices, each in the row of its well
proc fet {name drain gate source kind width length} {
    set well [expr {[string index $kind 0] eq "n" ? "logic_n" : "logic_p"}]
    put $well [mos $name $drain $gate $source $kind $width $length]
}

source gen/bias_gates.tcl

row copies    n
row aid_diode n
row reference n
row logic_n   n
row logic_p   p
row units     p

# mode logic and timer
inverter XSL SLEEPB SLEEP 1 2
fet XTP  TIMER  SLEEPB VDD   p 1 0.15
fet XTS  TIMER  SLEEPB NTS   n 1 0.15
fet XTI  NTS    IREF   VSS   n 1 4
lappend caps {XCT TIMER 18 logic_p}

# The gain change's pull-ups sit beside the timer, which keeps its node short.
foreach bit {0 1 2} {
    fet XCF${bit}A NCF$bit GAIN$bit VDD     p 2 0.15
    fet XCF${bit}B TIMER   GDB$bit  NCF$bit p 2 0.15
    fet XCR${bit}A NCR$bit GB$bit   VDD     p 2 0.15
    fet XCR${bit}B TIMER   GD$bit   NCR$bit p 2 0.15
}

nand     XAN   AN     AIDB   SLEEPB TIMER
inverter XAI   AID    AIDB   1 2
inverter XADA  AIDS1  AID    0.42 0.42 4
lappend caps {XCAD AIDS1 10 logic_p}
nor      XADB  ADB    AIDD   AIDS1 SLEEP
inverter XAD2A AIDS2  AIDD   0.42 0.42 4
nor      XAD2B AD2B   AIDD2  AIDS2 SLEEP
inverter XAD2I AIDD2B AIDD2  1 1

# gain change
foreach bit {0 1 2} {
    inverter XCB$bit GB$bit  GAIN$bit 1 1
    inverter XCS$bit GS$bit  GB$bit   0.42 0.42 8
    lappend caps [list XCC$bit GS$bit 6 logic_p]
    inverter XCD$bit GDB$bit GS$bit   1 1
    inverter XCE$bit GD$bit  GDB$bit  1 1
}

# gain decoder
gain_decoder

# reference mirror
put reference [list res XRIN 1.4 IREF NIN]
for {set k 1} {$k <= 8} {incr k} {
    put reference [list pair [mos XMGI$k NIA$k NIN VSS n $nmos_w $nmos_l] \
                             [mos XMCI$k NIN IREF NIA$k nlvt $ncas_w $ncas_l]]
}
for {set k 1} {$k <= 8} {incr k} {
    put reference [list pair [mos XMGU$k NUA$k NIN VSS n $nmos_w $nmos_l] \
                             [mos XMCU$k NSUM IREF NUA$k nlvt $ncas_w $ncas_l]]
}
put reference [mos XSGS QB SLEEPB NSUM n 8 0.5]

# PMOS gain mirror
put reference [list res XRP 1.6 NGP QB]
for {set k 1} {$k <= 8} {incr k} {
    put units [list pair [mos XMGP$k NPC$k NGP VDD plvt $pmos_w $pmos_l] \
                         [mos XMPC$k NGP QB NPC$k plvt $pcas_w $pcas_l]]
}

# gain units
set unit 0
foreach units $group_units group {0 1 2 3} {
    if {$group == 0} {
        lassign {SLEEPB SLEEP VBN} on off drain
    } else {
        lassign [list ON$group OFF$group NMX$group] on off drain
    }
    gate_switch XSG$group NGG$group NGP $on $off [expr {$pass_w * $units}]
    gate_switch XSC$group NCG$group QB  $on $off [expr {$pass_w * $units}]
    for {set k 0} {$k < $units} {incr k} {
        put units [list pair [mos XMGO$unit NOC$unit NGG$group VDD plvt $pmos_w $pmos_l] \
                             [mos XMOC$unit $drain NCG$group NOC$unit plvt $pcas_w $pcas_l]]
        incr unit
    }
    if {$group > 0} {
        put reference [mos XSX$group VBN ON$group NMX$group nlvt [expr {$cut_w * $units}] 0.15]
    }
}

# recharge aid
set unit 0
foreach units $group_units group {0 1 2 3} {
    if {$group == 0} {
        lassign {AIDD2 AIDD2B} on off
    } else {
        lassign [list AON$group AOFF$group] on off
    }
    gate_switch XSA$group  NGA$group NGP $on $off [expr {$aid_pass_w * $units}]
    gate_switch XSAC$group NCA$group QB  $on $off [expr {$aid_pass_w * $units}]
    for {set k 0} {$k < $units} {incr k} {
        for {set copy 1} {$copy <= $aid_copies} {incr copy} {
            put units [list pair \
                [mos XMGA${unit}_$copy NAC${unit}_$copy NGA$group VDD plvt $pmos_w $pmos_l] \
                [mos XMAC${unit}_$copy NAD NCA$group NAC${unit}_$copy plvt $pcas_w $pcas_l]]
        }
        incr unit
    }
}

# aid diode, its links to VBN first, nearest the logic's AIDD
put aid_diode [mos XSAD1 NADS AIDD NAD  nlvt 8 0.15]
put aid_diode [mos XSAD2 VBN  AIDD NADS nlvt 8 0.15]
for {set k 1} {$k <= $aid_copies * $ref_units} {incr k} {
    put aid_diode [list pair [mos XMAD$k NADM$k NAD VSS n $array_w $array_l] \
                             [mos XMADC$k NAD VCN NADM$k n $arcas_w $arcas_l]]
}

# reference copy and cascode gate
for {set k 1} {$k <= 4} {incr k} {
    put copies [mos XMCOPY$k NCOPY VBN VSS n 6 2.7]
}
for {set k 1} {$k <= 12} {incr k} {
    put copies [mos XMCA$k NCA VBN VSS n 6 2.7]
}
put copies [mos XSCA NCOPY AID NCA n 4 0.15]
fet XSPD NSD SLEEP VDD p 4 0.15
put logic_p [mos XMPD NCOPY NCOPY NSD plvt 8 1 2]
fet XSPO NSO SLEEP VDD p 4 0.15
put logic_p [mos XMPO VCN NCOPY NSO plvt 8 1 2]

for {set k 1} {$k <= 4} {incr k} {
    put copies [mos XMDIODE$k VCN VCN VSS n 0.5 1.6]
}
for {set k 1} {$k <= 12} {incr k} {
    put copies [mos XMDA$k NDA VCN VSS n 0.5 1.6]
}
put copies [mos XSDA VCN AID NDA n 4 0.15]

# sleep pull-downs and decoupling
put copies [mos XPVBN VBN SLEEP VSS n 1 0.5]
put copies [mos XPVCN VCN SLEEP VSS n 1 0.5]
lappend caps {XCVBN VBN 22 copies} {XCVCN VCN 22 copies}

set ports {VDD VSS IREF VBN VCN GAIN2 GAIN1 GAIN0 SLEEP}

# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via 1 with its metal stretched along y, so that it fits a contact column
proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Tap along a row or across it, p+ in the substrate or n+ in the well,
# drawn as the kit's subconn_draw draws a substrate tap
proc tap {well x1 y1 x2 y2} {
    lassign [expr {$well eq "n" ? {psc psd} : {nsc nsd}}] contact implant
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $contact
    pushbox
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {e w} along1 along2
    } else {
        lassign {n s} along1 along2
    }
    box grow $along1 0.08um
    box grow $along2 0.08um
    paint li
    box grow $along1 0.04um
    box grow $along2 0.04um
    box grow [expr {$along1 eq "e" ? "n" : "e"}] 0.12um
    box grow [expr {$along1 eq "e" ? "s" : "w"}] 0.12um
    paint $implant
    popbox
    if {$x2 - $x1 > $y2 - $y1} {
        box values [um [expr {$x1 + 0.1}]] [um $y1] [um [expr {$x2 - 0.1}]] [um $y2]
    } else {
        box values [um $x1] [um [expr {$y1 + 0.1}]] [um $x2] [um [expr {$y2 - 0.1}]]
    }
    sky130::mcon_draw
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

load $cell -force

set models [dict create \
    n    sky130_fd_pr__nfet_01v8 \
    nlvt sky130_fd_pr__nfet_01v8_lvt \
    p    sky130_fd_pr__pfet_01v8 \
    plvt sky130_fd_pr__pfet_01v8_lvt]

# One drawing for each size from the kit's generator, with its box size
set defs [dict create]
proc drawing {key generator args} {
    global defs
    if {[dict exists $defs $key]} {
        return [dict get $defs $key]
    }
    set name proto[dict size $defs]
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    delete
    select clear
    set entry [list $def [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]] \
                   [magic::i2u $x1] [magic::i2u $y1]]
    dict set defs $key $entry
    return $entry
}

proc mos_drawing {kind width length nf} {
    set finger [expr {$width / double($nf)}]
    drawing [list $kind $width $length $nf] [dict get $::models $kind] \
        w $finger l $length nf $nf guard 0
}

# Places a drawing with its box's lower left corner at x, y. Magic puts some
# drawings (the resistor's) up to 0.3 um off the box, by the offset seen
# when the drawing was generated.
proc place {entry name x y} {
    lassign $entry def - - offset_x offset_y
    set x [expr {$x - $offset_x}]
    set y [expr {$y - $offset_y}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def
    identify $name
}

# width of an item's slot
proc item_width {item} {
    global lane slot_gap
    switch [lindex $item 0] {
        mos {
            lassign $item - - - - length nf
            if {$nf == 1} {
                return [expr {$length + 0.29 + 2 * ($lane + 0.13) + $slot_gap}]
            }
            return [expr {2 * ($length + 0.29) + 2 * ($lane + 0.13) + $slot_gap}]
        }
        pair {
            return [expr {[item_width [lindex $item 1]] + [item_width [lindex $item 2]]}]
        }
        res {
            return 3.0
        }
    }
}

# Draws one device centred on x, its box from y up, and returns its stubs
# with the x of its contact columns and the y of its diffusion's ends. A
# stub is {net lane_x from_y ?column_x?}: a jog from the column to the lane,
# and the lane up to the net's track. Contacts are taken at the top of the
# columns, so that the stubs stay short. The column named in skip (left or
# right) is left for a strap. The kit's generator puts the contact columns
# L/2 + 0.145 um off the gate's centre and the gate contacts 0.16 to 0.44 um
# beyond the diffusion.
proc draw_mos {item x y {skip ""}} {
    global lane
    lassign $item - name kind width length nf drain gate source
    set entry [mos_drawing $kind $width $length $nf]
    lassign $entry def box_w box_h
    place $entry $name [expr {$x - $box_w / 2.0}] $y
    set yc     [expr {$y + $box_h / 2.0}]
    set bottom [expr {$yc - $width / double($nf) / 2.0}]
    set top    [expr {$yc + $width / double($nf) / 2.0}]
    set via_y  [expr {$top - min(0.25, $width / double($nf) / 2.0)}]
    set stubs {}

    # gate from the top contact
    if {$nf == 1} {
        set gate_x $x
    } else {
        set gate_x [expr {$x - $length / 2.0 - 0.145}]
        rect metal1 [expr {$x - $length - 0.125}] [expr {$top + 0.205}] \
                    [expr {$x + $length + 0.125}] [expr {$top + 0.435}]
    }
    rect metal1 [expr {$gate_x - 0.13}] [expr {$top + 0.25}] [expr {$gate_x + 0.13}] [expr {$top + 0.6}]
    via1 $gate_x [expr {$top + 0.6}]
    lappend stubs [list $gate $gate_x [expr {$top + 0.6}]]

    # The unused bottom gate contact of a short gate has less than metal 1's
    # minimum area, so its metal is grown downwards.
    if {$nf == 1} {
        rect metal1 [expr {$x - 0.145}] [expr {$bottom - 0.55}] [expr {$x + 0.145}] [expr {$bottom - 0.2}]
    }

    if {$nf == 1} {
        set left  [expr {$x - $length / 2.0 - 0.145}]
        set right [expr {$x + $length / 2.0 + 0.145}]
        if {$skip ne "left"} {
            via1 $left $via_y
            lappend stubs [list $source [expr {$left - $lane}] $via_y $left]
        }
        if {$skip ne "right"} {
            via1 $right $via_y
            lappend stubs [list $drain [expr {$right + $lane}] $via_y $right]
        }
    } else {
        # Two fingers: source on the outer columns, joined at the bottom
        # below the drain's contact in the middle.
        set via_y [expr {$bottom + 0.25}]
        set left  [expr {$x - $length - 0.29}]
        set right [expr {$x + $length + 0.29}]
        via1 $left $via_y
        via1 $right $via_y
        rect metal2 $left [expr {$via_y - 0.13}] $right [expr {$via_y + 0.13}]
        lappend stubs [list $source [expr {$right + $lane}] $via_y $right]
        via1 $x $yc
        lappend stubs [list $drain $x $yc]
    }
    return [list $stubs $left $right $bottom $top]
}

proc draw_res {item x y} {
    global lane
    lassign $item - name length top_net bottom_net
    set entry [drawing [list res $length] sky130_fd_pr__res_high_po_0p35 l $length]
    lassign $entry def box_w box_h
    place $entry $name [expr {$x - $box_w / 2.0}] $y
    set yc [expr {$y + $box_h / 2.0}]
    set upper [expr {$yc + $length / 2.0 + 1.0}]
    set lower [expr {$yc - $length / 2.0 - 1.0}]
    via1 $x $upper
    via1 $x $lower
    return [list [list $top_net $x $upper] [list $bottom_net [expr {$x + 1.2}] $lower $x]]
}

proc item_height {item} {
    switch [lindex $item 0] {
        mos {
            lassign $item - - kind width length nf
            return [lindex [mos_drawing $kind $width $length $nf] 2]
        }
        pair {
            return [expr {max([item_height [lindex $item 1]], [item_height [lindex $item 2]])}]
        }
        res {
            return [lindex [drawing [list res [lindex $item 2]] \
                                sky130_fd_pr__res_high_po_0p35 l [lindex $item 2]] 2]
        }
    }
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# wrap every row at the row width
set lines {}
foreach name $rows {
    set line {}
    set used 1.0
    foreach item [dict get $row_items $name] {
        set width [item_width $item]
        if {$used + $width > $row_width && [llength $line] > 0} {
            lappend lines [list $name [dict get $row_well $name] $line]
            set line {}
            set used 1.0
        }
        lappend line $item
        set used [expr {$used + $width}]
    }
    if {[llength $line] > 0} {
        lappend lines [list $name [dict get $row_well $name] $line]
    }
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# Each capacitor's top plate and bottom plate contact rise on metal 4 to
# their nets' tracks in the first line above their band.
proc cap_band {row base} {
    global caps cap_gap cap_links cap_boxes
    set x 2.0
    set high 0.0
    foreach entry $caps {
        lassign $entry name net size below
        if {$below ne $row} {
            continue
        }
        set drawn [drawing [list cap $size] sky130_fd_pr__cap_mim_m3_1 w $size l $size]
        lassign $drawn def box_w box_h
        place $drawn $name $x [expr {$base + $cap_gap}]
        set xc [expr {$x + $box_w / 2.0}]
        set yc [expr {$base + $cap_gap + $box_h / 2.0}]
        lappend cap_links [list $net [expr {$xc - 0.73}] $yc 0.4] \
                          [list VSS [expr {$xc + $size / 2.0 + 0.67}] $yc 0.4]
        lappend cap_boxes [list $x [expr {$base + $cap_gap}] \
                               [expr {$x + $box_w}] [expr {$base + $cap_gap + $box_h}]]
        set x [expr {$x + $box_w + $cap_gap}]
        set high [expr {max($high, $box_h + 2 * $cap_gap)}]
    }
    return [expr {$base + $high}]
}

# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------

# Draws every line of devices, top-aligned, and collects its stubs; tracks
# come later, once every net's lines are known.
set line_stubs {}
set line_base  {}
set cap_lines  [dict create]
set cap_links  {}
set cap_boxes  {}
set base 0.0
set block_right 0.0
set previous ""
foreach entry $lines {
    lassign $entry row well items
    if {$row ne $previous} {
        set links [llength $cap_links]
        set base [cap_band $row $base]
        foreach link [lrange $cap_links $links end] {
            dict set cap_lines $link [llength $line_stubs]
        }
        set previous $row
    }
    set y [expr {$base + $device_y}]
    set x 1.0
    set stubs {}
    set box_high [tcl::mathfunc::max {*}[lmap item $items {item_height $item}]]
    set high [expr {$box_high + 0.8}]
    set boundaries {1.0}
    foreach item $items {
        set width [item_width $item]
        switch [lindex $item 0] {
            mos {
                set low [expr {$y + $box_high - [item_height $item]}]
                set drawn [draw_mos $item [expr {$x + $width / 2.0}] $low]
                lappend stubs {*}[lindex $drawn 0]
            }
            res {
                set low [expr {$y + $box_high - [item_height $item]}]
                lappend stubs {*}[draw_res $item [expr {$x + $width / 2.0}] $low]
            }
            pair {
                lassign [lrange $item 1 2] first second
                set first_w [item_width $first]
                set a [draw_mos $first [expr {$x + $first_w / 2.0}] \
                           [expr {$y + $box_high - [item_height $first]}] right]
                set b [draw_mos $second [expr {$x + $first_w + [item_width $second] / 2.0}] \
                           [expr {$y + $box_high - [item_height $second]}] left]
                lappend stubs {*}[lindex $a 0] {*}[lindex $b 0]
                set strap_y [expr {(max([lindex $a 3], [lindex $b 3]) + \
                                    min([lindex $a 4], [lindex $b 4])) / 2.0}]
                rect metal1 [expr {[lindex $a 2] - 0.115}] [expr {$strap_y - 0.15}] \
                            [expr {[lindex $b 1] + 0.115}] [expr {$strap_y + 0.15}]
            }
        }
        set x [expr {$x + $width}]
        lappend boundaries $x
    }

    # tap and well
    set tap_y [expr {$base + 0.35}]
    tap $well 0.2 [expr {$tap_y - $tap_h / 2.0}] [expr {$x + 0.4}] [expr {$tap_y + $tap_h / 2.0}]

    # Tall devices get a tap between every two slots as well. Each one's
    # contacts start clear of the row tap's, so that the two cut arrays
    # never overlap, and plain li and metal 1 join them.
    if {$high > 8.0} {
        foreach boundary $boundaries {
            tap $well [expr {$boundary - $tap_h / 2.0}] [expr {$tap_y + 0.45}] \
                      [expr {$boundary + $tap_h / 2.0}] [expr {$y + $high - 1.0}]
            rect [expr {$well eq "n" ? "psd" : "nsd"}] \
                        [expr {$boundary - 0.205}] [expr {$tap_y + $tap_h / 2.0}] \
                        [expr {$boundary + 0.205}] [expr {$tap_y + 0.45}]
            rect li     [expr {$boundary - 0.085}] $tap_y [expr {$boundary + 0.085}] [expr {$tap_y + 0.5}]
            rect metal1 [expr {$boundary - 0.115}] $tap_y [expr {$boundary + 0.115}] [expr {$tap_y + 0.6}]
        }
    }
    via1 0.55 $tap_y
    lappend stubs [list [expr {$well eq "n" ? "VSS" : "VDD"}] 0.55 $tap_y]
    if {$well eq "p"} {
        rect nwell -0.3 [expr {$base - 0.3}] [expr {$x + 1.0}] [expr {$y + $high - 0.3}]
    }

    lappend line_stubs $stubs
    lappend line_base  [expr {$y + $high}]
    set block_right [expr {max($block_right, $x)}]

    # room for this line's tracks
    set nets [lsort -unique [lmap stub $stubs {lindex $stub 0}]]
    set base [expr {$y + $high + $channel_gap + [llength $nets] * $track_step + $row_gap}]
}
set block_top $base

# -----------------------------------------------------------------------------
# Tracks and spines
# -----------------------------------------------------------------------------

# lines that hold each net
set net_lines [dict create]
set index 0
foreach stubs $line_stubs {
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {![dict exists $net_lines $net] || [lindex [dict get $net_lines $net] end] != $index} {
            dict lappend net_lines $net $index
        }
    }
    incr index
}
foreach port $ports {
    if {![dict exists $net_lines $port]} {
        error "port $port reaches no device"
    }
}

# A metal 4 spine joins the lines of every net on several lines. A
# capacitor's net that is no port rises on its link instead, which keeps
# the timer's and the aid delays' nodes short.
set linked [lsort -unique [lmap link $cap_links {lindex $link 0}]]
set spined {}
dict for {net indices} $net_lines {
    if {([llength $indices] > 1 && $net ni $linked) || $net in $ports} {
        lappend spined $net
    }
}

# A capacitor link reaches every line that holds its net, above and below
# its band, or only the nearest one where the net has a spine. In the lines
# next to the band, the linked nets take the tracks nearest to it.
set link_x [dict create]
set near_band [dict create]
foreach link $cap_links {
    lassign $link net x
    set first [dict get $cap_lines $link]
    set lines_of_net [dict get $net_lines $net]
    if {$net in $spined} {
        set landings [lindex $lines_of_net end]
        foreach line $lines_of_net {
            if {$line >= $first} {
                set landings $line
                break
            }
        }
    } else {
        set landings $lines_of_net
    }
    foreach index $landings {
        dict lappend link_x $index,$net $x
        dict set near_band $index,$net [expr {$index < $first ? "top" : "bottom"}]
    }
    dict set link_lines $link $landings
}

# track of every net in every line
set track_y [dict create]
set index 0
foreach stubs $line_stubs top $line_base {
    set order [dict create bottom {} middle {} top {}]
    foreach net [lsort -unique [lmap stub $stubs {lindex $stub 0}]] {
        set side [expr {[dict exists $near_band $index,$net] ? [dict get $near_band $index,$net] : "middle"}]
        dict lappend order $side $net
    }
    set slot 0
    foreach net [concat {*}[dict values $order]] {
        dict set track_y $index,$net [expr {$top + $channel_gap + $slot * $track_step}]
        incr slot
    }
    incr index
}

# metal 4 that a spine must keep clear of: capacitors and their links
set blocked $cap_boxes
foreach link $cap_links {
    lassign $link net x yc wide
    set ys [list $yc]
    foreach index [dict get $link_lines $link] {
        lappend ys [dict get $track_y $index,$net]
    }
    set ys [lsort -real $ys]
    set edges [list [expr {$x - $wide / 2.0}] [expr {[lindex $ys 0] - 0.2}] \
                    [expr {$x + $wide / 2.0}] [expr {[lindex $ys end] + 0.2}]]
    rect metal4 {*}$edges
    lappend blocked $edges
}

proc clear {x1 y1 x2 y2} {
    foreach box $::blocked {
        lassign $box bx1 by1 bx2 by2
        if {$x1 < $bx2 + 0.3 && $x2 > $bx1 - 0.3 && $y1 < $by2 + 0.3 && $y2 > $by1 - 0.3} {
            return 0
        }
    }
    return 1
}

# Ports keep their spines left of the lines, where they are labelled.
# Every other spine stands on one of its own net's lanes, the free one
# nearest the middle of its stubs, so that its tracks stay short; one
# that finds no free lane joins the ports.
set spine_x [dict create]
set left {}
foreach net [lsort $spined] {
    if {$net in $ports} {
        lappend left $net
        continue
    }
    set ys [lmap index [dict get $net_lines $net] {dict get $track_y $index,$net}]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set lanes {}
    foreach stubs $line_stubs {
        foreach stub $stubs {
            if {[lindex $stub 0] eq $net} {
                lappend lanes [lindex $stub 1]
            }
        }
    }
    set lanes  [lsort -real $lanes]
    set middle [lindex $lanes [expr {[llength $lanes] / 2}]]
    set chosen ""
    foreach x [lsort -real -index 1 [lmap lane $lanes {list $lane [expr {abs($lane - $middle)}]}]] {
        set x [lindex $x 0]
        if {[clear [expr {$x - $spine_w / 2.0}] $low [expr {$x + $spine_w / 2.0}] $high]} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        lappend left $net
        continue
    }
    dict set spine_x $net $chosen
    lappend blocked [list [expr {$chosen - $spine_w / 2.0}] $low [expr {$chosen + $spine_w / 2.0}] $high]
}
set k 1
foreach net $left {
    dict set spine_x $net [expr {-$k * $spine_step}]
    incr k
}

# stubs, tracks and spines
set index 0
foreach stubs $line_stubs {
    foreach net [lsort -unique [lmap stub $stubs {lindex $stub 0}]] {
        set y [dict get $track_y $index,$net]
        set xs {}
        foreach stub $stubs {
            lassign $stub name lane_x from_y column_x
            if {$name ne $net} {
                continue
            }
            if {$column_x ne ""} {
                rect metal2 [expr {min($column_x, $lane_x) - 0.13}] [expr {$from_y - 0.13}] \
                            [expr {max($column_x, $lane_x) + 0.13}] [expr {$from_y + 0.13}]
            }
            rect metal2 [expr {$lane_x - 0.13}] [expr {$from_y - 0.13}] \
                        [expr {$lane_x + 0.13}] [expr {$y + 0.19}]
            via via2 $lane_x $y 0.28
            lappend xs $lane_x
        }
        if {[dict exists $link_x $index,$net]} {
            foreach x [dict get $link_x $index,$net] {
                via via3 $x $y 0.32
                lappend xs $x
            }
        }
        if {[dict exists $spine_x $net]} {
            set x [dict get $spine_x $net]
            via via3 $x $y 0.32
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $track_w / 2.0}] \
                    [expr {[lindex $xs end] + 0.3}] [expr {$y + $track_w / 2.0}]
    }
    incr index
}

dict for {net x} $spine_x {
    set ys [lsort -real [lmap index [dict get $net_lines $net] {dict get $track_y $index,$net}]]
    set low  [expr {[lindex $ys 0] - 0.2}]
    set high [expr {max([lindex $ys end] + 0.2, $low + 2.0)}]
    rect metal4 [expr {$x - $spine_w / 2.0}] $low [expr {$x + $spine_w / 2.0}] $high
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach net $ports {
    set x [dict get $spine_x $net]
    set ys [lsort -real [lmap index [dict get $net_lines $net] {dict get $track_y $index,$net}]]
    set y [expr {[lindex $ys 0] + 0.5}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal4
    port make
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

puts "dalsteer_bias: [llength $lines] lines, [format %.1f $block_right] x [format %.1f $block_top] um,\
      [expr {[dict size $spine_x] - [llength $left]}] spines on lanes, [llength $left] at the left: $left"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
