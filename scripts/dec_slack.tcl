# ------------------------------------------------------------------------
# dec_slack.tcl  routed decimator at one Liberty corner
# ------------------------------------------------------------------------
foreach name {ROUTED_ODB ROUTED_SPEF CORNER_LIB DECIMATOR_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "$name is not set or not readable"
    }
}

# ---- routed block -------------------------------------------------------
read_db      $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_spef    $::env(ROUTED_SPEF)

# ---- constraints --------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- slack --------------------------------------------------------------
set setup_ns [worst_slack -max]
set hold_ns  [worst_slack -min]
if {abs($setup_ns) > 1e6 || abs($hold_ns) > 1e6} {
    error "no constrained path (setup $setup_ns, hold $hold_ns)"
}
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns $setup_ns"
puts "hold_slack_ns $hold_ns"

# ---- route violations ---------------------------------------------------
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    error "the routed block holds no DRC markers of the detailed router"
}
puts "drc_markers [$category getMarkerCount]"
puts "antenna_nets [check_antennas]"

# ---- cells and area -----------------------------------------------------
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area_um2 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|tap|decap)} [$master getName]]} continue
    incr cells
    set cell_area_um2 [expr {$cell_area_um2 + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "logic_cells $cells"
puts "cell_area_um2 [format %.1f $cell_area_um2]"
puts "die_um [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]"
