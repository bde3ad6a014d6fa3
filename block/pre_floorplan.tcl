# Keep the level shifters: they are logic buffers to the resizer, which must not remove,
# resize or buffer-replace them.
foreach name $::env(LS_CELLS) {
  foreach inst [get_cells -quiet -hierarchical -filter "ref_name == $name"] {
    set_dont_touch $inst
  }
}
puts "pinch: dont_touch on [llength [get_cells -quiet -hierarchical -filter "ref_name =~ lsup*"]] level shifters"
