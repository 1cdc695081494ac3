# routed rm_ctrl at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

# The port budgets are measured on the extracted tree, and the loads that the SDC sets are only
# timed right once the parasitics are read again after it.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# clock to SAE, against the sae_budget of the SDC
report_checks -to [get_ports sae] -path_delay min_max -format full_clock_expanded -digits 3

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name slack} [list setup $setup hold $hold] {
    if {abs($slack) > 1e-3} { error "no constrained $name path at $corner" }
    puts [format "${name}_slack_${corner}_ns = %.4f" [expr {$slack * 1e9}]]
}

if {$::env(FLOW_ANTENNAS)} {
    check_antennas
    puts "antenna_violations = [ant::antenna_violation_count]"
}
