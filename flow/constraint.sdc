# SCIRA conversion control timing
current_design scira_ctrl

# Clock
# 20 MHz with a duty cycle of 45 to 55%. DP, DN, SAMPLE's fall and the decision
# capture run on the falling edge, so every half-cycle path loses 2.5 ns to
# cover the 22.5 ns phase at the duty cycle's limit.
set period 50.0
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 2.5 -rise_from [get_clocks CLK] -fall_to [get_clocks CLK]
set_clock_uncertainty -setup 2.5 -fall_from [get_clocks CLK] -rise_to [get_clocks CLK]
set_clock_transition 0.5 [get_clocks CLK]

# Use the propagated tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Margin for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers of the inputs, as in the whole-ADC benches
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N MODE8 OUTP OUTN}]

# Reset
# RST_N asserts asynchronously and its release passes a two-stage synchroniser,
# so the pin itself is not timed.
set_false_path -from [get_ports RST_N]

# Mode pin
# MODE8 comes from a register on CLK's rising edge outside the block.
set_input_delay -clock CLK -max 10.0 [get_ports MODE8]
set_input_delay -clock CLK -min 1.0 [get_ports MODE8]

# Comparator decision
# OUTP and OUTN settle while CLKC is high: CLKC's latency (under 1 ns at the
# slow corner), the comparator's 6 ns decision limit including its SR latch,
# and the input buffer. They hold until the next rising edge, and are captured
# on the falling edge.
set_input_delay -clock CLK -max 10.0 [get_ports {OUTP OUTN}]
set_input_delay -clock CLK -min 0.5 [get_ports {OUTP OUTN}]

# Outputs to the analog blocks
# DP and DN must reach the drivers early enough to leave 15 ns of driver and
# DAC settling before the next decision (driver_settling), which budgets
# 7.5 ns after the falling edge. SAMPLE and SEL8 get the same budget.
set_output_delay -clock CLK -max 15.0 [get_ports {DP[*] DN[*] SAMPLE SEL8}]
set_output_delay -clock CLK -min 0.0 [get_ports {DP[*] DN[*] SAMPLE SEL8}]

# CLKC is the comparator's gated copy of CLK and gets no output delay. Its
# latency is part of the OUTP and OUTN input delay above.

# Code outputs, read on the rising edge outside the block
set_output_delay -clock CLK -max 10.0 [get_ports {DOUT[*] DMODE DVALID}]
set_output_delay -clock CLK -min 0.0 [get_ports {DOUT[*] DMODE DVALID}]

# Loads
# Input charge of each analog pin at tt, 1.8 V, from a transient of the
# schematic netlists in build/xschem (an edge of 0 to 1.8 V, charge over
# 1.8 V): scira_driver D 3.3 fF at m = 1, both scira_bootstrap SAMPLE pins
# 110 fF, scira_comparator CLKC 6.7 fF and SEL8 7.2 fF. Each adds the route
# estimate of cells/scira_adc.spice (8 fF to a driver, 15 fF for SAMPLE,
# 10 fF for CLKC, 6 fF for SEL8). Drivers scale with m = 8, 4, 2, 1, ... for
# bits 8 down to 0.
set driver_ff 3.3
set route_ff 8.0
foreach bit {8 7 6 5 4 3 2 1 0} m {8 4 2 1 1 1 1 1 1} {
    set load [expr {($m * $driver_ff + $route_ff) / 1000.0}]
    set_load $load [get_ports "DP\[$bit\] DN\[$bit\]"]
}
set_load 0.125 [get_ports SAMPLE]
set_load 0.0167 [get_ports CLKC]
set_load 0.0132 [get_ports SEL8]
set_load 0.005 [get_ports {DOUT[*] DMODE DVALID}]
