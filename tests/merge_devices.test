# ----------------------------------------------------------------------
# merge_devices.test  tests of the finger merge of extracted netlists
# ----------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_devices.tcl]
set script [file join $root scripts merge_devices.tcl]
set case [file join $root tests cases fingers_extracted.spice]

proc read_case {} {
    set channel [open $::case r]
    set text [read $channel]
    close $channel
    return $text
}

# instance lines of a merged netlist, by name
proc merged {} {
    set result [dict create]
    foreach line [split [merge::netlist [read_case]] \n] {
        if {[regexp {^(X\d+) } $line -> name]} {
            dict set result $name $line
        }
    }
    return $result
}

proc parameter {line key} {
    regexp " $key=(\\S+)" $line -> value
    return [format %.4g [merge::number $value]]
}

# ----------------------------------------------------------------------
# numbers
# ----------------------------------------------------------------------
test merge-1.1 {scale suffixes are read} -body {
    lmap text {0.57p 3.38u 0.584m 1e-15 2meg 4} {format %.4g [merge::number $text]}
} -result {5.7e-13 3.38e-06 0.000584 1e-15 2e+06 4}

test merge-1.2 {a word that is no number fails} -body {
    merge::number 3.3x
} -returnCodes error -result {'3.3x' is not a number}

# ----------------------------------------------------------------------
# merging
# ----------------------------------------------------------------------
test merge-2.1 {parallel fingers become one device of summed width and fingers} -body {
    set line [dict get [merged] X0]
    list [parameter $line w] [parameter $line ng] [parameter $line l] \
        [lrange [split $line] 1 5]
} -result {9e-06 3 1.3e-07 {swp gate swn gnd sg13_lv_nmos}}

# X1 is turned round, so its as (0.4p at swp) joins the drain side and its
# ad (0.6p at swn) the source side: ad 0.57 + 0.4 + 0.57, as 0.5 + 0.6 + 0.
test merge-2.2 {a finger turned round adds its source to the drain side} -body {
    set line [dict get [merged] X0]
    lmap key {ad as pd ps} {parameter $line $key}
} -result {1.54e-12 1.1e-12 9.76e-06 6.7e-06}

test merge-2.3 {a shorted dummy is dropped and the merged fingers are gone} -body {
    lsort [dict keys [merged]]
} -result {X0 X4 X5 X6 X7}

test merge-2.4 {other gates, other lengths and other devices stay apart} -body {
    set devices [merged]
    list [parameter [dict get $devices X4] w] [parameter [dict get $devices X5] w] \
        [parameter [dict get $devices X6] w] [dict get $devices X7]
} -result {2e-06 2e-06 3e-06 {X7 tp swp cap_cmim l=3.78u w=3.78u}}

test merge-2.5 {every capacitor and the subcircuit lines are kept} -body {
    set text [merge::netlist [read_case]]
    list [regexp -all -line {^Cw} $text] [regexp -all -line {^\.subckt cell} $text] \
        [regexp -all -line {^\.ends} $text]
} -result {2 1 1}

# ----------------------------------------------------------------------
# grounding small couplings
# ----------------------------------------------------------------------
set couplings ".subckt c a b gnd
Cw0 a b 0.05f
Cw1 a gnd 1f
Cw2 a b 0.3f
Cw3 b gnd 2f
Cw4 gnd b 0.5f
.ends"

test merge-4.1 {a small coupling goes to ground at both nets, a large one stays} -body {
    set lines [split [merge::ground $couplings 0.1e-15] \n]
    list [lsearch -inline -all $lines {Cw2 *}] [llength [lsearch -all $lines {Cground*}]] \
        [lsearch -all -inline $lines {Cw[0134] *}]
} -result {{{Cw2 a b 0.3f}} 2 {}}

test merge-4.2 {each net keeps its total capacitance to ground} -body {
    set totals {}
    foreach line [split [merge::ground $couplings 0.1e-15] \n] {
        if {[regexp {^Cground\d+ (\S+) gnd (\S+)$} $line -> net value]} {
            lappend totals $net [format %.3g $value]
        }
    }
    set totals
} -result {a 1.05e-15 b 2.55e-15}

test merge-4.3 {a ground limit that is no positive capacitance fails} -body {
    exec tclsh $script -ground -1f $case [file join [temporaryDirectory] out.spice]
} -returnCodes error -result {merge_devices: -ground takes a positive capacitance}

# ----------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------
test merge-3.1 {a MOS device without four nodes fails} -body {
    merge::netlist ".subckt c a b\nX0 a b sg13_lv_nmos w=1u l=0.13u\n.ends"
} -returnCodes error -result {X0 has 2 nodes, a MOS device has 4}

test merge-3.2 {a MOS device without a width fails} -body {
    merge::netlist ".subckt c a b\nX0 a b a 0 sg13_lv_nmos l=0.13u\n.ends"
} -returnCodes error -result {X0 has no w}

test merge-3.3 {a missing netlist fails} -body {
    exec tclsh $script [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {merge_devices: extracted netlist * does not exist}

test merge-3.4 {a file with no subcircuit fails} -body {
    exec tclsh $script [makeFile "* nothing\n" empty.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {merge_devices: * holds no subcircuit}

test merge-3.5 {the written netlist says what made it} -body {
    set out [file join [temporaryDirectory] merged.spice]
    exec tclsh $script $case $out
    set channel [open $out r]
    set first [gets $channel]
    close $channel
    string match "* generated by scripts/merge_devices.tcl*" $first
} -cleanup {
    file delete $out
} -result 1

cleanupTests
