# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(SPEF)

set ::clock_tree_built 1
source $::env(BIST_SDC)

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# SIZE
# Fill and tap cells are physical only and not counted.
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP}} { incr cells }
}
puts "cells $cells"
report_design_area

# PATTERN OUTPUTS
# Latest and earliest arrival of DIN_A and DIN_B at the pins, clock tree included, for the system bench.
foreach port {out[0] out[1]} {
  report_checks -to [get_ports $port] -path_delay max -format full_clock_expanded -digits 3
  report_checks -to [get_ports $port] -path_delay min -format full_clock_expanded -digits 3
}
