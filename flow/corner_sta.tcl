# Time the routed block at one Liberty corner
set corner $::env(SCIRA_CORNER)
set results $::env(SCIRA_RESULTS)
set report $::env(SCIRA_REPORT)

# Load one corner's Liberty, the routed block and its parasitics
read_liberty $::env(SCIRA_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SCIRA_SDC)

# Write the worst paths of each check, one endpoint each
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(SCIRA_LIB)"
close $out
foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "== $check"
    close $out
    report_checks -path_delay $delay -group_path_count 20 -endpoint_path_count 1 \
        -fields {slew cap} -digits 3 >> $report
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
