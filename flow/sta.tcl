# Sign-off timing of the routed controller at one corner
set corner $::env(STA_CORNER)
set derate [expr {$::env(STA_DERATE_PCT) / 100.0}]
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_verilog $results/6_final.v
link_design cal_ctrl
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# On-chip variation on cells and nets, early and late
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
