# =============================================================================
# bias_gates.tcl -- logic gates of the bias as devices
# =============================================================================
#
# Sourced by the bias's netlist generator and its drawing, each of which
# defines fet: the one writes a netlist line, the other places a device.

# inverter: out in, n and p widths, one length
proc inverter {name out in wn wp {length 0.15}} {
    fet ${name}N $out $in VSS n $wn $length
    fet ${name}P $out $in VDD p $wp $length
}

# two-input NAND: out a b; its series node is N and the name's suffix
proc nand {name suffix out a b} {
    fet ${name}N1 $out     $a N$suffix n 1 0.15
    fet ${name}N2 N$suffix $b VSS      n 1 0.15
    fet ${name}P1 $out     $a VDD      p 1 0.15
    fet ${name}P2 $out     $b VDD      p 1 0.15
}

# two-input NOR: out a b; its series node is P and the name's suffix
proc nor {name suffix out a b} {
    fet ${name}N1 $out     $a VSS      n 1 0.15
    fet ${name}N2 $out     $b VSS      n 1 0.15
    fet ${name}P1 P$suffix $a VDD      p 2 0.15
    fet ${name}P2 $out     $b P$suffix p 2 0.15
}

# A gate switch: out follows in through a transmission gate while on is high
# (off its inverse), and is held at VDD while on is low.
proc gate_switch {name out in on off width} {
    fet ${name}N $out $on  $in n $width 0.15
    fet ${name}P $out $off $in p $width 0.35
    fet ${name}U $out $on  VDD p 1 0.15
}

# Gain decoder: ON1 to ON3 enable the gain groups of GAIN0 to GAIN2 while
# awake, AON1 to AON3 their aid copies while AIDD2 is high. OFF and AOFF are
# their inverses. The script between runs before each group.
proc gain_decoder {{between {}}} {
    foreach group {1 2 3} bit {0 1 2} {
        uplevel #0 $between
        nand     XDG$group DG$group OFF$group GAIN$bit SLEEPB
        inverter XIG$group ON$group OFF$group 1 1
        nand     XDA$group DA$group AOFF$group GAIN$bit AIDD2
        inverter XIA$group AON$group AOFF$group 1 1
    }
}
