read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# the same derate as the constraints, in case the flow's copy of them lost it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
