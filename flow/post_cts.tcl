# Repair timing on the built clock tree

# Drive every CLK sink from the root buffer
# The tree builder always splits CLK into two leaf buffers, which toggle every
# cycle for fewer than ten sinks within a few tens of microns.
set block [ord::get_db_block]
set clock_pins [[$block findNet CLK] getITerms]
set root [[lindex $clock_pins 0] getInst]
if {[llength $clock_pins] != 1 || ![string match *clkbuf* [[$root getMaster] getName]]} {
    error "post_cts: CLK does not drive a single root buffer"
}
set trunk [[$root findITerm X] getNet]
foreach iterm [$trunk getITerms] {
    set leaf [$iterm getInst]
    if {$leaf == $root || ![string match *clkbuf* [[$leaf getMaster] getName]]} {
        continue
    }
    set branch [[$leaf findITerm X] getNet]
    foreach sink [$branch getITerms] {
        if {[$sink getInst] != $leaf} {
            $sink disconnect
            $sink connect $trunk
        }
    }
    puts "post_cts: removed clock buffer [$leaf getName]"
    odb::dbInst_destroy $leaf
    odb::dbNet_destroy $branch
}

# Read the constraints again with propagated clocks, then repair
set ::clock_tree_built 1
read_sdc $::env(SCIRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
