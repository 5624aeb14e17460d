set kept [get_cells -filter "ref_name =~ og_*"]
unset_dont_touch $kept
puts "dont_touch: [llength $kept] OGBUS instances released for global_connect"
