# Bottom-plate driver

# Coordinates are in microns from the cell's lower-left corner, drawn with
# snap internal. The PMOS sits above the NMOS on one gate line, VSS runs
# along the bottom edge and VREF along the top.
snap internal

# Start from an empty cell even if an older scira_driver.mag is in the folder
cellname create scira_driver
load scira_driver

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device with the centre of its gate on (x, y). The kit centres
# a device on its bounding box, which a one-sided gate contact makes
# lopsided, so the gate is measured inside the device cell.
proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    load $cell
    select top cell
    select area nfet,pfet
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    load scira_driver
    box values 0 0 0 0
    getcell $cell child [expr {($gx1 + $gx2) / 2}] [expr {($gy1 + $gy2) / 2}] parent [um $x] [um $y]
    identify $name
    select clear
}

# Tap strip with its contacts, local interconnect and a metal 1 rail
proc tap {kind x1 y1 x2 y2 rail_x1 rail_x2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $rail_x1 $y1 $rail_x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Cell outline and rows
set width 1.8
set gate_x 0.9
set vss_tap 0.13
set ndiff_bottom 0.84
set ndiff_top [expr {$ndiff_bottom + 0.42}]
# The kit's PMOS brings its own n-well 0.5 um below the diffusion, and that
# well must keep 0.34 um from the NMOS diffusion
set pdiff_bottom 2.1
set pdiff_top [expr {$pdiff_bottom + 3.0}]
set vref_tap [expr {$pdiff_top + 0.3}]
set well_bottom [expr {$pdiff_bottom - 0.5}]
set well_top [expr {$vref_tap + 0.41 + 0.18}]

# Place the inverter. The PMOS is the width that returns the MSB plate to
# VREF in time with only VREF of gate drive. The NMOS is the minimum width,
# because it pulls down with the full VDDD swing on its gate.
device XM1 sky130_fd_pr__pfet_01v8 $gate_x [expr {$pdiff_bottom + 1.5}] w 3 l 0.15 nf 1 topc 0 botc 1
device XM2 sky130_fd_pr__nfet_01v8 $gate_x [expr {$ndiff_bottom + 0.21}] w 0.42 l 0.15 nf 1 topc 0 botc 0

# Join the NMOS gate to the PMOS gate contact, which is the only one
set gate_pad [expr {$pdiff_bottom - 0.32}]
rect poly [expr {$gate_x - 0.075}] $ndiff_top [expr {$gate_x + 0.075}] $gate_pad

# Well and taps
rect nwell 0 $well_bottom $width $well_top
tap ps 0.2 $vss_tap 1.6 [expr {$vss_tap + 0.41}] 0 $width
tap ns 0.2 $vref_tap 1.6 [expr {$vref_tap + 0.41}] 0 $width

# Sources to the rails
set source_x1 [expr {$gate_x - 0.335}]
set source_x2 [expr {$gate_x - 0.105}]
rect metal1 $source_x1 [expr {$vss_tap + 0.3}] $source_x2 $ndiff_bottom
rect metal1 $source_x1 $pdiff_top $source_x2 [expr {$vref_tap + 0.1}]

# Output: both drains through one short jog that clears the gate pad
set drain_x1 [expr {$gate_x + 0.105}]
set jog_x1 [expr {$gate_x + 0.485}]
set jog_x2 [expr {$gate_x + 0.715}]
rect metal1 $drain_x1 [expr {$ndiff_top - 0.2}] $jog_x2 $ndiff_top
rect metal1 $drain_x1 $pdiff_bottom $jog_x2 [expr {$pdiff_bottom + 0.2}]
rect metal1 $jog_x1 [expr {$ndiff_top - 0.2}] $jog_x2 [expr {$pdiff_bottom + 0.2}]

# Input from the gate pad to the left edge
rect metal1 0 [expr {$gate_pad - 0.115}] [expr {$gate_x + 0.145}] [expr {$gate_pad + 0.115}]

# Pins
pin D metal1 0 [expr {$gate_pad - 0.115}] 0.3 [expr {$gate_pad + 0.115}]
pin B metal1 $jog_x1 $ndiff_top $jog_x2 $pdiff_bottom
pin VREF metal1 0 $vref_tap 0.5 [expr {$vref_tap + 0.41}]
pin VSS metal1 0 $vss_tap 0.5 [expr {$vss_tap + 0.41}]

select top cell
save scira_driver
gds write scira_driver.gds

# Extract the netlist that the benches simulate, capacitance only
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o scira_driver.pex.spice

# Give every device an m of its own. Each bit's driver is this leaf instanced
# with m, and ngspice applied that m to the leaf's devices only once their
# calls carried an m themselves: without it, m = 8 drew the current of m = 1.
set file [open scira_driver.pex.spice]
set netlist [read $file]
close $file
set file [open scira_driver.pex.spice w]
foreach line [split [string trimright $netlist] "\n"] {
    if {[string match {X*} $line]} {
        append line " m=1"
    }
    puts $file $line
}
close $file
quit -noprompt
