# Routed logic timing, one corner

foreach file $::env(PLL_FLOW_LIBERTY) {
  read_liberty $file
}
read_db $::env(PLL_FLOW_ODB)

# Read the SPEF ahead of the SDC, which measures the tree for its port delays
if {$::env(PLL_FLOW_SPEF) ne ""} {
  read_spef $::env(PLL_FLOW_SPEF)
}
set ::clock_tree_built $::env(PLL_FLOW_TREE)
source $::env(PLL_FLOW_SDC)

set section $::env(PLL_FLOW_SECTION)
puts "pll_flow begin $section"

# register endpoints without a timed path
# OpenSTA counts the set and reset pins as data pins too, and one of them is tied
# off on every flop, so only D pins are checked.
set registers 0
set untimed {}
foreach pin [all_registers -data_pins] {
  if {[get_property $pin lib_pin_name] ne "D"} {
    continue
  }
  incr registers
  if {[llength [find_timing_paths -to $pin -path_delay max]] == 0} {
    lappend untimed [get_full_name $pin]
  }
}
puts "register endpoints $registers"
puts "unconstrained register endpoints [llength $untimed]"
foreach pin $untimed {
  puts "unconstrained pin $pin"
}

# slack, cells and area of the routed block
if {$::env(PLL_FLOW_SPEF) ne ""} {
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3

  set cells 0
  foreach instance [[ord::get_db_block] getInsts] {
    set master [[$instance getMaster] getName]
    if {![string match {TAPCELL*} $master] && ![string match {FILLER*} $master]
        && ![string match {DECAP*} $master]} {
      incr cells
    }
  }
  puts "cells $cells"
  report_design_area
}

puts "pll_flow end $section"

# power of the routed block
# No activity is annotated, so OpenSTA's defaults hold: 0.1 transitions per period of the
# fastest clock (fb) at every input, propagated through the cells' functions.
if {$::env(PLL_FLOW_SPEF) ne ""} {
  puts "pll_flow begin $section power"
  report_power -digits 6
  puts "pll_flow end $section power"
}
