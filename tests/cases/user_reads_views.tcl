# A new user's first OpenROAD session with a dorow library (SPEC R4: all that a block flow reads): the tech LEF,
# then the cell LEF, then the Liberty, as the files are named in the build tree; then the
# same views in OpenROAD's OpenSTA: a netlist of our cells linked and timed.
# Environment: TECH_LEF CELL_LEF LIB VERILOG TOP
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
create_clock -name user_clk -period 10
set_input_delay 0 -clock user_clk [all_inputs]
set_output_delay 0 -clock user_clk [all_outputs]
report_checks -digits 4
puts "user: worst_arrival [sta::format_time [expr {10e-9 - [sta::worst_slack_cmd max]}] 4]"
exit
