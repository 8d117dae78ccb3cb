#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# logic.tcl  logic bench and reset test of sacvco_cal
# ------------------------------------------------------------------

proc stop {text} {
    puts stderr "logic.tcl: $text"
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
        puts [slurp $log]
        stop "[file tail [lindex $args 0]] failed ($message), see $log"
    }
    return [slurp $log]
}

# Returns the one value printed as "name = number".
proc figure {text name} {
    set found [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
    if {[llength $found] != 2} {
        stop "the simulation printed [expr {[llength $found] / 2}] lines '$name = N'"
    }
    return [lindex $found 1]
}

# ------------------------------------------------------------ inputs

if {![info exists env(SIGNOFF_DIR)]} {
    stop "SIGNOFF_DIR is not set"
}
set work  $env(SIGNOFF_DIR)
set root  [pwd]
set rtl   [list $root/rtl/sacvco_cal.sv $root/rtl/cal_counter.sv]
set model $root/model/sacvco_model.sv
set typical_table $root/tests/cases/model_table_typical.txt
set fast_table    $root/tests/cases/model_table_fast.txt

foreach path [list {*}$rtl $model $typical_table $fast_table \
                  $root/benches/logic_tb.sv $root/benches/logic_reset_tb.sv] {
    if {![file readable $path]} {
        stop "missing $path"
    }
}

# ------------------------------------------------------------ bench

run $work/logic_compile.log iverilog -g2012 -o $work/logic_tb.vvp -s logic_tb \
    "-Plogic_tb.TYPICAL_TABLE=\"$typical_table\"" \
    "-Plogic_tb.FAST_TABLE=\"$fast_table\"" \
    $root/benches/logic_tb.sv $model {*}$rtl
set bench [run $work/logic_tb.log vvp -n $work/logic_tb.vvp]
puts -nonewline $bench
figure $bench failures

# ------------------------------------------------------------ reset

run $work/logic_reset_compile.log iverilog -g2012 -o $work/logic_reset_tb.vvp \
    -s logic_reset_tb $root/benches/logic_reset_tb.sv {*}$rtl
set reset [run $work/logic_reset_tb.log vvp -n $work/logic_reset_tb.vvp]
puts -nonewline $reset
figure $reset reset_unknowns
