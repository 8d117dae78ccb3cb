#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# count_error.tcl  counter advance against div_out edges
# ------------------------------------------------------------------
#
# usage: tclsh scripts/count_error.tcl ?-window START END? ?-drop? ?FILE? ?VDD_LOGIC?
#
# FILE defaults to counter.txt in $SIGNOFF_DIR and VDD_LOGIC to
# $SIGNOFF_VDD_LOGIC, as signoff runs the startup bench's post command.
# -drop deletes FILE once the figure is printed: the startup runs' counter
# waveforms come to 150 MB, and signoff copies the project whole for each
# planted fault.

source [file join [file dirname [file normalize [info script]]] wavefile.tcl]

namespace eval count_error {
    variable bits 12
}

# Counter value at every sample, from the bit columns.
proc count_error::counts {data threshold} {
    variable bits
    set columns {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend columns [wavefile::column $data count$bit]
    }
    set result {}
    set length [llength [lindex $columns 0]]
    for {set i 0} {$i < $length} {incr i} {
        set value 0
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set value [expr {2 * $value + ([lindex $columns $bit $i] >= $threshold)}]
        }
        lappend result $value
    }
    return $result
}

proc count_error::count_at {times counts time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return [lindex $counts $low]
}

# Returns {error latency}: the absolute difference between the counter's
# advance and the rising div_out edges in [start, end), and the latency in
# edges at which the counter registers an edge.
#
# The counter's value after edge k is read half a period later. Its latency
# is the first edge after the window opens at which it steps by exactly one
# (two for the synchroniser of cal_counter), and the advance is taken over
# the window's edges shifted by that latency. A counter that never steps is
# read with a latency of two.
proc count_error::measure {data vdd_logic start end} {
    set threshold [expr {$vdd_logic / 2.0}]
    set times [wavefile::column $data time]
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    if {$first_time > $start || $last_time < $end} {
        error [format "waveform covers %.3g to %.3g s, not the window %.3g to %.3g s" \
            $first_time $last_time $start $end]
    }

    set edges [wavefile::crossings $times [wavefile::column $data div_out] $threshold rise]
    if {[llength $edges] < 2} {
        error "fewer than two div_out edges, so the period is unknown"
    }
    set inside {}
    set index 0
    foreach edge $edges {
        if {$edge >= $start && $edge < $end} {
            lappend inside $index
        }
        incr index
    }
    if {[llength $inside] == 0} {
        error [format "no rising div_out edge in the window %.3g to %.3g s" $start $end]
    }

    # median period
    set periods {}
    foreach early [lrange $edges 0 end-1] late [lrange $edges 1 end] {
        lappend periods [expr {$late - $early}]
    }
    set periods [lsort -real $periods]
    set half [expr {[lindex $periods [expr {[llength $periods] / 2}]] / 2.0}]

    # counter value after each edge
    set counts [counts $data $threshold]
    set after {}
    foreach edge $edges {
        set time [expr {$edge + $half}]
        lappend after [expr {$time <= $last_time ? [count_at $times $counts $time] : ""}]
    }
    set before_first [count_at $times $counts [expr {[lindex $edges 0] - $half}]]

    set opening [lindex $inside 0]
    set closing [lindex $inside end]
    set latency 2
    for {set shift 1} {$shift <= 4} {incr shift} {
        set k [expr {$opening + $shift}]
        set previous [expr {$k == 0 ? $before_first : [lindex $after [expr {$k - 1}]]}]
        set current [lindex $after $k]
        if {$current eq "" || $previous eq ""} {
            break
        }
        if {$current - $previous == 1} {
            set latency $shift
            break
        }
    }

    set last [expr {$closing + $latency}]
    if {$last >= [llength $edges] || [lindex $after $last] eq ""} {
        error [format "waveform ends at %.3g s, before the counter has registered\
            the window's last edge (%d edges later)" $last_time $latency]
    }
    set base [expr {$opening + $latency - 1}]
    set advance [expr {[lindex $after $last] - [lindex $after $base]}]
    return [list [expr {abs($advance - [llength $inside])}] $latency]
}

# The count window as the counter sees it, from the enable column's first
# rising and the next falling crossing of half the logic supply. An edge on
# the enable ramp below that level is not yet in the window.
proc count_error::window {data vdd_logic} {
    set threshold [expr {$vdd_logic / 2.0}]
    set times [wavefile::column $data time]
    set enable [wavefile::column $data enable]
    set rises [wavefile::crossings $times $enable $threshold rise]
    if {[llength $rises] == 0} {
        error "enable never rises through [format %.3g $threshold] V"
    }
    set start [lindex $rises 0]
    foreach fall [wavefile::crossings $times $enable $threshold fall] {
        if {$fall > $start} {
            return [list $start $fall]
        }
    }
    error [format "enable does not fall after it rises at %.3g s" $start]
}

proc count_error::main {arguments} {
    set start ""
    set end ""
    set drop 0
    set positional {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -window {
                set arguments [lassign $arguments start end]
            }
            -drop {
                set drop 1
            }
            default {
                lappend positional $word
            }
        }
    }
    if {[llength $positional] > 2} {
        error "usage: count_error.tcl ?-window START END? ?-drop? ?FILE? ?VDD_LOGIC?"
    }
    lassign $positional path vdd_logic
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no waveform file given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) counter.txt]
    }
    if {$vdd_logic eq ""} {
        if {![info exists ::env(SIGNOFF_VDD_LOGIC)]} {
            error "no logic supply given and SIGNOFF_VDD_LOGIC is not set"
        }
        set vdd_logic $::env(SIGNOFF_VDD_LOGIC)
    }
    if {![string is double -strict $vdd_logic]} {
        error "VDD_LOGIC '$vdd_logic' is not a number"
    }
    if {$vdd_logic <= 0} {
        error "the logic supply $vdd_logic V is not positive"
    }

    set data [wavefile::read_columns $path]
    if {$start eq ""} {
        lassign [window $data $vdd_logic] start end
    }
    foreach {name value} [list START $start END $end] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$end <= $start} {
        error "the window ends before it starts"
    }
    lassign [measure $data $vdd_logic $start $end] count_error latency
    puts "count_error: counter registers a div_out edge $latency edges later"
    puts [format "count_error: window %.4g to %.4g s" $start $end]
    puts "count_error = $count_error"
    if {$drop} {
        file delete $path
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {count_error::main $::argv} message]} {
        puts stderr "count_error: $message"
        exit 1
    }
}
