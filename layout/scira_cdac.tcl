# SCIRA DAC array

# Coordinates are in microns on the 5 nm internal grid, with (0, 0) at the
# plate centre of the south-west active unit. The drivers face the west edge.
snap internal

cellname create scira_cdac
load scira_cdac

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generate the unit capacitor
# 1.5 x 1.5 um sets the array's parasitic ratio and track time; wmin and lmin
# keep the generator from growing the plate to 2 um. The cell origin lies
# 0.73 um east of the plate centre, because the bottom plate's contact bay
# extends to the east.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 1.5 l 1.5 wmin 1.5 lmin 1.5
set unitCell [instance list celldef unit]
select cell unit
delete
select clear

# Grid of 16 columns and 32 rows, plus a ring of edge dummies
# Pitch 4.5 x 3.04 um puts every plate 1.34 um from the next unit's bottom
# plate (capm.11).
set pitchX 4.5
set pitchY 3.04
set columns 16
set rows 32

proc unit_x {i} {
    global pitchX
    return [expr {$i * $pitchX}]
}
proc unit_y {j} {
    global pitchY
    return [expr {$j * $pitchY}]
}

proc place_unit {i j} {
    global unitCell
    box values 0 0 0 0
    getcell $unitCell 0 child 0 0 parent [um [expr {[unit_x $i] + 0.73}]] [um [unit_y $j]]
    select clear
}

# Unit geometry about the plate centre
# The bottom plate (metal 3) spans x -0.95 to 2.41 and y -0.95 to 0.95. The
# top plate's metal 4 pad is 1.11 um square on the centre, and the bottom
# plate's own metal 4 pad spans x 1.91 to 2.39. Via 2 must clear the MIM
# plate (capm.8), so it drops from the contact bay.
set viaX 1.35

# Assign a bit to each active unit
# Rows 15 - d and 16 + d form a pair of one bit, with the bits interleaved
# outward. Bit 8's rows lie side by side in twos, which halves the MSB
# plate's coupling to the other bottom plates, a load on its driver. The two
# centre rows hold bits 4 to 0 and the dummy. Unit (i, j) and unit
# (15 - i, 31 - j) share a bit, except that bit 0's partner is the dummy, so
# every bit's centroid is the array's centre and bit 0 and the dummy sit
# beside it. Bit 4 takes one end of each centre row, so that it has as many
# units beside the west and east dummies as a full row.
set pairBits {7 8 8 6 8 8 7 5 7 8 8 6 8 8 7}
set centreRow {B4 B3 B4 B2 B4 B3 B4 B0 B1 B4 B3 B4 B2 B4 B4 B3}
proc bit_of {i j} {
    global pairBits centreRow columns
    if {$j == 15} {
        return [lindex $centreRow $i]
    }
    if {$j == 16} {
        set net [lindex $centreRow [expr {$columns - 1 - $i}]]
        if {$net eq "B0"} {
            set net VREF
        }
        return $net
    }
    set d [expr {$j < 16 ? 15 - $j : $j - 16}]
    return B[lindex $pairBits [expr {$d - 1}]]
}

# Track offsets under the centre rows
# Five nets share each centre row, so each gets a 0.14 um track at 0.36 um
# pitch under the plates.
set centreTracks {B4 -0.72 B3 -0.36 B2 0 B1 0.36 B0 0.72 VREF 0.72}

# Place every unit
for {set j -1} {$j <= $rows} {incr j} {
    for {set i -1} {$i <= $columns} {incr i} {
        place_unit $i $j
    }
}

