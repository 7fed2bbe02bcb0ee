# one corner at a time, run by measure/flow.py

foreach name {ROTATOR_RESULTS ROTATOR_LIBERTY ROTATOR_SDC ROTATOR_SUMMARY} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(ROTATOR_RESULTS)

read_liberty $::env(ROTATOR_LIBERTY)
read_db $results/6_final.odb
# the platform gives one set of extraction rules, so the same SPEF serves both corners
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(ROTATOR_SDC)

if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked paths" }

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set block [ord::get_db_block]

# every output must come through the flow driven by its own kit buffer, as in the schematic
set outputs 0
foreach bterm [$block getBTerms] {
  if {[$bterm getIoType] ne "OUTPUT"} continue
  incr outputs
  set drivers {}
  foreach iterm [[$bterm getNet] getITerms] {
    if {[$iterm isOutputSignal]} { lappend drivers "[[$iterm getInst] getName] ([[[$iterm getInst] getMaster] getName])" }
  }
  if {[llength $drivers] != 1 || ![string match "* (sg13g2_buf_2)" [lindex $drivers 0]]} {
    error "[$bterm getName] is driven by [join $drivers {, }], not by one sg13g2_buf_2"
  }
}
if {$outputs == 0} { error "the design has no output ports" }

# routing and size
set unrouted 0
set cells 0
set area 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]

set summary [open $::env(ROTATOR_SUMMARY) w]
puts $summary "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $summary "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $summary "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts $summary "unrouted_nets $unrouted"
puts $summary "cell_count $cells"
puts $summary "cell_area_um2 [format %.2f [expr {double($area) / $micron / $micron}]]"
puts $summary "die_area_um2 [format %.2f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"
close $summary
