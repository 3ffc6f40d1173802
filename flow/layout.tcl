# Antenna check, die and cell count of the routed sequencer: openroad -exit layout.tcl

read_liberty $::env(LAYOUT_LIBERTY)
read_db $::env(LAYOUT_ODB)

set block [ord::get_db_block]
set die [$block getDieArea]
set microns [$block getDbUnitsPerMicron]

# Fill cells count as layout, not as logic.
set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}

set nets [check_antennas -report_file $::env(LAYOUT_OUT)/antennas.rpt]

set summary [open $::env(LAYOUT_OUT)/layout.txt w]
puts $summary "die_um [expr {double([$die dx]) / $microns}] [expr {double([$die dy]) / $microns}]"
puts $summary "cells $cells"
puts $summary "registers [llength [all_registers -cells]]"
puts $summary "antenna_nets $nets"
close $summary