# Drop the bottom plates onto their tracks
# A metal 2 track runs from the eastmost unit of its net in the row to the
# west edge, under the plates, which shield it from the mesh. Each unit also
# lays a metal 1 tab of its own net under the gaps north and west of it, so
# that the mesh over the gaps couples to a bit, by the same amount for every
# unit, and not to the substrate. The east column's units also cover the gap
# beside the east dummies.
set trackEnds [dict create]
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set net [bit_of $i $j]
        set x [expr {[unit_x $i] + $viaX}]
        if {$j == 15 || $j == 16} {
            set y [expr {[unit_y $j] + [dict get $centreTracks $net]}]
            set width 0.14
        } else {
            set y [unit_y $j]
            set width 0.3
        }
        via2 $x $y
        dict set trackEnds $net,$j [list $y [expr {$x + 0.19}] $width]
        set cx [unit_x $i]
        set cy [unit_y $j]
        via1 $cx $y
        vwire metal1 $cx $y [expr {$cy + 1.2}] 0.26
        rect metal1 [expr {$cx - 2.09}] [expr {$cy + 0.95}] [expr {$cx + 2.25}] [expr {$cy + 2.0}]
        rect metal1 [expr {$cx - 2.09}] [expr {$cy - 0.88}] [expr {$cx - 0.8}] [expr {$cy + 2.0}]
        if {$i == $columns - 1} {
            rect metal1 [expr {$cx + 2.41}] [expr {$cy - 0.88}] [expr {$cx + 3.55}] [expr {$cy + 2.0}]
            rect metal1 [expr {$cx + 2.25}] [expr {$cy + 0.95}] [expr {$cx + 3.55}] [expr {$cy + 2.0}]
        }
    }
}

# Lay the bit buses on metal 1 at the west edge, widest first
set busWidth {B8 1.0 B7 0.8 B6 0.6 B5 0.5 B4 0.4 B3 0.4 B2 0.4 B1 0.4}
set busGap 0.4
set busX [dict create]
set x [expr {[unit_x -1] - 0.95 - 1.2}]
dict for {net width} $busWidth {
    set x [expr {$x - $width / 2.0}]
    dict set busX $net $x
    set x [expr {$x - $width / 2.0 - $busGap}]
}
set portX [expr {$x - 0.6}]

# Run each track onto its bus
set busSpan [dict create]
dict for {key value} $trackEnds {
    lassign [split $key ,] net j
    lassign $value ty xEast width
    if {[dict exists $busX $net]} {
        set bx [dict get $busX $net]
        hwire metal2 $ty [expr {$bx - 0.16}] $xEast $width
        via1 $bx $ty
        if {[dict exists $busSpan $net]} {
            lassign [dict get $busSpan $net] y1 y2
            dict set busSpan $net [list [expr {min($y1, $ty)}] [expr {max($y2, $ty)}]]
        } else {
            dict set busSpan $net [list $ty $ty]
        }
    } else {
        # End the one-unit nets in a port pad
        hwire metal2 $ty $portX $xEast $width
        pin $net metal2 $portX [expr {$ty - 0.07}] [expr {$portX + 0.5}] [expr {$ty + 0.07}]
    }
}
# Draw the buses and label their ports
dict for {net span} $busSpan {
    lassign $span y1 y2
    set width [dict get $busWidth $net]
    vwire metal1 [dict get $busX $net] [expr {$y1 - 0.16}] [expr {$y2 + 0.16}] $width
    set bx [dict get $busX $net]
    pin $net metal1 [expr {$bx - $width / 2.0}] [expr {$y1 - 0.16}] [expr {$bx + $width / 2.0}] [expr {$y1 + 0.5}]
}

# Draw the top-plate mesh
# Metal 4 runs over every active column and along every gap between rows,
# the outer gaps included, so that edge units see the same top-plate metal
# as inner ones. The column straps are 0.5 um, narrower than the pads, to
# add less weight over the bottom plates.
set meshSouth [expr {[unit_y 0] - 1.72}]
set meshNorth [expr {[unit_y [expr {$rows - 1}]] + 1.72}]
for {set i 0} {$i < $columns} {incr i} {
    vwire metal4 [unit_x $i] $meshSouth $meshNorth 0.5
}
set meshWest [expr {[unit_x -1] + 2.41}]
set meshEast [expr {[unit_x $columns] - 0.95}]
for {set j -1} {$j < $rows} {incr j} {
    hwire metal4 [expr {[unit_y $j] + 1.52}] $meshWest $meshEast 0.4
}

