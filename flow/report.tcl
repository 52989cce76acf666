# Slack of the routed design at one corner, with that corner's Liberty alone, and its antenna check.
set corner $::env(ABELIFT_CORNER)
set results $::env(ABELIFT_RESULTS)
set library [dict get {
  slow sky130_fd_sc_hd__ss_n40C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
} $corner]

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$library
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ABELIFT_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# FIGURES
puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
puts "antenna_violations = [check_antennas]"
