# ==============================================================================
# timing.tcl   Routed timing of the conversion logic at one corner
# ==============================================================================
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# The SPEF is read again after the SDC, whose set_load is otherwise timed
# without the routed parasitics.
set ::clock_tree_built 1
read_spef $::env(FLOW_SPEF)
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3
puts "== worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Nets with two or more pins and no wire are unrouted.
set block    [ord::get_db_block]
set cells    0
set unrouted 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
set die  [$block getDieArea]
set unit [$block getDefUnits]

puts "== layout"
report_design_area
puts "logic cells $cells"
puts [format "die area %.1f um^2" [expr {double([$die dx]) * [$die dy] / $unit / $unit}]]
puts "unrouted nets $unrouted"
