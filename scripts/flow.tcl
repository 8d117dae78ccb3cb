#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# flow.tcl  stock OpenROAD flow on sacvco_cal, and its judgement
# ------------------------------------------------------------------

proc stop {text} {
    puts stderr "flow.tcl: $text"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a tool with its output in a log, and returns the log's text.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        puts [join [lrange [split [slurp $log] "\n"] end-20 end] "\n"]
        stop "[file tail [lindex $args 0]] failed ($message), see $log"
    }
    return [slurp $log]
}

# Returns the one value printed as "name = number".
proc figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        stop "no single number for $name"
    }
    return [lindex $found 1]
}

# ------------------------------------------------------------ setup

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}
# The flow's make must not join a calling make's job server: under
# `make -j2 test` its steps ran out of order and stopped at the floorplan.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# the cores that signoff gives the command
set cores 1
if {[info exists env(OMP_NUM_THREADS)] && [string is integer -strict $env(OMP_NUM_THREADS)]} {
    set cores [expr {max(1, $env(OMP_NUM_THREADS))}]
}
set root   [pwd]
set work   [file join $env(SIGNOFF_DIR) orfs]
set config [file join $root flow config.mk]
set make   [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
                SACVCO_ROOT=$root NUM_CORES=$cores]
file mkdir $work

# ------------------------------------------------------------ flow

run $work/flow.log {*}$make
set base [file join ihp-sg13g2 sacvco_cal base]
set results [file join $work results $base]
set reports [file join $work reports $base]
foreach path [list $results/6_final.odb $results/6_final.spef $results/6_final.gds \
                  $reports/5_route_drc.rpt] {
    if {![file exists $path]} {
        stop "the flow left no [file tail $path]"
    }
}

# ------------------------------------------------------------ judgement

# Each corner is timed in a session of its own with only its Liberty.
set libraries [run $work/libraries.log {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES]
set slacks {}
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (.+)\$" $libraries -> libs]} {
        stop "no $key from the flow"
    }
    set env(TIMING_CORNER) $corner
    set env(TIMING_LIBS)   [string trim $libs]
    set env(FLOW_RESULTS)  $results
    set env(FLOW_REPORTS)  $reports
    set env(FLOW_SDC)      [file join $root flow constraint.sdc]
    set env(REPORT_DIR)    $work
    set text [run $work/report_$corner.log openroad -no_init -exit -threads 2 \
                  [file join $root flow report.tcl]]

    foreach check {setup hold} {
        set slack [figure $text ${check}_slack_${corner}_ns]
        if {![regexp -line "^path $corner $check: (.+)\$" $text -> path]} {
            stop "no $check path at $corner"
        }
        puts "${check}_slack_${corner}_ns = $slack"
        puts "  $check at $corner set by $path"
        lappend slacks $slack
    }
    set drc      [figure $text routing_drc]
    set antennas [figure $text antenna_nets]
    set cells    [figure $text cells]
    set area     [figure $text cell_area_um2]
}

# ------------------------------------------------------------ figures

puts "routing_drc = $drc"
puts "antenna_nets = $antennas"
puts "cells = $cells"
puts "cell_area_um2 = $area"
puts "violations = [expr {$drc + $antennas}]"
puts [format "worst_slack_ns = %.3f" [tcl::mathfunc::min {*}$slacks]]
