# SCIRA core

# Coordinates are in internal units of 5 nm (snap internal). The switches sit
# on either side of the comparator, the N switch as the mirror image of the P
# switch about the comparator's axis, so both inputs see the same wiring.
set here [file dirname [file normalize [info script]]]
source [file join $here scira_bootstrap.tcl]
source [file join $here scira_comparator.tcl]
snap internal

proc core_um {value} {
    return [expr {round($value * 200)}]
}

proc core_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Read a leaf's pin boxes and size from its labels
proc core_pins {cell names} {
    load $cell
    select top cell
    set size [box values]
    set pins [dict create]
    foreach name $names {
        box values 0 0 0 0
        findlabel $name
        if {[box values] eq {0 0 0 0}} {
            error "$cell has no label $name"
        }
        dict set pins $name [box values]
    }
    return [list $size $pins]
}

lassign [core_pins scira_bootstrap {VIN VOUT SAMPLE VDDA VSS}] switchSize switchPins
lassign [core_pins scira_comparator {INP INN CLKC SEL8 OUTP OUTN VDDA VSS}] compSize compPins
lassign $switchSize sx1 sy1 sx2 sy2
lassign $compSize cx1 cy1 cx2 cy2
set switchWidth [expr {$sx2 - $sx1}]
set compWidth [expr {$cx2 - $cx1}]

proc centre_y {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2}]
}

# Placement
# Leave 3 um between the cells' rings. The comparator is raised or lowered so
# that its inputs line up with the switches' outputs.
set gap [core_um 3.0]
set compX [expr {$switchWidth + $gap}]
set compY [expr {[centre_y [dict get $switchPins VOUT]] - [centre_y [dict get $compPins INP]]}]
set switchNX [expr {$switchWidth + $gap + $compWidth + $gap}]

cellname create scira_core
load scira_core
box values 0 0 0 0
getcell scira_bootstrap 0 child $sx1 $sy1 parent 0 0
identify xswp
select clear
getcell scira_comparator 0 child $cx1 $cy1 parent $compX [expr {$compY + $cy1}]
identify xcmp
select clear
getcell scira_bootstrap h child $sx2 $sy1 parent $switchNX 0
identify xswn
select clear

# Map a leaf's pin box into the core
proc at_p {box} {
    return $box
}
proc at_c {box} {
    global compX compY cx1
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $cx1 + $compX}] [expr {$y1 + $compY}] [expr {$x2 - $cx1 + $compX}] [expr {$y2 + $compY}]]
}
proc at_n {box} {
    global switchNX sx2
    lassign $box x1 y1 x2 y2
    set mirror [expr {$switchNX + $sx2}]
    return [list [expr {$mirror - $x2}] $y1 [expr {$mirror - $x1}] $y2]
}

# Draw a pad over a pin box and label it as a port of the core
proc core_port {name layer box} {
    lassign $box x1 y1 x2 y2
    core_rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Contacts, centred on a point
proc core_via1 {x y} {
    core_rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    core_rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    core_rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}
proc core_via2 {x y} {
    core_rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    core_rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    core_rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
}

# Wires of a given width along x or y, ending on the centre lines given
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2}]
    core_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    core_rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc centre_x {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
}

# Top plates
# Each switch output runs straight on metal 2 into its comparator input.
set wide [core_um 0.4]
foreach {side map input} {p at_p INP n at_n INN} {
    set out [$map [dict get $switchPins VOUT]]
    set in [at_c [dict get $compPins $input]]
    set y [centre_y $out]
    hwire metal2 $y [centre_x $out] [centre_x $in] $wide
}
core_port TOPP metal2 [at_c [dict get $compPins INP]]
core_port TOPN metal2 [at_c [dict get $compPins INN]]

# Inputs
core_port VINP metal2 [at_p [dict get $switchPins VIN]]
core_port VINN metal2 [at_n [dict get $switchPins VIN]]

# Comparator controls and outputs
foreach name {CLKC SEL8 OUTP OUTN} {
    core_port $name metal2 [at_c [dict get $compPins $name]]
}

# Channels above and below the cells
set top [expr {max($sy2, $compY + $cy2)}]
set bottom [expr {min($sy1, $compY + $cy1)}]
set left [expr {-[core_um 4.0]}]
set right [expr {2 * $switchWidth + 2 * $gap + $compWidth + [core_um 4.0]}]
set sampleY [expr {$top + [core_um 1.5]}]
set vddaTopY [expr {$top + [core_um 3.5]}]
set vssY [expr {$bottom - [core_um 1.5]}]
set vddaBottomY [expr {$bottom - [core_um 3.5]}]
set rail [core_um 0.8]

# SAMPLE from both switches to one metal 2 line
set samplePins [list [at_p [dict get $switchPins SAMPLE]] [at_n [dict get $switchPins SAMPLE]]]
foreach pin $samplePins {
    lassign $pin x1 y1 x2 y2
    vwire metal2 [centre_x $pin] $y2 $sampleY [expr {$x2 - $x1}]
}
hwire metal2 $sampleY [centre_x [lindex $samplePins 0]] [centre_x [lindex $samplePins 1]] $wide
set samplePort [list [expr {[centre_x [lindex $samplePins 0]] + [core_um 2]}] [expr {$sampleY - $wide / 2}] \
                     [expr {[centre_x [lindex $samplePins 0]] + [core_um 3]}] [expr {$sampleY + $wide / 2}]]
core_port SAMPLE metal2 $samplePort

# VDDA: a metal 1 line above and below, joined by metal 3 on both outer sides
foreach map {at_p at_n} {
    set pin [$map [dict get $switchPins VDDA]]
    lassign $pin x1 y1 x2 y2
    vwire metal1 [centre_x $pin] $y2 $vddaTopY [expr {$x2 - $x1}]
}
hwire metal1 $vddaTopY $left $right $rail
hwire metal1 $vddaBottomY $left $right $rail
foreach x [list $left $right] {
    vwire metal3 $x $vddaBottomY $vddaTopY $rail
    foreach y [list $vddaBottomY $vddaTopY] {
        core_via1 $x $y
        core_via2 $x $y
    }
}
set pin [at_c [dict get $compPins VDDA]]
lassign $pin x1 y1 x2 y2
set x [centre_x $pin]
core_via1 $x [expr {$y1 + 32}]
vwire metal2 $x [expr {$y1 + 32}] [expr {$vddaBottomY + 32}] [core_um 0.4]
core_via1 $x $vddaBottomY
core_port VDDA metal1 [list [expr {$left + [core_um 2]}] [expr {$vddaTopY - $rail / 2}] \
                            [expr {$left + [core_um 3]}] [expr {$vddaTopY + $rail / 2}]]

# VSS: a metal 1 line below the cells
foreach map {at_p at_n} {
    set pin [$map [dict get $switchPins VSS]]
    lassign $pin x1 y1 x2 y2
    vwire metal1 [centre_x $pin] $y1 $vssY [expr {$x2 - $x1}]
}
hwire metal1 $vssY [expr {$left + [core_um 2]}] [expr {$right - [core_um 2]}] $rail
set pin [at_c [dict get $compPins VSS]]
lassign $pin x1 y1 x2 y2
set x [centre_x $pin]
vwire metal2 $x $y1 $vssY [expr {$x2 - $x1}]
core_via1 $x $vssY
core_port VSS metal1 [list [expr {$left + [core_um 3]}] [expr {$vssY - $rail / 2}] \
                           [expr {$left + [core_um 4]}] [expr {$vssY + $rail / 2}]]

select top cell
save scira_core
gds write scira_core.gds
quit -noprompt
