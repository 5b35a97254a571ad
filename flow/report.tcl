proc figure {name value} { puts [format "figure %s %.4f" $name $value] }

# ROUTED DESIGN AT ONE CORNER
set results $::env(FLOW_RESULTS)
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
foreach {name side} {setup -max hold -min} {
    set slack [sta::worst_slack $side]
    if {abs($slack) > 1e6} { error "no $name check was timed" }
    figure $name $slack
}

# CROSSINGS
# A path between the clocks that no exception covers is timed as if the clocks were
# related, so a crossing added to the RTL stops the run until the SDC names it.
foreach {from to} {ref_clk div_clk div_clk ref_clk} {
    foreach side {max min} {
        foreach end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                         -path_delay $side -group_path_count 1000 -endpoint_path_count 1] {
            if {![$end is_path_delay]} {
                error "[get_full_name [[$end vertex] pin]]: $from to $to has no exception"
            }
        }
    }
}

# AREA
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
figure area [expr {$area / $micron / $micron}]
set core [$block getCoreArea]
figure core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