# Tie the edge dummies to VSS
# Each ring unit's top plate is joined to its own bottom plate on metal 4.
# The west and east columns reach metal 4 straps outside the ring, not over
# it, to keep VSS metal away from the outer mesh columns. The east strap is
# cut where TOP leaves.
set ringWest [unit_x -1]
set ringEast [unit_x $columns]
set ringSouth [unit_y -1]
set ringNorth [unit_y $rows]
for {set j -1} {$j <= $rows} {incr j} {
    foreach i [list -1 $columns] {
        hwire metal4 [unit_y $j] [expr {[unit_x $i] + 0.4}] [expr {[unit_x $i] + 2.0}] 0.4
    }
}
for {set i 0} {$i < $columns} {incr i} {
    foreach j [list -1 $rows] {
        hwire metal4 [unit_y $j] [expr {[unit_x $i] + 0.4}] [expr {[unit_x $i] + 2.0}] 0.4
    }
}
set strapWest [expr {$ringWest - 1.8}]
set strapEast [expr {$ringEast + 3.0}]
set exitY [expr {[unit_y 15] + 1.52}]
for {set j -1} {$j <= $rows} {incr j} {
    hwire metal4 [unit_y $j] $strapWest $ringWest 0.4
    hwire metal4 [unit_y $j] [expr {$ringEast + 2.0}] $strapEast 0.4
}
vwire metal4 $strapWest [expr {$ringSouth - 0.2}] [expr {$ringNorth + 0.2}] 0.6
vwire metal4 $strapEast [expr {$ringSouth - 0.2}] [expr {$exitY - 0.7}] 0.6
vwire metal4 $strapEast [expr {$exitY + 0.7}] [expr {$ringNorth + 0.2}] 0.6

# Draw the substrate tap ring and strap it on metal 1
set tapWest [expr {$portX - 1.0}]
set tapEast [expr {$ringEast + 2.41 + 1.0}]
set tapSouth [expr {$ringSouth - 0.95 - 1.5}]
set tapNorth [expr {$ringNorth + 0.95 + 1.5}]
box values [um $tapWest] [um $tapSouth] [um $tapEast] [um $tapNorth]
sky130::subconn_guard_draw
foreach y [list $tapSouth $tapNorth] {
    rect mcon [expr {$tapWest + 0.6}] [expr {$y - 0.085}] [expr {$tapEast - 0.6}] [expr {$y + 0.085}]
    hwire metal1 $y [expr {$tapWest - 0.145}] [expr {$tapEast + 0.145}] 0.29
}
foreach x [list $tapWest $tapEast] {
    rect mcon [expr {$x - 0.085}] [expr {$tapSouth + 0.6}] [expr {$x + 0.085}] [expr {$tapNorth - 0.6}]
    vwire metal1 $x [expr {$tapSouth - 0.145}] [expr {$tapNorth + 0.145}] 0.29
}

# Drop the south and north dummies onto the tap ring
# These rows carry no tracks, so each unit drops through via 2 and a metal 2
# stub onto the ring's metal 1.
for {set i -1} {$i <= $columns} {incr i} {
    set x [expr {[unit_x $i] + $viaX}]
    foreach {j tapY} [list -1 $tapSouth $rows $tapNorth] {
        set y [unit_y $j]
        via2 $x $y
        vwire metal2 $x $y $tapY 0.38
        via1 $x $tapY
    }
}

# Label VSS on the ring and lead TOP out to the east edge
pin VSS metal1 [expr {$tapWest - 0.145}] [expr {$tapSouth - 0.145}] [expr {$tapWest + 0.145}] [expr {$tapSouth + 2.0}]
hwire metal4 $exitY $meshEast [expr {$tapEast + 0.5}] 0.4
pin TOP metal4 [expr {$tapEast - 0.5}] [expr {$exitY - 0.2}] [expr {$tapEast + 0.5}] [expr {$exitY + 0.2}]

select top cell
save scira_cdac
gds write scira_cdac.gds
quit -noprompt
