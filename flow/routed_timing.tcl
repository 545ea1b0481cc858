#------------------------------------------------------------------------------
# routed_timing.tcl  Slack and power of the routed ilcm_ctrl
#------------------------------------------------------------------------------
# One corner a session: CORNER_LIB, ROUTED_ODB, ROUTED_SPEF and TIMING_SDC come
# from the environment, and ANALYSIS is "slack" or "power".

read_db      $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(ROUTED_SPEF)

#------------------------------------------------------------------------------
# Slack with the 5 % derate
#------------------------------------------------------------------------------
if {$::env(ANALYSIS) eq "slack"} {
    set_timing_derate -early 0.95 -cell_delay
    set_timing_derate -late  1.05 -cell_delay
    set_timing_derate -early 0.95 -net_delay
    set_timing_derate -late  1.05 -net_delay

    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap fanout}
    report_checks -path_delay min -group_path_count 1 -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}

#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------
# Inputs toggle 0.1 times a clock period and the logic propagates it; clocks
# switch every cycle.
if {$::env(ANALYSIS) eq "power"} {
    set_power_activity -input -activity 0.1
    report_power -digits 6
}
