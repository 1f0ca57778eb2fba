# Bootstrapped sampling switch

# Coordinates are in microns, snapped to the 5 nm internal grid (snap
# internal). The cell is drawn with its lower-left corner at (0, 0).
snap internal

# Start from an empty cell even if an older scira_bootstrap.mag is in the folder
cellname create scira_bootstrap
load scira_bootstrap

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device by the centre of its diffusion. The generator centres the
# cell on its bounding box, so a gate contact on one side only moves the
# diffusion off the cell origin (0.155 um for NMOS, 0.18 um for PMOS).
proc device {name model x y orient side args} {
    box values 0 0 0 0
    set shift 0
    if {[string match *cap_mim* $model] || [string match *res_* $model]} {
        magic::gencell sky130::$model $name {*}$args
    } else {
        switch $side {
            top    {set contacts {topc 1 botc 0}}
            bottom {set contacts {topc 0 botc 1}}
            both   {set contacts {topc 1 botc 1}}
        }
        magic::gencell sky130::$model $name {*}$args {*}$contacts guard 0
        if {$side ne "both"} {
            set shift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
            if {$side eq "bottom"} {
                set shift [expr {-$shift}]
            }
        }
    }
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    identify $name
    select clear
}

# Centre contacts on a point. Via1 metal 1 grows along y to fit the vertical
# device strips, metal 2 along x to fit the horizontal tracks.
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw the kit's tap ring on a centreline box; an n+ ring brings its n-well
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "ptap"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
}

