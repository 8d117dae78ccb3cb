# ------------------------------------------------------------------
# report.tcl  slack, violations and size of the routed sacvco_cal
# ------------------------------------------------------------------

set corner   $::env(TIMING_CORNER)
set results  $::env(FLOW_RESULTS)
set reports  $::env(FLOW_REPORTS)
set out      $::env(REPORT_DIR)

# ------------------------------------------------------------ design

# Only this corner's Liberty is read, so no other corner's delays mix in.
foreach library $::env(TIMING_LIBS) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_sdc  $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ------------------------------------------------------------ timing

proc worst_path {delay file} {
    report_checks -path_delay $delay -group_path_count 1 -sort_by_slack -digits 3 \
        -fields {slew cap input_pins} > $file
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Startpoint: (\S+)} $text -> from] || ![regexp -line {^Endpoint: (\S+)} $text -> to]} {
        error "no $delay path in $file"
    }
    return "$from to $to"
}

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
set setup_path [worst_path max $out/setup_$corner.rpt]
set hold_path  [worst_path min $out/hold_$corner.rpt]
check_setup -verbose > $out/check_setup_$corner.rpt

puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
puts "path $corner setup: $setup_path"
puts "path $corner hold: $hold_path"

# ------------------------------------------------------------ violations

set channel [open $reports/5_route_drc.rpt]
set drc [regexp -all -line {^violation type:} [read $channel]]
close $channel
set antennas [check_antennas -report_file $out/antennas_$corner.rpt]

puts "routing_drc = $drc"
puts "antenna_nets = $antennas"

# ------------------------------------------------------------ size

set block [ord::get_db_block]
set unit  [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($unit * $unit)}]
}
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
