# band_search flow: slack, slew, capacitance and fanout violations, and unrouted nets of the
# routed design, at one Liberty corner (hand-written). flow/run.sh runs it once for each corner in
# a fresh OpenROAD session, so only that corner's Liberty is loaded. Inputs from the environment:
# REPORT_LIBS (that corner's Liberty), REPORT_ODB (6_final.odb), REPORT_SPEF (the flow's OpenRCX
# extraction of it), REPORT_SDC (flow/constraint.sdc, with the 5% derate), REPORT_OUT (the folder
# for the SDC as read).
foreach lib $::env(REPORT_LIBS) { read_liberty $lib }
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_SPEF)

# The constraints as read, for run.sh to check that the derate is in force.
write_sdc $::env(REPORT_OUT)/sdc_as_read.sdc

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "report: clocks [llength [all_clocks]]"
puts "report: setup_slack_ns [format %.4f [worst_slack -max]]"
puts "report: hold_slack_ns [format %.4f [worst_slack -min]]"
# Liberty's limits (IHP: fanout 8, on clock nets too), at this corner.
puts "report: electrical_violations [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# A net that joins two or more pins and has no routed wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} || [$net isSpecial] } { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } { incr unrouted }
}
puts "report: unrouted_nets $unrouted"
