# ----------------------------------------------------------------------
# count_error.test  tests of the counter advance measurement
# ----------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count_error.tcl]
set script [file join $root scripts count_error.tcl]

# ----------------------------------------------------------------------
# synthetic counter waveforms
# ----------------------------------------------------------------------
# A div_out square wave of the given period and first rising edge, enable
# high from 25 to 45 ns, and a counter that behaves as cal_counter: cleared
# on the edge where the first flop sees enable, stepping while the second
# does. fault is none, miss (edge number N is not counted), extra (edge
# number N counts twice) or stuck (the count stays at zero).
proc counter_wave {path args} {
    array set option {-period 4.9e-9 -first 1.3e-9 -stop 60e-9 -fault none -at 2
        -supply 1.2 -step 20e-12 -open 25e-9 -close 45e-9}
    array set option $args
    set period $option(-period)
    set supply $option(-supply)
    set edges {}
    for {set time $option(-first)} {$time < $option(-stop)} {set time [expr {$time + $period}]} {
        lappend edges $time
    }

    # counter value after each edge
    set meta 0
    set sync 0
    set count 0
    set values {}
    set counted 0
    foreach edge $edges {
        set enable [expr {$edge >= $option(-open) && $edge < $option(-close)}]
        if {$meta && !$sync} {
            set count 0
        } elseif {$sync} {
            incr counted
            switch -- $option(-fault) {
                miss  { if {$counted != $option(-at)} { incr count } }
                extra { incr count [expr {$counted == $option(-at) ? 2 : 1}] }
                stuck {}
                default { incr count }
            }
        }
        set sync $meta
        set meta $enable
        lappend values $count
    }

    set channel [open $path w]
    set header "time v(div_out) v(enable)"
    for {set bit 0} {$bit < 12} {incr bit} {
        append header " v(count$bit)"
    }
    puts $channel $header
    set index -1
    set count 0
    for {set step 0} {$step * $option(-step) <= $option(-stop)} {incr step} {
        set time [expr {$step * $option(-step)}]
        while {$index + 1 < [llength $edges]
                && [lindex $edges [expr {$index + 1}]] + 25e-12 <= $time} {
            incr index
            set count [lindex $values $index]
        }
        # square wave with 40 ps edges
        set phase [expr {fmod($time - $option(-first) + 10 * $period, $period)}]
        set rise [expr {min(1.0, max(0.0, ($phase + 20e-12) / 40e-12))}]
        if {$phase > $period - 20e-12} {
            set rise [expr {($phase - $period + 20e-12) / 40e-12}]
        }
        if {$phase > $period / 2 - 20e-12 && $phase <= $period - 20e-12} {
            set rise [expr {max(0.0, 1.0 - ($phase - $period / 2 + 20e-12) / 40e-12)}]
        }
        set enable [expr {($time >= $option(-open) && $time < $option(-close)) ? $supply : 0}]
        set line [format "%.6e %.6e %.6e" $time [expr {$supply * $rise}] $enable]
        for {set bit 0} {$bit < 12} {incr bit} {
            append line [format " %.6e" [expr {(($count >> $bit) & 1) * $supply}]]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

proc measure_file {path {supply 1.2}} {
    count_error::measure [wavefile::read_columns $path] $supply 25e-9 45e-9
}

set directory [makeDirectory count_error_cases]

# ----------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------
test count_error-1.1 {a correct counter gives 0 at the synchroniser's latency} -body {
    measure_file [counter_wave [file join $directory correct.txt]]
} -result {0 2}

test count_error-1.2 {a correct counter gives 0 with five edges in the window} -body {
    measure_file [counter_wave [file join $directory five.txt] -first 0.2e-9 -period 4.1e-9]
} -result {0 2}

test count_error-1.3 {one missed edge gives 1} -body {
    lindex [measure_file [counter_wave [file join $directory miss.txt] -fault miss -at 3]] 0
} -result 1

test count_error-1.4 {a missed first edge gives 1} -body {
    lindex [measure_file [counter_wave [file join $directory first.txt] -fault miss -at 1]] 0
} -result 1

test count_error-1.5 {one extra edge gives 1} -body {
    lindex [measure_file [counter_wave [file join $directory extra.txt] -fault extra -at 2]] 0
} -result 1

test count_error-1.6 {a stuck counter gives the four edges of the window} -body {
    measure_file [counter_wave [file join $directory stuck.txt] -fault stuck]
} -result {4 2}

test count_error-1.7 {the threshold follows the logic supply} -body {
    measure_file [counter_wave [file join $directory low.txt] -supply 1.08] 1.08
} -result {0 2}

test count_error-1.9 {an edge on the enable ramp below threshold is outside the window} -setup {
    set path [counter_wave [file join $directory late.txt] -first 0.52e-9 -open 25.04e-9]
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file dirname $path]
    set ::env(SIGNOFF_VDD_LOGIC) 1.2
} -body {
    exec tclsh $script $path 1.2
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD_LOGIC)
} -match glob -result {*window 2.50?e-08 to 4.*e-08 s*count_error = 0}

test count_error-1.8 {a run that ends before the last edge is registered fails} -body {
    measure_file [counter_wave [file join $directory short.txt] -stop 50e-9]
} -returnCodes error -match glob -result {waveform ends at 5e-08 s, before the counter*}

# ----------------------------------------------------------------------
# command line, as signoff runs the post command
# ----------------------------------------------------------------------
test count_error-2.1 {the post command reads counter.txt in SIGNOFF_DIR} -setup {
    set run [makeDirectory run [file join $directory]]
    counter_wave [file join $run counter.txt] -fault stuck
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_VDD_LOGIC) 1.2
} -body {
    exec tclsh $script
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD_LOGIC)
} -match glob -result {*count_error = 4}

test count_error-2.2 {a missing file fails} -body {
    exec tclsh $script [file join $directory no_such_file.txt] 1.2
} -returnCodes error -match glob -result {count_error: waveform file *no_such_file.txt does not exist}

test count_error-2.3 {a garbled file fails with the line that is wrong} -setup {
    set path [file join $directory garbled.txt]
    counter_wave $path
    set channel [open $path a]
    puts $channel "6.1e-08 1.2 0 0 0 O 0 0 0 0 0 0 0 0 0"
    close $channel
} -body {
    exec tclsh $script $path 1.2
} -returnCodes error -match glob -result {*line * holds 'O', which is not a number}

test count_error-2.4 {a file without the count columns fails} -setup {
    set path [file join $directory columns.txt]
    set channel [open $path w]
    puts $channel "time v(div_out) v(enable)\n0 0 0\n1e-9 1.2 0\n2e-9 0 0\n3e-9 1.2 0\n4e-9 0 0"
    close $channel
} -body {
    exec tclsh $script -window 0 2e-9 $path 1.2
} -returnCodes error -match glob -result {*has no column count0*}

test count_error-2.5 {a missing SIGNOFF_DIR fails} -body {
    exec env -u SIGNOFF_DIR tclsh $script
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test count_error-2.6 {-drop deletes the waveform once the figure is printed} -setup {
    set run [makeDirectory dropped [file join $directory]]
    set path [file join $run counter.txt]
    counter_wave $path
} -body {
    set output [exec tclsh $script -drop $path 1.2]
    list [regexp -line {^count_error = 0$} $output] [file exists $path]
} -result {1 0}

cleanupTests
