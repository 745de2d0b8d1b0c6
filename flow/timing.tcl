# Worst setup and hold slack of the routed block at one corner, from the flow's extracted parasitics
set results $::env(RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# The SDC sets loads and drivers, so the parasitics are read again after it.
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
if {![check_setup -verbose]} {
    puts stderr "error: the constraints leave paths unconstrained or unclocked"
    exit 1
}

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold] {
    if {$value > 1e29} {
        puts stderr "error: no constrained path for $name"
        exit 1
    }
    puts [format "%s = %.4f" $name [sta::time_sta_ui $value]]
}
