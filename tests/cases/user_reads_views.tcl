# A new user's first OpenROAD session with a dorow library (SPEC R4: all that a block flow reads): the tech LEF,
# then the cell LEF, then the Liberty, as the files are named in the build tree; then the
# same views in OpenROAD's OpenSTA: a netlist of our cells linked and timed.
# Environment: TECH_LEF CELL_LEF LIB VERILOG TOP SDC (the block's own constraints: its clock)
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIB)
foreach lib [[ord::get_db] getLibs] {
    puts "user: lef library [$lib getName] masters [llength [$lib getMasters]]"
}
puts "user: liberty cells [llength [get_lib_cells */*]]"

# OpenSTA inside OpenROAD: the instances link to LEF masters and Liberty cells together
read_verilog $::env(VERILOG)
link_design $::env(TOP)
set linked 0
foreach inst [get_cells *] {
    if {[sta::sta_to_db_inst $inst] ne "NULL" && [[sta::sta_to_db_inst $inst] getMaster] ne "NULL"} { incr linked }
}
puts "user: instances [llength [get_cells *]] with master $linked"
read_sdc $::env(SDC)
report_checks -digits 4
set worst [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
puts "user: worst_arrival [expr {$worst eq "" ? "-INF" : [sta::format_time [$worst data_arrival_time] 4]}]"
exit
