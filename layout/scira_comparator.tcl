# Comparator layout

# The helpers live in their own namespace and the drawing runs inside a
# procedure, so the core's script can source this leaf and the switch's
# leaf side by side.
namespace eval comparator {

# Every coordinate below is in microns, drawn with snap internal so that
# half-lambda positions stay exact. x is measured from the cell's vertical
# axis (AXIS), y from the bottom edge.
snap internal
variable AXIS 10.2

# Metal 2 runs horizontally and metal 3 vertically, except for short jogs.

proc fmt {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    variable AXIS
    box values [fmt [expr {$AXIS + min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {$AXIS + max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a rectangle and its mirror image about the axis
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc trunk {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.4
}

# Pads are 0.26 across and 0.32 along the given direction (v or h)
proc pad {layer x y dir} {
    if {$dir eq "v"} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

proc via1 {x y {m1dir v} {m2dir v}} {
    pad metal1 $x $y $m1dir
    pad metal2 $x $y $m2dir
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y {m1dir v}} {
    via1 $x $y $m1dir
    via2 $x $y
}

# Widen an unused gate pad of the kit to the metal 1 minimum area,
# growing it away from the device (dir 1 above, -1 below)
proc padfill {x y dir} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115 * $dir}] [expr {$x + 0.145}] [expr {$y + 0.215 * $dir}]
}

# Fill metal 2 between neighbouring pads on one track, which would
# otherwise leave a notch narrower than the spacing rule
proc join2 {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Via onto a source or drain strip that carries local interconnect only
proc strap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

proc mstrap {x y} {
    strap $x $y
    strap [expr {-$x}] $y
}

proc mvia1 {x y {m1dir v} {m2dir v}} {
    via1 $x $y $m1dir $m2dir
    via1 [expr {-$x}] $y $m1dir $m2dir
}

# Place a kit device with the centre of its gates on (x, y); flip mirrors
# it left to right. The kit centres the cell on its bounding box, which
# moves the gates off the origin when a gate contact is left out, so the
# gate area is measured inside the device cell.
proc device {name type w l nf x y {flip 0} {options {}}} {
    variable AXIS
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 {*}$options
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] llx lly urx ury
    select area nfet,nfetlvt,pfet,pfetlvt
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    set gx [expr {($gx1 + $gx2) * 0.0025}]
    set gy [expr {($gy1 + $gy2) * 0.0025}]
    load scira_comparator
    select cell $name
    if {$flip} {
        sideways
        select cell $name
        set left [expr {$x + $gx - $urx * 0.005}]
    } else {
        set left [expr {$x + $llx * 0.005 - $gx}]
    }
    move to [fmt [expr {$AXIS + $left}]] [fmt [expr {$y + $lly * 0.005 - $gy}]]
    select clear
}

# Place a device left of the axis and its mirror image right of it
proc pair {left right type w l nf x y {options {}}} {
    device $left $type $w $l $nf $x $y 0 $options
    device $right $type $w $l $nf [expr {-$x}] $y 1 $options
}

# Tap ring of the given outer box; sides without metal 1 carry local interconnect only
proc ring {tap contact x1 y1 x2 y2 metalsides} {
    set t 0.41
    set sides [dict create \
        s [list $x1 $y1 $x2 [expr {$y1 + $t}]] \
        n [list $x1 [expr {$y2 - $t}] $x2 $y2] \
        w [list $x1 $y1 [expr {$x1 + $t}] $y2] \
        e [list [expr {$x2 - $t}] $y1 $x2 $y2]]
    dict for {side corners} $sides {
        rect $tap {*}$corners
        rect locali {*}$corners
    }
    set cuts [dict create \
        s [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]] \
        n [list [expr {$x1 + 0.12}] [expr {$y2 - 0.29}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]] \
        w [list [expr {$x1 + 0.12}] [expr {$y1 + 0.58}] [expr {$x1 + 0.29}] [expr {$y2 - 0.58}]] \
        e [list [expr {$x2 - 0.29}] [expr {$y1 + 0.58}] [expr {$x2 - 0.12}] [expr {$y2 - 0.58}]]]
    dict for {side corners} $cuts {
        rect $contact {*}$corners
    }
    foreach side $metalsides {
        rect metal1 {*}[dict get $sides $side]
        rect mcon {*}[dict get $cuts $side]
    }
}

# Join the two fingers of a pair piece above and below the diffusion
# with poly. The kit contacts alternate fingers at these lengths, so
# each finger would otherwise reach only one of the pads.
proc polybars {x y halfw left right gap padtop} {
    rect poly [expr {$x + $left}] [expr {$y + $halfw + $gap}] [expr {$x + $right}] [expr {$y + $padtop}]
    rect poly [expr {$x - $right}] [expr {$y - $halfw - $gap}] [expr {$x - $left}] [expr {$y - $padtop}]
}

# Shield a line of the input pair with VDDA on metal 1
proc shield {y} {
    variable ringinner
    hwire metal1 $y [expr {-$ringinner - 0.05}] [expr {$ringinner + 0.05}]
}

# One common-centroid row of an input pair. It holds dummy, A, B, B, A,
# dummy (or B, A, A, B) at a pitch of 1.7 um, with the tail track on the
# centre line, the positive drain track above it and the negative one
# below it. A gates reach the INP line above the row and B gates the INN
# line below. The active pieces keep their source and drain strips on
# local interconnect, with metal 1 only under the vias: the kit's
# full-height metal 1 strips put 5.5 fF between each drain and the tail.
proc pairrow {y pieces nf l first dptrunk dntrunk} {
    variable ringinner
    lassign $pieces a1 a2 b1 b2 d1 d2
    if {$first eq "A"} {
        set xa -2.55
        set xb -0.85
    } else {
        set xa -0.85
        set xb -2.55
    }
    pair $a1 $a2 pfet_01v8 3 $l $nf $xa $y {viasrc 0 viadrn 0}
    pair $b1 $b2 pfet_01v8 3 $l $nf $xb $y {viasrc 0 viadrn 0}
    pair $d1 $d2 pfet_01v8 3 $l $nf -4.25 $y

    if {$nf == 2} {
        # Unflipped two-finger pieces carry their top pad on the right
        # finger. The kit keeps the finger pitch at 0.48 for any length, so
        # only the bars' ends over the fingers follow the length.
        set edge [expr {0.24 + $l / 2.0}]
        foreach x {-4.25 -2.55 -0.85} {
            polybars $x $y 1.5 -$edge 0.405 0.1 1.985
            polybars [expr {-$x}] $y 1.5 -0.405 $edge 0.1 1.985
        }
        set tailstrips [list [expr {$xa - 0.48}] [expr {$xa + 0.48}] [expr {$xb - 0.48}] [expr {$xb + 0.48}]]
        set topA [expr {$xa + 0.24}]
        set bottomA [expr {$xa - 0.24}]
        set topB [expr {$xb + 0.24}]
        set bottomB [expr {$xb - 0.24}]
        set drainA $xa
        set drainB $xb
        set dummy [list -4.845 -3.655]
        set centre 0.37
    } else {
        # Single-finger pieces: the two drains face each other and each
        # sees one tail strip
        set tailstrips [list [expr {$xa - 0.22}] [expr {$xb + 0.22}]]
        set topA $xa
        set bottomA $xa
        set topB $xb
        set bottomB $xb
        set drainA [expr {$xa + 0.22}]
        set drainB [expr {$xb - 0.22}]
        set dummy [list -4.595 -3.905]
        set centre 0.63
    }

    # Tail on the centre line
    foreach x $tailstrips {
        mstrap $x $y
    }
    hwire metal2 $y -3.03 3.03
    join2 $y -$centre $centre
    via2 0 $y

    # Drains
    set ydp [expr {$y + 0.6}]
    set ydn [expr {$y - 0.6}]
    mstrap $drainA $ydp
    mstrap $drainB $ydn
    hwire metal2 $ydp -$dptrunk $dptrunk
    hwire metal2 $ydn -$dntrunk $dntrunk
    via2 -$dptrunk $ydp
    via2 $dntrunk $ydn

    # Gate lines with their stacks onto the input trunks
    set yinp [expr {$y + 2.3}]
    set yinn [expr {$y - 2.3}]
    mrect metal1 [expr {$topA - 0.1}] [expr {$y + 1.8}] [expr {$topA + 0.1}] $yinp
    mrect metal1 [expr {$bottomB - 0.1}] [expr {$y - 1.8}] [expr {$bottomB + 0.1}] $yinn
    hwire metal1 $yinp -6.2 6.2 0.14
    hwire metal1 $yinn -6.2 6.2 0.14
    stack -6.2 $yinp h
    stack 6.2 $yinn h

    # Unused pads
    padfill $bottomA [expr {$y - 1.82}] -1
    padfill [expr {-$bottomA}] [expr {$y - 1.82}] -1
    padfill $topB [expr {$y + 1.82}] 1
    padfill [expr {-$topB}] [expr {$y + 1.82}] 1

    # Dummies: every terminal on VDDA through the ring
    mrect metal1 [lindex $dummy 0] [expr {$y - 1.935}] [lindex $dummy 1] [expr {$y + 1.935}]
    mrect metal1 [expr {-$ringinner - 0.05}] [expr {$y - 0.2}] -4.25 [expr {$y + 0.2}]
}

# Inner strip (toward the axis) and outer strip of a logic slot; on the
# axis the right strip counts as inner
proc inner {x} {
    return [expr {$x <= 0 ? $x + 0.22 : $x - 0.22}]
}

proc outer {x} {
    return [expr {$x <= 0 ? $x - 0.22 : $x + 0.22}]
}

# Via onto the output column of a logic slot
proc outvia {slot y} {
    variable outputColumn
    via1 [dict get $outputColumn $slot] $y
}

proc bottompin {x} {
    via2 $x 0.3
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
}

proc pin {name layer x1 y1 x2 y2} {
    variable AXIS
    box values [fmt [expr {$AXIS + $x1}]] [fmt $y1] [fmt [expr {$AXIS + $x2}]] [fmt $y2]
    label $name c $layer
    port make
}

}

proc comparator::draw {} {
    variable AXIS
    variable ringside
    variable ringinner
    variable outputColumn

    # Start from an empty cell even if an older copy was loaded from disk
    load scira_comparator -silent
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0

    # Row heights
    set yGP 1.7
    set yGN [expr {$yGP + 5.95}]
    set yLN [expr {$yGN + 3.1}]
    set yNtop [expr {$yLN + 3.61}]
    set yPbottom [expr {$yNtop + 0.2}]
    set yLP [expr {$yPbottom + 4.35}]
    set yB [expr {$yLP + 6.1}]
    set yA [expr {$yB + 5.8}]
    set tailWidth10 1.5
    set yT10 [expr {$yA + 3.0 + $tailWidth10 / 2.0}]
    set yGate10 [expr {$yT10 + $tailWidth10 / 2.0 + 0.37}]
    set yR8 [expr {$yGate10 + 3.6}]
    set yT8 [expr {$yR8 + 3.9}]
    set yTop [expr {$yT8 + 1.19}]

    # Logic tracks between the NMOS and PMOS logic rows
    set trackOUTP [expr {$yGP + 1.35}]
    set trackOUTN [expr {$yGP + 1.85}]
    set trackSELB [expr {$yGP + 2.35}]
    set trackSEL [expr {$yGP + 2.85}]
    set trackCLK [expr {$yGP + 3.35}]
    set trackLATCH [expr {$yGP + 3.85}]
    set trackLOCAL [expr {$yGP + 4.35}]

    set ringx 10.02
    set ringside [expr {$ringx - 0.205}]
    set ringinner [expr {$ringx - 0.41}]

    # Every net that pairs with another (INP and INN, dp10 and dn10, ap and
    # an, SEL8 and sel8b) is drawn as exact mirror images, including the
    # parts that only one of them needs, because a fraction of a femtofarad
    # of unmatched coupling is already a noticeable offset at 0.5 mV.
    # gate10 and gate8 switch on one side only, so each runs up both sides.

    # ---------------------------------------------------------------------------
    # Wells and guard rings

    # Draw the input and latch PMOS well with its VDDA ring
    rect nwell -$AXIS $yPbottom $AXIS $yTop
    ring nsd nsc -$ringx [expr {$yPbottom + 0.18}] $ringx [expr {$yTop - 0.18}] {s n w e}

    # Draw the logic PMOS well; its top side stays on local interconnect so
    # that the logic's metal 1 can cross it
    set yP2top [expr {$yGP + 1.71}]
    rect nwell -$AXIS 0 $AXIS [expr {$yP2top + 0.18}]
    ring nsd nsc -$ringx 0.18 $ringx $yP2top {s w e}

    # Draw the VSS ring around all NMOS; its bottom side is crossed the same way
    set yNbottom [expr {$yP2top + 0.18 + 0.21}]
    ring psd psc -$ringx $yNbottom $ringx $yNtop {n w e}

    # ---------------------------------------------------------------------------
    # ---------------------------------------------------------------------------
    # Tail of the 8-bit pair

    # MT8 sits on the axis with its source strapped straight up to the ring
    device XMT8 pfet_01v8_lvt 0.5 0.5 1 0 $yT8 0 {topc 0}
    rect metal1 -0.51 [expr {$yT8 + 0.1}] -0.28 [expr {$yTop - 0.18 - 0.2}]
    via1 0.395 $yT8
    join2 $yT8 0 0.395
    via2 0 $yT8
    set yGate8 [expr {$yT8 - 0.62}]
    via1 0 $yGate8 h h
    hwire metal2 $yGate8 -5.0 5.0
    via2 -5.0 $yGate8
    via2 5.0 $yGate8

    # ---------------------------------------------------------------------------
    # 8-bit input pair, one row

    pairrow $yR8 {XMI8P_1 XMI8P_2 XMI8N_1 XMI8N_2 XMD8_1 XMD8_2} 1 0.15 A 8.0 8.0
    trunk 0 [expr {$yR8 - 0.9}] $yT8
    shield [expr {$yR8 + 2.75}]
    shield [expr {$yR8 - 2.75}]
    hwire metal2 [expr {$yR8 + 2.75}] -$ringside $ringside
    mvia1 -$ringside [expr {$yR8 + 2.75}]

    # ---------------------------------------------------------------------------
    # Tail of the 10-bit pair, between shields so that neither input line
    # sees gate10 or tail10 move

    device XMT10 pfet_01v8_lvt $tailWidth10 0.5 1 0 $yT10 0 {botc 0}
    via1 0.395 [expr {$yT10 - 0.3}]
    join2 [expr {$yT10 - 0.3}] 0 0.395
    via2 0 [expr {$yT10 - 0.3}]
    via1 -0.395 [expr {$yT10 + 0.3}]
    hwire metal2 [expr {$yT10 + 0.3}] -$ringside $ringside
    mvia1 -$ringside [expr {$yT10 + 0.3}]
    via1 0 $yGate10 h h
    hwire metal2 $yGate10 -3.4 3.4
    via2 -3.4 $yGate10
    via2 3.4 $yGate10

    # Shield the INN line of the 8-bit row from the gate10 run on metal 2 as well
    hwire metal2 [expr {$yGate10 + 0.6}] -$ringside $ringside
    mvia1 -$ringside [expr {$yGate10 + 0.6}]

    # ---------------------------------------------------------------------------
    # 10-bit input pair, two rows: ABBA over BAAB. Each piece is two 3 um
    # fingers with the drain in the middle, so the drains keep the
    # schematic's diffusion area.

    pairrow $yA {XMI10P_1 XMI10P_2 XMI10N_1 XMI10N_2 XMD10_1 XMD10_2} 2 0.17 A 7.2 7.2
    pairrow $yB {XMI10P_3 XMI10P_4 XMI10N_3 XMI10N_4 XMD10_3 XMD10_4} 2 0.17 B 7.2 7.2
    trunk 0 [expr {$yB - 0.9}] [expr {$yT10 - 0.3}]
    shield [expr {$yA + 2.75}]
    shield [expr {$yB - 2.75}]

    # Input trunks, and pins on the side edges at the same height
    # Input trunks at the minimum metal 3 width, to keep the top plates light
    foreach x {-6.2 6.2} {
        vwire metal3 $x [expr {$yB - 2.3}] [expr {$yR8 + 2.3}] 0.3
    }
    set yPin [expr {($yA + $yB) / 2.0}]
    foreach x {-6.2 6.2} {
        vwire metal3 $x [expr {$yB + 2.3}] [expr {$yA - 2.3}] 0.4
    }
    via2 -6.2 $yPin
    via2 6.2 $yPin
    hwire metal2 $yPin -$AXIS -6.2
    hwire metal2 $yPin 6.2 $AXIS

    # Drain trunks down to the isolation switches
    foreach x {-7.2 7.2} {
        trunk $x $yLN [expr {$yA + 0.6}]
    }
    foreach x {-8.0 8.0} {
        trunk $x $yLN [expr {$yR8 + 0.6}]
    }

    # ---------------------------------------------------------------------------
    # Latch PMOS and isolation switches, mirrored about the axis

    pair XMLPP XMLPN pfet_01v8_lvt 4 0.35 2 -1.6 $yLP {viasrc 0 viadrn 0}
    pair XMS10P XMS10N pfet_01v8_lvt 2 0.35 1 -3.6 $yLP
    pair XMS8P XMS8N pfet_01v8 0.5 0.15 1 -5.2 $yLP

    # Tie each latch device's two top pads and two bottom pads together
    foreach side {1 -1} {
        foreach yy [list [expr {$yLP + 2.32}] [expr {$yLP - 2.32}]] {
            hwire metal1 $yy [expr {$side * 2.075}] [expr {$side * 1.125}] 0.23
        }
    }
    foreach x {-3.6 3.6} { padfill $x [expr {$yLP + 1.32}] 1 }
    foreach x {-5.2 5.2} { padfill $x [expr {$yLP + 0.57}] 1 }

    # xp and xn: latch sources and switch outputs
    foreach x {-4.98 -3.28 -2.24 -0.96} {
        mstrap $x $yLP
    }
    hwire metal2 $yLP -4.98 -0.96
    hwire metal2 $yLP 0.96 4.98
    via2 -4.2 $yLP
    via2 4.2 $yLP
    trunk -4.2 $yLN $yLP
    trunk 4.2 $yLN $yLP

    # Switch inputs from the pair drains
    set yDp10 [expr {$yLP + 0.6}]
    mvia1 -3.92 $yDp10
    hwire metal2 $yDp10 -7.2 -3.92
    hwire metal2 $yDp10 3.92 7.2
    via2 -7.2 $yDp10
    via2 7.2 $yDp10
    mvia1 -5.42 $yLP
    hwire metal2 $yLP -8.0 -5.42
    hwire metal2 $yLP 5.42 8.0
    via2 -8.0 $yLP
    via2 8.0 $yLP

    # Cross-coupled gates, point-symmetric: an reaches the left top pads,
    # ap the right bottom pads
    set yUp [expr {$yLP + 1.5}]
    set yDown [expr {$yLP - 1.5}]
    strap 1.6 $yUp
    hwire metal2 $yUp -1.6 2.4
    vwire metal2 -1.6 $yUp [expr {$yLP + 2.37}]
    via1 -1.6 [expr {$yLP + 2.37}] h h
    via2 2.4 $yUp
    strap -1.6 $yDown
    hwire metal2 $yDown -2.4 1.6
    vwire metal2 1.6 [expr {$yLP - 2.37}] $yDown
    via1 1.6 [expr {$yLP - 2.37}] h h
    via2 -2.4 $yDown

    # The an route above runs close to the 10-bit rows while the ap route
    # below faces only static tracks, so a VDDA track on metal 2 shields it
    set yShieldLP [expr {$yLP + 2.9}]
    hwire metal2 $yShieldLP -$ringside $ringside
    mvia1 -$ringside $yShieldLP

    # Switch gates: SEL8 to the 10-bit switches, sel8b to the 8-bit ones
    set ySelP [expr {$yLP - 2.9}]
    set ySelbP [expr {$yLP - 3.4}]
    mrect metal1 -3.7 $ySelP -3.5 [expr {$yLP - 1.3}]
    mrect metal1 -5.3 $ySelbP -5.1 [expr {$yLP - 0.55}]
    mvia1 -3.6 $ySelP
    mvia1 -5.2 $ySelbP
    hwire metal2 $ySelP -3.6 3.6
    hwire metal2 $ySelbP -5.2 5.2
    via2 -0.8 $ySelP
    via2 0.8 $ySelbP

    # ---------------------------------------------------------------------------
    # Latch NMOS, resets and isolation switches, mirrored about the axis

    pair XMLNP XMLNN nfet_01v8_lvt 1 0.18 2 -1.6 $yLN
    pair XMRAP XMRAN nfet_01v8 0.5 0.15 1 -3.0 $yLN {botc 0}
    pair XMZ10P XMZ10N nfet_01v8_lvt 2 0.18 1 -5.6 $yLN {botc 0}
    pair XMZ8P XMZ8N nfet_01v8 0.5 0.15 1 -7.0 $yLN {botc 0}
    polybars -1.6 $yLN 0.5 -0.33 0.405 0.11 0.94
    polybars 1.6 $yLN 0.5 -0.405 0.33 0.11 0.94
    padfill -1.84 [expr {$yLN - 0.775}] -1
    padfill 1.36 [expr {$yLN + 0.775}] 1

    # Sources down to the VSS rail between the latch and logic rows
    set yRail [expr {$yGN + 1.2}]
    hwire metal1 $yRail [expr {-$ringinner - 0.05}] [expr {$ringinner + 0.05}] 0.4
    foreach x {-1.12 -3.22} {
        mrect metal1 [expr {$x - 0.115}] $yRail [expr {$x + 0.115}] [expr {$yLN - 0.1}]
    }
    # The outer source strip of each latch NMOS steps outward around the
    # bottom gate pad that the kit places on the first finger
    mrect metal1 -2.42 $yRail -2.15 [expr {$yLN - 0.1}]
    mrect metal1 -2.42 [expr {$yLN - 0.3}] -1.965 [expr {$yLN - 0.1}]

    # ap and an, each with its cross-coupled gate, point-symmetric as in the
    # PMOS row: ap runs below the centre line to the right bottom pad, an
    # above it to the left top pad
    set yDown [expr {$yLN - 0.25}]
    set yUp [expr {$yLN + 0.25}]
    via1 -2.78 $yDown
    via1 -1.6 $yDown
    hwire metal2 $yDown -2.78 1.84
    vwire metal2 1.84 [expr {$yLN - 0.775}] $yDown
    via1 1.84 [expr {$yLN - 0.775}] h h
    via2 -2.4 $yDown
    # Both reset drains take their via below the centre line, clear of the
    # resets' gate pads, and step up on metal 2 on both sides
    via1 2.78 $yDown
    mrect metal2 -2.91 [expr {$yDown - 0.2}] -2.2 [expr {$yUp + 0.2}]
    via1 1.6 $yUp
    hwire metal2 $yUp -1.36 2.78
    vwire metal2 -1.36 $yUp [expr {$yLN + 0.775}]
    via1 -1.36 [expr {$yLN + 0.775}] h h
    via2 2.4 $yUp

    # xp and xn, switch inputs
    foreach x {-6.78 -5.365} {
        mvia1 $x $yLN
    }
    hwire metal2 $yLN -6.78 -4.2
    hwire metal2 $yLN 4.2 6.78
    via2 -4.2 $yLN
    via2 4.2 $yLN
    set yDp10N [expr {$yLN + 0.5}]
    mvia1 -5.835 $yDp10N
    hwire metal2 $yDp10N -7.2 -5.835
    hwire metal2 $yDp10N 5.835 7.2
    via2 -7.2 $yDp10N
    via2 7.2 $yDp10N
    mvia1 -7.22 $yLN
    hwire metal2 $yLN -8.0 -7.22
    hwire metal2 $yLN 7.22 8.0
    via2 -8.0 $yLN
    via2 8.0 $yLN

    # Gates up to their tracks: clkb to the resets, sel8b and SEL8 to the switches
    # clkb runs on the top track, clear of the cross-coupling route to the
    # left latch gate below it
    set ySelN [expr {$yLN + 1.8}]
    set ySelbN [expr {$yLN + 2.3}]
    set yClkbN [expr {$yLN + 2.8}]
    foreach {x w ytrack} [list -3.0 0.5 $yClkbN -5.6 2 $ySelbN -7.0 0.5 $ySelN] {
        mrect metal1 [expr {$x - 0.085}] [expr {$yLN + $w / 2.0 + 0.275}] [expr {$x + 0.085}] $ytrack
        mvia1 $x $ytrack
    }
    hwire metal2 $yClkbN -3.0 3.0
    hwire metal2 $ySelbN -5.6 5.6
    hwire metal2 $ySelN -7.0 7.0
    via2 0 $yClkbN
    via2 0.8 $ySelbN
    via2 -0.8 $ySelN

    # ---------------------------------------------------------------------------
    # Logic: NMOS row over PMOS row, each gate stacked in one column.
    # The clock inverter sits on the axis. Left of it: ap buffer, NAND for
    # gate10, OUTN NAND. Right of it: select inverter, an buffer, NAND for
    # gate8, OUTP NAND. Only static nets break the mirror symmetry here.

    set logic {
         0.0 XMCKN 0.5  XMCKP 1.0
         1.2 XMSLN 0.42 XMSLP 0.42
        -2.4 XMBPN 0.84 XMBPP 0.84
         2.4 XMBNN 0.84 XMBNP 0.84
        -4.0 XMG10C 1.5 XMG10A 0.84
        -5.6 XMG10D 1.5 XMG10B 0.84
         4.0 XMG8C 1.0  XMG8A 0.84
         5.6 XMG8D 1.0  XMG8B 0.84
        -7.2 XMQNC 1.5  XMQNA 1.0
        -8.8 XMQND 1.5  XMQNB 1.0
         7.2 XMQPC 1.5  XMQPA 1.0
         8.8 XMQPD 1.5  XMQPB 1.0
    }
    foreach {x nname nw pname pw} $logic {
        set flip [expr {$x > 0}]
        device $nname nfet_01v8 $nw 0.15 1 $x $yGN $flip {topc 0}
        device $pname pfet_01v8 $pw 0.15 1 $x $yGP $flip {botc 0}
        set widthN($x) $nw
        set widthP($x) $pw

        # Gate column from the NMOS bottom pad to the PMOS top pad
        rect metal1 [expr {$x - 0.085}] [expr {$yGP + $pw / 2.0 + 0.32}] \
            [expr {$x + 0.085}] [expr {$yGN - $nw / 2.0 - 0.275}]
    }

    # Output columns from the inner NMOS strip to the inner PMOS strip
    set outputColumn [dict create]
    foreach x {0.0 1.2 -2.4 2.4 -4.0 4.0 -7.2 7.2} {
        set s [inner $x]
        set column [expr {$x <= 0 ? $x + 0.38 : $x - 0.38}]
        dict set outputColumn $x $column
        rect metal1 [expr {$column - 0.08}] [expr {$yGP + $widthP($x) / 2.0 - 0.2}] \
            [expr {$column + 0.08}] [expr {$yGN - $widthN($x) / 2.0 + 0.2}]
        set x1 [expr {min($s - 0.115, $column - 0.08)}]
        set x2 [expr {max($s + 0.115, $column + 0.08)}]
        rect metal1 $x1 [expr {$yGN - $widthN($x) / 2.0}] $x2 [expr {$yGN - $widthN($x) / 2.0 + 0.2}]
        rect metal1 $x1 $yGP $x2 [expr {$yGP + $widthP($x) / 2.0}]
    }

    # Sources: NMOS up to the VSS rail, PMOS down to the VDDA side of the ring
    foreach x {0.0 1.2 -2.4 2.4 -5.6 5.6 -8.8 8.8} {
        set s [outer $x]
        rect metal1 [expr {$s - 0.115}] [expr {$yGN + $widthN($x) / 2.0 - 0.1}] [expr {$s + 0.115}] $yRail
    }
    foreach x {0.0 1.2 -2.4 2.4 -4.0 4.0 -7.2 7.2} {
        set s [outer $x]
        rect metal1 [expr {$s - 0.115}] 0.4 [expr {$s + 0.115}] [expr {$yGP - $widthP($x) / 2.0 + 0.1}]
    }
    foreach x {-5.6 5.6 -8.8 8.8} {
        set s [inner $x]
        rect metal1 [expr {$s - 0.115}] 0.4 [expr {$s + 0.115}] [expr {$yGP - $widthP($x) / 2.0 + 0.1}]
    }

    # Series NMOS of each NAND share a bridge on metal 1
    foreach {a b} {-4.0 -5.6 4.0 5.6 -7.2 -8.8 7.2 8.8} {
        hwire metal1 $yGN [outer $a] [inner $b]
    }

    # Parallel PMOS of each NAND: gate10, gate8, OUTN and OUTP
    foreach {a b} {-4.0 -5.6 4.0 5.6 -7.2 -8.8 7.2 8.8} {
        via1 [inner $a] $yGP
        via1 [outer $b] $yGP
        hwire metal2 $yGP [inner $a] [outer $b]
    }
    join2 $yGP -3.78 -3.4
    via2 -3.4 $yGP
    via2 5.0 $yGP
    via2 -7.2 $yGP
    via2 7.2 $yGP

    # gate10 and gate8 trunks: the far one of each pair ends unconnected.
    # gate8 runs outside the dummies past the single 8-bit row, where a
    # trunk beside the outer pieces would couple to one drain only.
    trunk -3.4 $yGP $yGate10
    trunk 3.4 $yGP $yGate10
    trunk -5.0 $yGP $yGate8
    trunk 5.0 $yGP $yGate8

    # Shield the buffer inputs (ap, an) from the NAND outputs on both
    # logic rows and across the gap, and from the inverters across the gap.
    # The shields are VSS, through the rail or the NMOS ring.
    foreach x {-3.0 3.0} {
        vwire metal1 $x 0.8 $yRail
    }
    foreach x {-1.6 1.6} {
        vwire metal1 $x [expr {$trackOUTP - 0.3}] [expr {$trackLOCAL + 0.45}]
        rect metal1 [expr {$x - 0.145}] [expr {$yNbottom + 0.06}] [expr {$x + 0.145}] [expr {$yNbottom + 0.35}]
        rect mcon [expr {$x - 0.085}] [expr {$yNbottom + 0.12}] [expr {$x + 0.085}] [expr {$yNbottom + 0.29}]
    }

    # Inputs and internal nodes on the tracks between the logic rows

    # CLKC to the clock inverter and both NANDs
    foreach x {-4.0 4.0} {
        via1 $x $trackCLK
    }
    hwire metal2 $trackCLK -4.0 4.0
    stack 0 $trackCLK

    # SEL8 to the select inverter and the gate8 NAND
    via1 1.2 $trackSEL
    via1 5.6 $trackSEL
    hwire metal2 $trackSEL -0.8 5.6
    via2 -0.8 $trackSEL

    # sel8b from the select inverter to the gate10 NAND and up to the switches
    outvia 1.2 $trackSELB
    via1 -5.6 $trackSELB
    hwire metal2 $trackSELB -5.6 0.8
    via2 0.8 $trackSELB

    # SEL8 and sel8b trunks, the same length on both sides
    trunk -0.8 0.3 $ySelP
    trunk 0.8 0.3 $ySelP

    # clkb from the clock inverter up to the resets
    outvia 0.0 $trackLOCAL
    join2 $trackLOCAL 0 [dict get $outputColumn 0.0]
    via2 0 $trackLOCAL
    trunk 0 $trackLOCAL $yClkbN

    # ap and an come straight down onto the buffer inputs
    stack -2.4 $trackLATCH
    stack 2.4 $trackLATCH
    trunk -2.4 $trackLATCH [expr {$yLP + 1.5}]
    trunk 2.4 $trackLATCH [expr {$yLP + 1.5}]

    # rstb and setb from the buffers to the output NANDs
    outvia -2.4 $trackLOCAL
    outvia 2.4 $trackLOCAL
    via1 -7.2 $trackLOCAL
    via1 7.2 $trackLOCAL
    hwire metal2 $trackLOCAL -7.2 [dict get $outputColumn -2.4]
    hwire metal2 $trackLOCAL [dict get $outputColumn 2.4] 7.2

    # SR latch cross-coupling, one track each way
    outvia -7.2 $trackOUTN
    via1 8.8 $trackOUTN
    hwire metal2 $trackOUTN [dict get $outputColumn -7.2] 8.8
    outvia 7.2 $trackOUTP
    via1 -8.8 $trackOUTP
    hwire metal2 $trackOUTP -8.8 [dict get $outputColumn 7.2]

    # ---------------------------------------------------------------------------
    # Supplies

    # Join the VDDA rings on both sides
    foreach x {-9.0 9.0} {
        stack $x 0.385 h
        stack $x [expr {$yPbottom + 0.385}] h
        trunk $x 0.385 [expr {$yPbottom + 0.385}]
    }

    # Bring VSS from the NMOS ring down to the bottom edge
    set yVssTap [expr {$yNbottom + 1.0}]
    stack -$ringside $yVssTap
    trunk -$ringside 0.3 $yVssTap

    # ---------------------------------------------------------------------------
    # Pins: INP and INN on the side edges, the rest on the bottom edge

    bottompin 0
    trunk 0 0.3 $trackCLK
    bottompin -0.8
    bottompin -7.2
    trunk -7.2 0.3 $yGP
    bottompin 7.2
    trunk 7.2 0.3 $yGP
    bottompin -$ringside
    rect metal1 3.0 0 3.8 0.59

    pin INP metal2 -$AXIS [expr {$yPin - 0.1}] [expr {-$AXIS + 0.4}] [expr {$yPin + 0.1}]
    pin INN metal2 [expr {$AXIS - 0.4}] [expr {$yPin - 0.1}] $AXIS [expr {$yPin + 0.1}]
    pin CLKC metal2 -0.2 0 0.2 0.5
    pin SEL8 metal2 -1.0 0 -0.6 0.5
    pin OUTP metal2 7.0 0 7.4 0.5
    pin OUTN metal2 -7.4 0 -7.0 0.5
    pin VDDA metal1 3.0 0 3.8 0.59
    pin VSS metal2 [expr {-$ringside - 0.2}] 0 [expr {-$ringside + 0.2}] 0.5

    select top cell
    save scira_comparator
}

comparator::draw
