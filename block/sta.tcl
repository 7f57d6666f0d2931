# dorow block timing at one corner-RC pair of SPEC R6.3 (OpenROAD's OpenSTA), one process
# per pair. Environment (dorow/tools/openroad.py sets it from block/signoff.yaml):
#   ODB LIB SDC CORNER RC_RULES OUT_DIR TAG THREADS SDC_DIGITS
# Wire RC comes from an OpenRCX extraction of the routed block with the kit's rule deck of
# this pair (written to OUT_DIR/TAG.spef and read back); cell delays from the corner's
# Liberty. No wire estimate from placement or layer R/C anywhere.
proc env {name} { return $::env($name) }

set_thread_count [env THREADS]
read_db [env ODB]
read_liberty [env LIB]
read_sdc [env SDC]

# ---- OpenRCX: extract the routed wires with this pair's rule deck, time from the SPEF
define_process_corner -ext_model_index 0 [env CORNER]
extract_parasitics -ext_model_file [env RC_RULES]
set spef [env OUT_DIR]/[env TAG].spef
write_spef $spef
read_spef $spef
report_parasitic_annotation -report_unannotated

# ---- the constraints as the STA holds them (a test compares them with SPEC R6.3)
write_sdc -no_timestamp -digits [env SDC_DIGITS] [env OUT_DIR]/[env TAG].sdc
foreach port [get_ports *] {
    puts "dorow: port [get_full_name $port] [get_property $port direction]"
}
foreach clk [all_clocks] {
    set sources {}
    foreach src [get_property $clk sources] { lappend sources [get_full_name $src] }
    puts "dorow: clock [get_full_name $clk] virtual [get_property $clk is_virtual] sources [join $sources ,]"
    # the ideal clock's transition per edge and min/max as held (write_sdc leaves it out when they differ)
    foreach rf {rise fall} {
        foreach mm {min max} {
            puts "dorow: clock_transition [get_full_name $clk] $mm $rf [sta::format_time [$clk slew $rf $mm] [env SDC_DIGITS]]"
        }
    }
}

# ---- paths and limits
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

proc ns {seconds} { return [sta::format_time $seconds 6] }
puts "dorow: pair [env CORNER] [file tail [env RC_RULES]]"
foreach lib [get_libs *] { puts "dorow: liberty [get_name $lib]" }
puts "dorow: setup_slack [ns [sta::worst_slack_cmd max]]"
puts "dorow: hold_slack [ns [sta::worst_slack_cmd min]]"
# per limit: violations, then the worst pin's slack and limit (value = limit - slack)
puts "dorow: max_slew [sta::max_slew_violation_count] [sta::max_slew_check_slack] [sta::max_slew_check_limit]"
puts "dorow: max_capacitance [sta::max_capacitance_violation_count] [sta::max_capacitance_check_slack] [sta::max_capacitance_check_limit]"
puts "dorow: max_fanout [sta::max_fanout_violation_count] [sta::max_fanout_check_slack] [sta::max_fanout_check_limit]"
puts "dorow: done"
exit
