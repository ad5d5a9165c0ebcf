# ==============================================================================
# sta.tcl  Routed sequencer timing at one corner
# ==============================================================================

read_liberty $::env(STA_LIB)
read_db      $::env(STA_RESULTS)/6_final.odb

# Constraints before parasitics, because a load set after read_spef is timed
# wrongly until the SPEF is read again.
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

puts "== check_setup"
check_setup -verbose

puts "== setup paths"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

puts "== hold paths"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3

puts "== unannotated drivers"
report_parasitic_annotation -report_unannotated

puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
