# Power of the routed block with simulated activity
read_liberty $::env(SCIRA_LIB)
read_verilog $::env(SCIRA_NETLIST)
link_design scira_ctrl
set ::clock_tree_built 1
read_sdc $::env(SCIRA_SDC)
read_spef $::env(SCIRA_SPEF)

# Annotate every pin from the gate-level simulation
read_vcd -scope tb_activity/dut $::env(SCIRA_VCD)
report_activity_annotation
report_power -digits 4