# Strap a ring edge with contacts and metal 1
proc strap {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Control block rows, tracks and rails
set nmos_top 18.1
set pmos_bottom 21.85
set vss_rail 16.7
set vss_track 18.85
set t1 19.3
set t2 19.75
set t3 20.2
set t4 20.65
set vdda_track 21.1
set vdda_rail 23.25

# Place the boost capacitor turned half a turn, so that its bottom-plate
# contact strip is on the left and the top plate can leave to the right
device XCB sky130_fd_pr__cap_mim_m3_1 9.0 8.3 180 none w 15.5 l 15.5

# Place the switch group next to the capacitor's right edge. The boosted gate
# and VOUT are kept within a few microns because their capacitance sets the
# distortion and loads the array.
# The generator takes the width of one finger. Metal 1 covers only the top
# half of the VOUT strips and the bottom half of the VIN strips, which halves
# the input-to-output coupling that leaks into the held sample.
device XMSW sky130_fd_pr__nfet_01v8 23.95 3.2 0 both w 4 l 0.15 nf 4 viasrc -50 viadrn +50
device XMIN sky130_fd_pr__nfet_01v8 21.6 3.45 0 top w 0.5 l 0.15
device XMCB sky130_fd_pr__nfet_01v8 19.3 5.0 0 top w 4 l 0.15
device XMGC sky130_fd_pr__nfet_01v8_lvt 24.1 10.2 0 top w 8 l 0.15
device XMTG sky130_fd_pr__pfet_01v8_hvt 22.3 9.5 0 top w 1 l 0.15

# Place the control NMOS in one row, aligned at the top of their diffusion
proc place_nmos {name model x w args} {
    device $name $model $x [expr {$::nmos_top - $w / 2.0}] 0 top w $w l 0.15 {*}$args
}

# Place the PMOS in one row above them, aligned at the bottom
proc place_pmos {name x w {l 0.15}} {
    device $name sky130_fd_pr__pfet_01v8_hvt $x [expr {$::pmos_bottom + $w / 2.0}] 0 bottom w $w l $l
}

# Place the pump switches at the left end, under their capacitors
place_nmos XMCT sky130_fd_pr__nfet_01v8_lvt 1.0 1
place_nmos XMPC sky130_fd_pr__nfet_01v8_lvt 2.3 0.42
place_nmos XMNB1 sky130_fd_pr__nfet_01v8 3.9 0.42
place_nmos XMP1 sky130_fd_pr__nfet_01v8 5.5 0.42
place_nmos XMP2 sky130_fd_pr__nfet_01v8 7.1 0.42
place_nmos XMNB2 sky130_fd_pr__nfet_01v8 8.7 0.42

# Place the logic as one column per gate, ordered so that at most four
# signals share the channel at any point. SI, the filtered SAMPLE, runs on t1.
set columns {
    IP 10.5  XMIPN nfet_01v8     0.5  XMIPP 0.42
    I4 11.8  XMI4N nfet_01v8_lvt 0.5  XMI4P 1
    D1 15.2  XMD1N nfet_01v8     0.42 XMD1P 0.55
    D2 16.5  XMD2N nfet_01v8     0.5  XMD2P 1
    I0 17.8  XMI0N nfet_01v8     0.5  XMI0P 1
    NB 19.1  XMCGN2 nfet_01v8    0.8  XMCGP1 0.8
    NA 20.4  XMCGN1 nfet_01v8    0.5  XMCGP2 0.5
    R  21.7  XMKP nfet_01v8      0.5  XMRP 1
    G  23.0  XMGD nfet_01v8      1    {} 0
    N  24.3  XMGN nfet_01v8      1    {} 0
}
foreach {column x nmos model nmos_width pmos pmos_width} $columns {
    set column_x($column) $x
    place_nmos $nmos sky130_fd_pr__$model $x $nmos_width
    if {$pmos ne ""} {
        place_pmos $pmos $x $pmos_width
    }
}

# Place the long-channel delay gate between the clock inverters and D1
device XMRN sky130_fd_pr__nfet_01v8 13.7 [expr {$nmos_top - 0.21}] 0 top w 0.42 l 1
place_pmos XMRPP 13.7 0.42 1

# Place the pump capacitors above the pump and the delay capacitor above the
# PMOS row. XCP1 is nearest the clock inverters so that the PH1 and PH2
# tracks run side by side for as short a length as possible.
device XCP2 sky130_fd_pr__cap_mim_m3_1 1.35 23.13 270 none w 1.5 l 1.5 wmin 1.5 lmin 1.5
device XCPH sky130_fd_pr__cap_mim_m3_1 4.39 23.13 270 none w 1.5 l 1.5 wmin 1.5 lmin 1.5
device XCP1 sky130_fd_pr__cap_mim_m3_1 7.68 23.38 270 none w 2 l 2
device XCD sky130_fd_pr__cap_mim_m3_1 14.73 23.6 0 none w 3 l 3

# Ring each NMOS group with p+ and each n-well with n+. XMTG has its body on
# CTOP, so it gets a well of its own.
ring ptap 0.25 $vss_rail 25.45 $vss_track
ring ptap 18.2 0.3 25.45 16.2
ring nwell 9.75 $vdda_track 24.05 $vdda_rail
ring nwell 21.4 8.55 23.05 10.8

# VSS rails
rect metal1 18.05 0 25.6 0.45
strap 18.5 0.215 25.15 0.385
strap 25.365 0.6 25.535 15.9
rect metal1 25.305 0 25.595 16.845
strap 0.4 16.615 25.2 16.785
rect metal1 0.34 16.555 25.595 16.845
foreach x {0.25 25.45} {
    mcon $x $vss_track
    via1 $x $vss_track
}
track $vss_track 0.04 25.61

# VDDA rail and track
strap 10.05 23.165 23.75 23.335
strap 9.665 21.4 9.835 22.95
rect metal1 9.605 20.94 9.895 23.395
rect metal1 9.605 23.105 10.05 23.395
foreach x {9.75 24.05} {
    mcon $x $vdda_track
    via1 $x $vdda_track
}
track $vdda_track 1.4 25.0

# Column wiring. The drains jog sideways before they rise, to clear the gate
# contacts.
proc gate_line {x track} {
    rect metal1 [expr {$x - 0.115}] [expr {$::nmos_top + 0.16}] [expr {$x + 0.115}] [expr {$track + 0.16}]
    via1 $x $track
}

proc drain_up {x track} {
    rect metal1 [expr {$x + 0.105}] [expr {$::nmos_top - 0.2}] [expr {$x + 0.715}] $::nmos_top
    rect metal1 [expr {$x + 0.485}] [expr {$::nmos_top - 0.2}] [expr {$x + 0.715}] [expr {$track + 0.16}]
    via1 [expr {$x + 0.6}] $track
}

proc source_up {x track} {
    rect metal1 [expr {$x - 0.715}] [expr {$::nmos_top - 0.2}] [expr {$x - 0.105}] $::nmos_top
    rect metal1 [expr {$x - 0.715}] [expr {$::nmos_top - 0.2}] [expr {$x - 0.485}] [expr {$track + 0.16}]
    via1 [expr {$x - 0.6}] $track
}

proc column {x gate drain {joined 1}} {
    rect metal1 [expr {$x - 0.115}] [expr {$::nmos_top + 0.16}] [expr {$x + 0.115}] [expr {$::pmos_bottom - 0.205}]
    via1 $x $gate
    rect metal1 [expr {$x + 0.105}] $::pmos_bottom [expr {$x + 0.715}] [expr {$::pmos_bottom + 0.2}]
    set bottom [expr {$drain - 0.16}]
    if {$joined} {
        rect metal1 [expr {$x + 0.105}] [expr {$::nmos_top - 0.2}] [expr {$x + 0.715}] $::nmos_top
        set bottom [expr {$::nmos_top - 0.2}]
    }
    rect metal1 [expr {$x + 0.485}] $bottom [expr {$x + 0.715}] [expr {$::pmos_bottom + 0.2}]
    via1 [expr {$x + 0.6}] $drain
}

proc nmos_source {x w} {
    rect metal1 [expr {$x - 0.335}] $::vss_rail [expr {$x - 0.105}] [expr {$::nmos_top - $w + 0.1}]
}

proc pmos_source {x w} {
    rect metal1 [expr {$x - 0.335}] [expr {$::pmos_bottom + $w - 0.1}] [expr {$x - 0.105}] $::vdda_rail
}

# Pump
foreach x {1.0 2.3 3.9 5.5 7.1 8.7} {
    drain_up $x $vdda_track
}
gate_line 1.0 $t1
gate_line 2.3 $vdda_track
gate_line 3.9 $vdda_track
gate_line 5.5 $t2
gate_line 7.1 $t1
gate_line 8.7 $vdda_track
source_up 3.9 $t1
source_up 5.5 $t1
source_up 7.1 $t2
source_up 8.7 $t2

# Logic columns
column $column_x(IP) $t1 $t3
column $column_x(I4) $t3 $t4
column $column_x(D1) $t1 $t2
column $column_x(D2) $t3 $t2
column $column_x(I0) $t1 $t3
# The NB column's NMOS drain is the series node, so only its PMOS drain
# reaches CBG
column $column_x(NB) $t1 $t4 0
column $column_x(NA) $t2 $t4
column $column_x(R) $t1 $t2
# Gate pull-down and MID clamp. MID leaves on t4, so that t1 can carry SI
# on to the XMGN gate.
gate_line $column_x(G) $t3
drain_up $column_x(G) $t4
gate_line $column_x(N) $t1
rect metal1 [expr {$column_x(G) + 0.485}] [expr {$nmos_top - 0.2}] [expr {$column_x(N) - 0.105}] $nmos_top
drain_up $column_x(N) $vdda_track
foreach {column nmos_width pmos_width} {IP 0.5 0.42 I4 0.5 1 D1 0.42 0.55 D2 0.5 1 I0 0.5 1 NB 0.8 0.8} {
    nmos_source $column_x($column) $nmos_width
    pmos_source $column_x($column) $pmos_width
}
foreach {column pmos_width} {NA 0.5 R 1} {
    pmos_source $column_x($column) $pmos_width
}
nmos_source $column_x(G) 1

# NAND series node
rect metal1 19.205 17.2 19.435 17.7
rect metal1 20.065 17.2 20.295 17.7
rect metal1 19.205 17.2 20.295 17.45

# Delay gate: S1 on the left strips, X1 on the right
rect metal1 12.71 [expr {$nmos_top - 0.2}] 13.17 $nmos_top
rect metal1 12.71 [expr {$nmos_top - 0.2}] 12.94 [expr {$pmos_bottom + 0.2}]
rect metal1 12.71 $pmos_bottom 13.17 [expr {$pmos_bottom + 0.2}]
via1 12.825 $t3
rect metal1 14.23 [expr {$nmos_top - 0.2}] 14.69 $nmos_top
rect metal1 14.46 [expr {$nmos_top - 0.2}] 14.69 [expr {$pmos_bottom + 0.2}]
rect metal1 14.23 $pmos_bottom 14.69 [expr {$pmos_bottom + 0.2}]
via1 14.575 $t2

# Delay gate: NMOS gate to VDDA, PMOS gate to VSS
rect metal1 13.3 [expr {$nmos_top + 0.16}] 13.53 [expr {$vdda_track + 0.16}]
via1 13.415 $vdda_track
rect metal1 13.87 [expr {$vss_track - 0.16}] 14.1 [expr {$pmos_bottom - 0.205}]
via1 13.985 $vss_track

# Channel tracks
track $t1 0.84 7.26
track $t1 10.34 24.46
track $t2 1.51 8.26
track $t2 14.415 15.96
track $t2 16.94 21.0
track $t3 8.46 11.96
track $t3 12.665 16.66
track $t3 18.24 23.16
track $t4 0.61 12.56
track $t4 19.11 21.16
track $t4 23.44 24.07

# Take CTOP to the pump switches through the top edge of the boost capacitor.
# Metal 3 must keep 1.34 um from any capacitor plate that it does not belong
# to, so the via sits well above the plate.
rect metal4 2.2 15.5 2.6 17.865
via3 2.4 17.7
rect metal3 0.59 17.435 2.61 18.055
via_stack 0.78 17.6
via_stack 2.08 17.89

# Take CTOP to XMTG and its well through the right edge
rect metal4 17.0 9.3 21.565 9.7
mcon 21.4 9.5
via_stack 21.4 9.5
via3 21.4 9.5
rect metal3 21.19 9.2 21.61 9.8
rect metal1 21.27 9.35 22.195 9.65

# VOUT on the inner strips of the main switch
rect metal2 23.25 3.4 25.7 4.8
foreach x {23.47 24.43} {
    rect via1 [expr {$x - 0.13}] 3.5 [expr {$x + 0.13}] 4.7
    rect metal1 [expr {$x - 0.13}] 3.47 [expr {$x + 0.13}] 4.73
}

# VIN on the outer strips
rect metal2 0 1.4 25.1 2.6
foreach x {22.99 23.95 24.91} {
    rect via1 [expr {$x - 0.13}] 1.5 [expr {$x + 0.13}] 2.5
    rect metal1 [expr {$x - 0.13}] 1.47 [expr {$x + 0.13}] 2.53
}

# Boosted gate
rect metal1 22.405 5.36 24.815 5.59
rect metal1 22.405 0.81 24.335 1.04
rect metal1 22.405 0.81 22.635 9.0
rect metal1 24.205 5.36 24.435 6.3
rect metal1 21.455 3.86 22.5 4.09

# Input switch
rect metal1 21.705 2.3 21.935 3.3
via1 21.82 2.45
via_stack 21.38 3.45

# CBOT
rect metal3 17.6 3.2 21.57 3.7
rect metal1 18.1 4.6 19.195 5.0
mcon 18.2 4.8
via_stack 19.52 4.9
rect metal3 19.33 3.2 19.71 5.065
via_stack 21.48 17.85
rect metal3 20.15 17.685 21.67 18.015
rect metal3 20.15 3.2 20.45 18.015

# GP, MID, CBG and the cascode gate down into the switch group
via2 22.3 $t2
rect metal3 22.15 10.3 22.45 [expr {$t2 + 0.165}]
via_stack 22.3 10.45
via2 23.88 $t4
rect metal3 23.73 13.8 24.03 [expr {$t4 + 0.165}]
via_stack 23.88 13.8
via2 19.3 $t4
rect metal3 19.15 7.4 19.45 [expr {$t4 + 0.165}]
via_stack 19.3 7.4
via2 24.8 $vdda_track
rect metal3 24.65 14.475 24.95 [expr {$vdda_track + 0.165}]
via_stack 24.8 14.475
rect metal1 24.1 14.36 24.93 14.59

# XCP2: PH2 bottom plate, NB2 top plate
rect metal3 0.61 20.485 0.99 21.5
via2 0.8 $t4
rect metal4 1.535 19.835 1.865 21.9
via3 1.7 20.0
rect metal3 1.49 19.585 1.91 20.16
via2 1.7 $t2

# XCPH: VSS bottom plate, top plate to the PH2 strip of XCP2
rect metal3 3.61 18.685 3.99 21.5
via2 3.8 $vss_track
rect metal4 2.7 22.2 4.0 22.6
rect metal4 2.7 22.2 3.1 24.79
rect metal4 2.0 24.39 3.1 24.79

# XCP1: PH1 bottom plate, NB top plate
rect metal3 8.46 20.035 8.84 21.5
via2 8.65 $t3
rect metal4 6.885 19.835 7.215 21.9
via3 7.05 20.0
rect metal3 6.84 19.135 7.26 20.16
via2 7.05 $t1

# XCD: VSS bottom plate, S1 top plate
rect metal3 12.41 18.685 12.79 21.95
via2 12.6 $vss_track
rect metal4 13.835 20.385 14.165 22.4
via3 14.0 20.55
rect metal3 13.79 20.035 14.21 20.71
via2 14.0 $t3

# SAMPLE filter band above the PMOS row. Only XRS and XMF touch SAMPLE.
set band_top 29.05
set rs_y 24.7
set band_y 27.0

# Place a generated device by the centre of its cell, for the band devices
# that are turned on their side
proc place_raw {name model x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Write the GDS before any drc(full) check in the same Magic session. A gds
# write after that check drops the RPM implant of XRS, and LVS then reads it
# as a generic poly resistor.
place_raw XRS sky130_fd_pr__res_high_po_0p35 17.0 $rs_y 90 l 10 guard 0
place_raw XMCS sky130_fd_pr__nfet_01v8 14.0 [expr {$band_y + 0.35}] 90 w 7 l 1 topc 1 botc 0 guard 0
place_raw XMF sky130_fd_pr__nfet_01v8 22.0 $band_y 270 w 0.6 l 0.15 topc 1 botc 0 guard 0

# Ring the band devices with p+ and strap the ring to VSS
ring ptap 9.6 [expr {$band_y - 1.0}] 23.3 [expr {$band_y + 1.7}]
strap 10.2 [expr {$band_y - 1.085}] 17.8 [expr {$band_y - 0.915}]
strap 10.2 [expr {$band_y + 1.615}] 19.3 [expr {$band_y + 1.785}]
strap 23.215 [expr {$band_y - 0.4}] 23.385 [expr {$band_y + 1.3}]

# XMCS plates to the ring
set mcs_y [expr {$band_y + 0.35}]
rect metal1 10.0 [expr {$mcs_y - 0.76}] 10.345 [expr {$mcs_y - 0.53}]
rect metal1 10.0 [expr {$mcs_y + 0.53}] 10.345 [expr {$mcs_y + 0.76}]
rect metal1 10.0 [expr {$band_y - 1.145}] 10.23 [expr {$band_y + 1.845}]
foreach x {12.0 16.0} {
    rect metal1 [expr {$x - 0.115}] [expr {$mcs_y + 0.53}] [expr {$x + 0.115}] [expr {$band_y + 1.7}]
    rect metal1 [expr {$x - 0.115}] [expr {$band_y - 1.0}] [expr {$x + 0.115}] [expr {$mcs_y - 0.53}]
}

# VSS up from the logic track on the right edge
via2 25.5 $vss_track
rect metal3 25.35 [expr {$vss_track - 0.165}] 25.65 [expr {$band_y + 0.865}]
via_stack 25.5 [expr {$band_y + 0.7}]
rect metal1 23.3 [expr {$band_y + 0.585}] 25.63 [expr {$band_y + 0.815}]

# SI up from t1, onto the XRS end, XMF and the XMCS gate
via2 23.0 $t1
rect metal3 22.85 [expr {$t1 - 0.165}] 23.15 [expr {$rs_y + 0.165}]
via_stack 23.0 $rs_y
rect metal1 22.2 [expr {$rs_y + 0.125}] 22.43 [expr {$band_y - 0.335}]
via1 17.62 $mcs_y
rect metal2 17.49 25.07 17.75 [expr {$mcs_y + 0.13}]
rect metal2 17.49 25.07 23.13 25.33
rect metal2 22.87 [expr {$rs_y - 0.13}] 23.13 25.33

# SD up from t2 onto the XMF gate
via2 20.8 $t2
rect metal3 20.65 [expr {$t2 - 0.165}] 20.95 [expr {$band_y + 0.165}]
via_stack 20.8 $band_y
rect metal1 20.8 [expr {$band_y - 0.12}] 21.58 [expr {$band_y + 0.12}]

# SAMPLE from the pin onto the XRS end and the XMF drain
via1 10.9 $rs_y
rect metal2 10.77 [expr {$rs_y - 0.13}] 11.03 $band_top
via1 22.3 [expr {$band_y + 0.25}]
rect metal2 22.14 [expr {$band_y + 0.12}] 22.46 [expr {$band_y + 1.83}]
rect metal2 10.77 [expr {$band_y + 1.57}] 22.46 [expr {$band_y + 1.83}]

# Pins
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin VIN metal2 0 1.4 0.5 2.6
pin VOUT metal2 25.2 3.4 25.7 4.8
pin VSS metal1 21.0 0 22.0 0.45
pin SAMPLE metal2 10.65 [expr {$band_top - 0.35}] 11.15 $band_top
rect metal1 19.8 23.1 20.4 $band_top
pin VDDA metal1 19.8 [expr {$band_top - 0.51}] 20.4 $band_top

select top cell
save scira_bootstrap
