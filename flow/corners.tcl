# ---------------------------------------------------------------------------
# corners.tcl            slack, power and size of the routed block
# ---------------------------------------------------------------------------
# Runs after the stock final report, on the extracted parasitics. The
# slacks carry the SDC's derates.

# ---------------------------------------------------------------------------
# Slack by corner
# ---------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup_slack_ps %.3f" $corner [sta::worst_slack -scene $corner -max]]
    puts $report [format "%-6s hold_slack_ps %.3f" $corner [sta::worst_slack -scene $corner -min]]
}

close $report

# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
# Slow corner, every data input toggling once in ten clock cycles

set_power_activity -input -activity 0.1 -duty 0.5
report_power -scene slow -format json -digits 4 > $::env(REPORTS_DIR)/6_power_slow.json

# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------
# Cells with a function, then taps, over the core. Fill and decap cells
# are of LEF class CORE SPACER here and are left out.

set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells  0
set area   0.0
set taps   0.0

foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set size   [expr {double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    switch [$master getType] {
        CORE_SPACER  {}
        CORE_WELLTAP { set taps [expr {$taps + $size}] }
        default      { incr cells; set area [expr {$area + $size}] }
    }
}

set core [expr {double([[$block getCoreArea] area]) / $micron / $micron}]
set die  [expr {double([[$block getDieArea] area]) / $micron / $micron}]

set report [open $::env(REPORTS_DIR)/6_block.rpt w]
puts $report "cells           $cells"
puts $report [format "cell_area_um2   %.2f" $area]
puts $report [format "core_area_um2   %.2f" $core]
puts $report [format "die_area_um2    %.2f" $die]
puts $report [format "utilisation_pct %.2f" [expr {100 * ($area + $taps) / $core}]]
close $report
