# ============================================================================
# timing.tcl   one-corner timing of the routed sequencer
# ============================================================================
#
#   SEQUENCER_RESULTS=... SEQUENCER_LIBERTY=... SEQUENCER_SDC=... \
#       openroad -no_init -exit flow/sequencer/timing.tcl

set results $::env(SEQUENCER_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)

# The SDC is read as after the tree, so that port delays take the registers'
# clock arrival at this corner.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Parasitics
# The flow's own extraction of the routed design, with the kit's nominal
# rules, serves both corners.
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ----------------------------------------------------------------------------
# Half-period paths
# ----------------------------------------------------------------------------
# sae and the write wordline leave latches that open at the falling edge, so
# every half period runs into or out of them: rise_fall lists each path from
# a rising launch into a latch, fall_rise each path that a latch launches.
# Any path between edge-triggered registers on opposite edges is listed too.
# One line for each start and end, setup and hold.

set clock   [get_clocks clk]

foreach {check delay} {setup max hold min} {
    puts "half_period rise_fall $check"
    report_checks -rise_from $clock -to [all_registers -level_sensitive -data_pins] \
        -path_delay $delay -format summary -group_path_count 1000 \
        -endpoint_path_count 100 -unique_paths_to_endpoint -digits 3
    report_checks -rise_from $clock -fall_to $clock -path_delay $delay \
        -format summary -group_path_count 1000 -endpoint_path_count 100 \
        -unique_paths_to_endpoint -digits 3
}

foreach {check delay} {setup max hold min} {
    puts "half_period fall_rise $check"
    report_checks -from [all_registers -level_sensitive -clock_pins] \
        -path_delay $delay -format summary -group_path_count 1000 \
        -endpoint_path_count 100 -unique_paths_to_endpoint -digits 3
    report_checks -fall_from $clock -rise_to $clock -path_delay $delay \
        -format summary -group_path_count 1000 -endpoint_path_count 100 \
        -unique_paths_to_endpoint -digits 3
}
