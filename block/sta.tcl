set root $::env(OGBUS_ROOT)
set corner $::env(OGBUS_CORNER)
set results [file join $root build block]

read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
read_liberty [file join $root lib ogbus_$corner.lib]
read_verilog [file join $results 6_final.v]
link_design ogbus_block
read_spef [file join $results 6_final.spef]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]

puts "result setup_slack [sta::worst_slack -max]"
puts "result hold_slack [sta::worst_slack -min]"
puts "result setup_paths [llength [find_timing_paths -path_delay max -slack_max 0 -group_path_count 1000]]"
puts "result hold_paths [llength [find_timing_paths -path_delay min -slack_max 0 -group_path_count 1000]]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -violators
