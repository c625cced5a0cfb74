# LIBRARIES AND DESIGN
define_corners slow fast typical
read_liberty -corner slow $env(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $env(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $env(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
  read_spef -corner $corner $env(RESULTS)/6_final.spef
}

# SLACK
# A corner with no timed path keeps an infinite slack, which is written as a word so that the
# reader fails on it.
proc slack_ns {corner min_max} {
  set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
  if {abs($slack) > 1e-6} {
    return "untimed"
  }
  return [format "%.4f" [expr {$slack * 1e9}]]
}

set report [open $env(TIMING_REPORT) w]
foreach corner {slow fast} {
  puts $report "corner $corner"
  puts $report "setup_slack_ns [slack_ns $corner max]"
  puts $report "hold_slack_ns [slack_ns $corner min]"
}
close $report

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} >> $env(PATH_REPORT)
  report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} >> $env(PATH_REPORT)
}

# TYPICAL AREA AND POWER
# Both clocks at the nominal 100 MHz. early toggles in about half the reference cycles while the
# loop tracks, the register port and the resets stay still, and the rest follows from the cells.
create_clock -name ref -period 10.0 [get_ports clk]
create_clock -name fb -period 10.0 [get_ports fb]
set_propagated_clock [all_clocks]
set_power_activity -input_ports [get_ports early] -activity 0.5 -clock ref
set_power_activity -input_ports [get_ports {reg_we reg_addr[*] reg_wdata[*] en reg_reset_n}] -activity 0.0

# Fill, tap, decap and diode cells count in neither figure.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE" || [string match "*decap*" [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set report [open $env(TYPICAL_REPORT) w]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $area]
set core [$block getCoreArea]
puts $report [format "core_area_um2 %.1f" \
  [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $report
report_power -scene typical >> $env(TYPICAL_REPORT)

# SIMULATED ACTIVITY
# Each window's VCD replaces the activity of every pin that it names, which is every pin but the
# antenna diodes'.
if {[llength $env(POWER_RUNS)] == 0 || [llength $env(POWER_RUNS)] % 2} {
  error "POWER_RUNS must hold pairs of a VCD and its report"
}
foreach {vcd report} $env(POWER_RUNS) {
  read_vcd -scope $env(ACTIVITY_SCOPE) $vcd
  report_activity_annotation -report_unannotated > $report
  report_power -scene typical >> $report
}
