# Timing, power and size of the routed logic

set results $::env(RESULTS_DIR)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set report [open $::env(REPORT_FILE) w]

# Load the routed design at the flow's corners and the typical one
define_corners slow fast typical
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $library/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack at each corner
foreach corner {slow fast typical} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}

# Cells and area
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_WELLTAP CORE_SPACER}} continue
  incr cells
}
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]
puts $report "cells $cells"
puts $report [format "core_area_um2 %.1f" $core_area]

# Power at the typical corner
set clocked [lindex [sta::design_power [sta::find_scene typical]] 3]

# ref_ok is a clock only so that ref_loss is timed. It stays high while the
# loop is locked, so the second figure holds it there instead of at 50 MHz.
delete_clock [get_clocks ref_ok]
set_power_activity -input_port ref_ok -activity 0
set steady [lindex [sta::design_power [sta::find_scene typical]] 3]
puts $report [format "power typical ref_ok_steady_mw %.4f ref_ok_clocked_mw %.4f" \
  [expr {$steady * 1e3}] [expr {$clocked * 1e3}]]

close $report
