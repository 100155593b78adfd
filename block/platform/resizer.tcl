# Repair steps without a buffer
# The library has no buffer cell yet, and the resizer stops with RSZ-0022 on any repair
# call when it finds none. We replace the flow's two repair helpers with a note, so the
# block is placed and routed as written. Timing is still reported at every stage.
proc repair_timing_helper { args } {
  puts "gd8: repair_timing skipped, the library has no buffer"
}

proc repair_design_helper { } {
  puts "gd8: repair_design skipped, the library has no buffer"
}

# Clock tree
# CTS looks for a clock buffer before it looks at the clocks, and stops without one.
# A block whose clocks are all virtual has no tree to build, so we skip CTS there and
# hand any real clock to the flow's command, which then fails for want of a buffer.
if { [info commands gd8_clock_tree_synthesis] eq "" } {
  rename clock_tree_synthesis gd8_clock_tree_synthesis
}

proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      return [gd8_clock_tree_synthesis {*}$args]
    }
  }
  puts "gd8: clock_tree_synthesis skipped, every clock is virtual"
}
