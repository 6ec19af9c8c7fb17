# Trim decoder routed timing and antennas

# Load the routed block at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report each corner's worst slack
foreach corner $::env(CORNERS) {
  puts "trim_ctrl timing: $corner setup [worst_slack -max -corner $corner] hold [worst_slack -min -corner $corner]"
}

# List ports without a timed path
# A port that no path reaches has an infinite slack, which would pass unseen.
set timed 0
set untimed {}
foreach port [concat [all_inputs] [all_outputs]] {
  set name [get_full_name $port]
  if { $name in {VDD VSS} } {
    continue
  }
  if { [get_property $port slack_max] == "INF" || [get_property $port slack_min] == "INF" } {
    lappend untimed $name
  } else {
    incr timed
  }
}
puts "trim_ctrl ports: $timed timed, [llength $untimed] untimed $untimed"

# Check the antennas
check_antennas

puts "trim_ctrl report done"
exit
