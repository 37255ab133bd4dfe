# ONE CORNER: ITS LIBERTY, THE ROUTED DESIGN AND ITS PARASITICS
set corner $::env(SEQ_CORNER)
set out $::env(SEQ_OUT)
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)

# LAYOUT CHECKS, ONCE
# Design rules of the router on the final database (fill included), antennas and placement.
# They come before the extraction, after which check_drc finds thousands of false shorts.
if {$corner eq "slow"} {
  drt::check_drc -output_file $out/drc.rpt
  puts "antenna nets [check_antennas -report_file $out/antenna.rpt]"
  if {[catch {check_placement -verbose -report_file_name $out/placement.rpt} message]} {
    puts "placement failed: $message"
  } else {
    puts "placement passed"
  }
}

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# The port budgets count from the built tree, as in the flow after CTS.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# SLACK OF EVERY ENDPOINT
# Register data and reset pins, and output ports; the figures take the worst of each kind.
proc endpoint_slack {objects kind} {
  foreach object $objects {
    foreach side {max min} {
      set slack [get_property $object slack_$side]
      puts "slack $side $kind [get_full_name $object] $slack"
    }
  }
}
endpoint_slack [all_registers -data_pins] data
endpoint_slack [all_registers -async_pins] reset
endpoint_slack [all_outputs] output
puts "worst max all [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "worst min all [sta::time_sta_ui [sta::worst_slack_cmd min]]"

# ELECTRICAL RULES OF THE LIBERTY
# The counts crash openroad unless a report of the checks has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
puts "electrical max_slew [sta::max_slew_violation_count]"
puts "electrical max_capacitance [sta::max_capacitance_violation_count]"
puts "electrical max_fanout [sta::max_fanout_violation_count]"

# REPORTS FOR THE LOG
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
check_setup -verbose > $out/$corner.check_setup.rpt
