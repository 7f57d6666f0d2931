# dorow block antenna check: the router's check_antennas on the routed block, with the kit's
# antenna rules (our tech LEF carries the kit's ANTENNA* layer rules) and our cells' pin
# areas (cell LEF ANTENNAGATEAREA / ANTENNADIFFAREA). Run on the DEF detailed_route wrote.
# Environment (dorow/tools/openroad.py): TECH_LEF CELL_LEF DEF OUT_DIR TAG THREADS
proc env {name} { return $::env($name) }

set_thread_count [env THREADS]
read_lef [env TECH_LEF]
read_lef [env CELL_LEF]
read_def [env DEF]
set violations [check_antennas -verbose -report_file [env OUT_DIR]/[env TAG].rpt]
puts "dorow: antenna_net_violations $violations"
puts "dorow: done"
exit
