set work   $::env(FLOW_WORK)
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $work/results/ihp-sg13g2/cutos_logic/base
set out      $work/timing
set lib [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

# ROUTED DESIGN
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $platform/lib/$lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The constraints as held, derates included.
write_sdc -no_timestamp $out/$corner.sdc

# SLACK
set f [open $out/$corner.txt w]
puts $f "corner $corner $lib"
# worst_slack_cmd answers in seconds.
puts $f "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $f "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
close $f
check_setup -verbose > $out/${corner}_check_setup.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $out/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > $out/${corner}_hold.rpt

# CELLS AND ANTENNAS
if {$corner eq "slow"} {
  # Fill, decap, tap and antenna cells apart
  set count 0
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[regexp {^sg13g2_(fill|decap|antennanp)} [$master getName]] || [$master getType] ne "CORE"} {
      continue
    }
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set die [[ord::get_db_block] getDieArea]
  set f [open $out/cells.txt w]
  puts $f "cells $count"
  puts $f "cell_area_um2 [format %.1f [expr {$area / $dbu / $dbu}]]"
  puts $f "die_um [format %.2f [expr {double([$die dx]) / $dbu}]] [format %.2f [expr {double([$die dy]) / $dbu}]]"
  puts $f "antenna_nets [check_antennas -report_file $out/antennas.rpt]"
  close $f
}
