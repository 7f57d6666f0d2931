# dorow block place and route (plain OpenROAD, no ORFS Makefile).
# Every parameter comes from the environment; dorow/tools/openroad.py sets them from the
# row template table (site, tracks, rail width, tap distance) and the build tree.
#   TECH_LEF CELL_LEF LIB_FILES(space separated) VERILOG SDC TOP OUT_DIR
#   SITE TAP_CELL FILL_CELLS TAP_DISTANCE RAIL_WIDTH TRACKS_TCL
#   DIE_AREA CORE_AREA ("x1 y1 x2 y2" um) PIN_HLAYER PIN_VLAYER
#   PDN_LAYER PDN_WIDTH PDN_PITCH PDN_OFFSET  THREADS SEED  MIN_LAYER MAX_LAYER
proc env {name} { return $::env($name) }

set_thread_count [env THREADS]

read_lef [env TECH_LEF]
read_lef [env CELL_LEF]
foreach lib [env LIB_FILES] { read_liberty $lib }
read_verilog [env VERILOG]
link_design [env TOP]
read_sdc [env SDC]

# ---- floorplan on our site, tracks from the template table
initialize_floorplan -die_area [env DIE_AREA] -core_area [env CORE_AREA] -site [env SITE]
source [env TRACKS_TCL]
place_pins -hor_layers [env PIN_HLAYER] -ver_layers [env PIN_VLAYER]

# ---- taps (the template's tapcell distance)
tapcell -distance [env TAP_DISTANCE] -tapcell_master [env TAP_CELL]

# ---- power: met1 follow-pin rails on every row edge, vertical straps joining them,
#      block pins VPWR / VGND on the straps.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins [env PDN_LAYER]
add_pdn_stripe -grid grid -layer met1 -width [env RAIL_WIDTH] -followpins
add_pdn_stripe -grid grid -layer [env PDN_LAYER] -width [env PDN_WIDTH] \
    -pitch [env PDN_PITCH] -offset [env PDN_OFFSET] -extend_to_core_ring
add_pdn_connect -grid grid -layers [list met1 [env PDN_LAYER]]
pdngen

# ---- placement
global_placement -density [env PLACE_DENSITY] -skip_io
detailed_placement
filler_placement [env FILL_CELLS]
check_placement -verbose

# ---- routing
set_routing_layers -signal [env MIN_LAYER]-[env MAX_LAYER]
global_route -verbose
detailed_route -or_seed [env SEED] -output_drc [env OUT_DIR]/drt_drc.rpt -verbose 0
# (the antenna check runs on the routed DEF in block/antenna.tcl)

set n 0
foreach inst [[ord::get_db_block] getInsts] { incr n }
puts "dorow: instances $n"
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
puts "dorow: core_area_um2 [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]"

write_def [env OUT_DIR]/[env TOP].def
write_verilog [env OUT_DIR]/[env TOP].pnr.v
write_db [env OUT_DIR]/[env TOP].odb
puts "dorow: done"
exit
