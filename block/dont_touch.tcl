set kept [get_cells -filter "ref_name =~ og_*"]
set_dont_touch $kept
puts "dont_touch: [llength $kept] OGBUS instances kept"
