# Routed wake_sequencer at one corner, for OpenSTA
foreach name {SEQUENCER_CORNER SEQUENCER_LIBERTY SEQUENCER_NETLIST SEQUENCER_SPEF SEQUENCER_SDC SEQUENCER_REPORT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set corner $::env(SEQUENCER_CORNER)

read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_NETLIST)
link_design wake_sequencer
read_spef $::env(SEQUENCER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The SDC sets port loads after the SPEF, and OpenSTA times such a load wrongly
# until the SPEF is read again.
read_spef $::env(SEQUENCER_SPEF)

# Paths and checks
set report $::env(SEQUENCER_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 >> $report
check_setup -verbose >> $report

# Summary
set setup [worst_slack -max]
set hold [worst_slack -min]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]
puts [format "corner %s setup_ns %.4f hold_ns %.4f electrical %d" $corner $setup $hold $electrical]
