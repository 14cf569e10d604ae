# timing.tcl -- the routed SAR's worst slack at one corner, with that corner's Liberty alone loaded.
# openroad -no_init -exit flow/timing.tcl, with env FLOW_RESULTS (the flow's results folder),
# FLOW_CORNER (slow or fast), FLOW_LIB (that corner's Liberty), FLOW_SDC (flow/constraint.sdc).
# Parasitics: the flow's own extraction of the routed layout (6_final.spef, OpenRCX with the
# platform's rules, one nominal set). Clocks propagated through the built tree; the SDC carries
# the 5 % derate. Worst slack covers setup and hold, and recovery and removal on the registers'
# asynchronous clears.
set res $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
read_db $res/6_final.odb
read_liberty $::env(FLOW_LIB)
read_spef $res/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
# a design with no timed path gives an infinite slack: that is a failure, not a pass
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1.0} {
    puts stderr "timing.tcl: $name slack at $corner is '$value' (no timed path?)"
    exit 1
  }
}
puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
