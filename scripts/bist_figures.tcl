# ------------------------------------------------------------------------
# bist_figures.tcl  routed controller timed at one corner
# ------------------------------------------------------------------------

set results $::env(BIST_RESULTS)
set corner  $::env(BIST_CORNER)

read_liberty $::env(BIST_LIB)
read_db $results/6_final.odb
set sta_recovery_removal_checks_enabled 1

# The SDC is read on the built tree, so the port budgets take a reference
# pin at the mean clock arrival of the extracted tree. The SPEF is read
# again after it because set_load leaves the nets timed wrongly until then.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(BIST_SDC)
read_spef $results/6_final.spef

# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -to [get_ports {we wa[0] din[0]}] -format end
report_checks -path_delay min -to [get_ports {we wa[0] din[0]}] -format end

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e3} {
        puts stderr "no $name path was timed at $corner"
        exit 1
    }
}

# DOUT hold at the controller, against the working 1.0 ns of the SDC
set dout_path [lindex [find_timing_paths -from [get_ports {dout[*]}] -path_delay min] 0]
set dout_hold [get_property $dout_path slack]

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# logic cells, without fill and taps
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

puts [format "setup_slack_%s_ns = %.4f"     $corner $setup]
puts [format "hold_slack_%s_ns = %.4f"      $corner $hold]
puts [format "dout_hold_slack_%s_ns = %.4f" $corner $dout_hold]
puts [format "cells_%s = %d"                $corner $cells]
puts [format "cell_area_%s_um2 = %.1f"      $corner $cell_area]
puts [format "core_area_%s_um2 = %.1f"      $corner $core_area]
