# Final timing at one corner

# Read the corner's Liberty and the routed design
foreach library $::env(FLOW_TIMING_LIBS) {
    read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Constrain on the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, because OpenSTA times a load set after them wrongly until then
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Report the worst path of each group, by capturing clock
puts "corner $::env(FLOW_TIMING_CORNER)"
report_units
foreach check {max min} {
    foreach clock [all_clocks] {
        set ends [find_timing_paths -path_delay $check -to $clock -group_path_count 1 -sort_by_slack]
        if {![llength $ends]} {
            puts "slack $check [get_name $clock] none"
        }
        foreach path_end $ends {
            puts [format "slack %s %s %.3f" $check [get_name $clock] [sta::time_sta_ui [$path_end slack]]]
        }
    }
}
report_checks -path_delay max -group_path_count 2 -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3
