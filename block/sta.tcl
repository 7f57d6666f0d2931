# dorow block timing, one process per Liberty corner (OpenROAD's OpenSTA).
# Environment: TECH_LEF CELL_LEF ODB LIB SDC CORNER THREADS WIRE_LAYER
# Wire parasitics are estimated from the placement with the tech LEF's R and C per
# square of WIRE_LAYER (the routed RC extraction needs a rules file the kit lacks).
set_thread_count $::env(THREADS)
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_wire_rc -signal -layer $::env(WIRE_LAYER)
estimate_parasitics -placement
report_checks -path_delay max -digits 4 -fields {slew cap}
puts "dorow: corner $::env(CORNER) worst_slack_max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "dorow: corner $::env(CORNER) worst_slack_min [sta::format_time [sta::worst_slack_cmd min] 4]"
exit
