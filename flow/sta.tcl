# one library corner at a time, on the routed design and its extracted parasitics
foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

proc figure { name value } {
  puts "figure $name $value"
}

# mean insertion delay of the rising edge at the registers
proc tree_latency {} {
  set sum 0.0
  set count 0
  foreach pin [all_registers -clock_pins] {
    set sum [expr { $sum + ([get_property $pin arrival_min_rise] + [get_property $pin arrival_max_rise]) / 2.0 }]
    incr count
  }
  if { $count == 0 } {
    error "no register clock pin"
  }
  return [expr { $sum / $count }]
}

# the macro's clock at this corner's own tree latency
set latency [tree_latency]
set_clock_latency -source $latency [get_clocks macro_clk]
figure clock_latency $latency

# constraints and parasitics
check_setup -verbose > $::env(STA_PREFIX)_checks.txt
report_parasitic_annotation -report_unannotated > $::env(STA_PREFIX)_annotation.txt

# slack
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
figure setup_slack [sta::worst_slack -max]
figure hold_slack [sta::worst_slack -min]

# electrical limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]

# antennas and cells, once
if { $::env(STA_LAYOUT) } {
  figure antenna_nets [check_antennas -verbose]

  set cells 0
  set area 0
  foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if { [$master isFiller] } {
      continue
    }
    incr cells
    set area [expr { $area + [$master getWidth] * [$master getHeight] }]
  }
  set micron [[ord::get_db_tech] getDbUnitsPerMicron]
  figure cells $cells
  figure cell_area [expr { double($area) / $micron / $micron }]
  set core [[ord::get_db_block] getCoreArea]
  figure core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]
}
