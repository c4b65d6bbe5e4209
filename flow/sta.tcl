# Final timing, antennas and cells

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set derate $::env(FLOW_DERATE_PCT)

# Load one library corner with the final database and its extracted wires
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate early paths down and late paths up
set_timing_derate -early [expr {1.0 - $derate / 100.0}]
set_timing_derate -late [expr {1.0 + $derate / 100.0}]

# List every endpoint that no clock checks, since its slack would read as infinite
check_setup -verbose -unconstrained_endpoints

puts "figure derate_pct = $derate"
puts "figure drv_violations_$corner = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"

if {$corner eq "typ"} {
  # Count the cells and the physical area, fill included
  set block [ord::get_db_block]
  set decap 0
  set logic 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[string match *decap* $name]} {
      incr decap
    }
    if {![string match *fill* $name] && ![string match *decap* $name]} {
      incr logic
      set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
    puts "instance [$inst getName] $name"
  }
  set dbu [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  puts "figure decap_cells = $decap"
  puts "figure cell_count = $logic"
  puts "figure cell_area_um2 = [format %.1f [expr {$area / $dbu / $dbu}]]"
  puts "figure die_area_um2 = [format %.1f [expr {[$die dx] * [$die dy] / double($dbu) / $dbu}]]"

  # Check the final wires for antenna violations
  puts "figure antenna_violations = [check_antennas]"

  # Report OpenSTA's leakage as a cross-check of the Liberty sum
  report_power -digits 6
} else {
  report_checks -path_delay min_max -group_path_count 1 -digits 3
  foreach {kind limit} {setup max hold min} {
    set slack [sta::worst_slack -$limit]
    if {![string is double -strict $slack] || abs($slack) > 1e9} {
      error "no finite $kind slack at the $corner corner"
    }
    puts "figure ${kind}_slack_${corner}_ns = [format %.4f $slack]"
  }
}
