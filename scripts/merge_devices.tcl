#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# merge_devices.tcl  merge parallel MOS fingers of an extracted netlist
# ----------------------------------------------------------------------
#
# usage: tclsh scripts/merge_devices.tcl ?-ground FARADS? IN OUT
#
# Magic extracts every finger of a MOS device as a device of its own, and
# the compact model's cost follows the instance count. Fingers of one
# model and length on the same gate, bulk and pair of channel nets become
# one instance with their widths, finger counts, areas and perimeters
# summed. A device whose four terminals are one net is a shorted dummy and
# is dropped. With -ground, a coupling capacitor below that value goes to
# ground at both of its nets, so that each net keeps its total
# capacitance, and the capacitors from one net to ground are summed.
# Every other line is kept as it is.

namespace eval merge {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# SPICE number with an optional scale suffix
proc merge::number {text} {
    variable scales
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $scales {
        set length [string length $suffix]
        set mantissa [string range $text 0 end-$length]
        if {[string range $text end-[expr {$length - 1}] end] eq $suffix
                && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "'$text' is not a number"
}

# {name nodes model parameters} of an instance line, parameters as a dict
proc merge::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set plain {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "node after a parameter in '$line'"
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] < 2} {
        error "instance without nodes in '$line'"
    }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [string tolower [lindex $plain end]] \
        $parameters]
}

# Couplings below limit moved to ground at both nets, and the capacitors
# to ground summed into one for each net, written where the first of them
# stood.
proc merge::ground {text limit {ground gnd}} {
    set totals [dict create]
    set result {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            lappend result [list line $line]
            continue
        }
        set value [number $value]
        if {$a eq $ground || $b eq $ground} {
            set nets [list [expr {$a eq $ground ? $b : $a}]]
        } elseif {$value < $limit} {
            set nets [list $a $b]
        } else {
            lappend result [list line $line]
            continue
        }
        foreach net $nets {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
                lappend result [list net $net]
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    set lines {}
    set count 0
    foreach entry $result {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend lines $value
        } else {
            lappend lines [format "Cground%d %s %s %.6g" $count $value $ground \
                [dict get $totals $value]]
            incr count
        }
    }
    return [join $lines \n]
}

# Merged netlist text from extracted netlist text
proc merge::netlist {text} {
    variable models
    set lines [split $text \n]
    set groups [dict create]
    set order {}
    set output {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} {
            lappend output [list line $line]
            continue
        }
        lassign [instance $line] name nodes model parameters
        if {$model ni $models} {
            lappend output [list line $line]
            continue
        }
        if {[llength $nodes] != 4} {
            error "$name has [llength $nodes] nodes, a MOS device has 4"
        }
        lassign $nodes drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$name has no $key"
            }
        }
        set channel [lsort [list $drain $source]]
        set key [list $model $gate $bulk $channel [number [dict get $parameters l]]]
        set fingers [expr {[dict exists $parameters ng] ? int([number [dict get $parameters ng]]) : 1}]
        set sums [dict create w [number [dict get $parameters w]] ng $fingers]
        # areas and perimeters follow the first finger's drain and source
        foreach {area perimeter} {as ps ad pd} {
            foreach item [list $area $perimeter] {
                dict set sums $item [expr {[dict exists $parameters $item]
                    ? [number [dict get $parameters $item]] : 0.0}]
            }
        }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source \
                model $model parameters $parameters sums $sums]
            lappend output [list group $key]
            continue
        }
        set group [dict get $groups $key]
        set total [dict get $group sums]
        set swapped [expr {$drain ne [dict get $group drain]}]
        foreach item {w ng as ps ad pd} {
            set target $item
            if {$swapped} {
                set target [string map {as ad ad as ps pd pd ps} $item]
            }
            dict set total $target [expr {[dict get $total $target] + [dict get $sums $item]}]
        }
        dict set group sums $total
        dict set groups $key $group
    }

    set result {}
    foreach entry $output {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        set group [dict get $groups $value]
        lassign $value model gate bulk
        set parameters [dict get $group parameters]
        set sums [dict get $group sums]
        dict set parameters w [format %.6g [dict get $sums w]]
        dict set parameters ng [dict get $sums ng]
        foreach item {as ad ps pd} {
            dict set parameters $item [format %.6g [dict get $sums $item]]
        }
        set words [list [dict get $group name] [dict get $group drain] $gate \
            [dict get $group source] $bulk $model]
        dict for {key parameter} $parameters {
            lappend words $key=$parameter
        }
        lappend result [join $words " "]
    }
    return [join $result \n]
}

proc merge::main {arguments} {
    set limit ""
    if {[lindex $arguments 0] eq "-ground"} {
        set arguments [lassign $arguments option limit]
        if {[catch {number $limit} limit] || $limit <= 0} {
            error "-ground takes a positive capacitance"
        }
    }
    if {[llength $arguments] != 2} {
        error "usage: merge_devices.tcl ?-ground FARADS? IN OUT"
    }
    lassign $arguments in out
    if {![file readable $in]} {
        error "extracted netlist $in does not exist"
    }
    set channel [open $in r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.subckt\s} $text]} {
        error "$in holds no subcircuit"
    }
    set merged [netlist $text]
    if {$limit ne ""} {
        set merged [ground $merged $limit]
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "* generated by scripts/merge_devices.tcl from $in, do not edit"
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $::argv} message]} {
        puts stderr "merge_devices: $message"
        exit 1
    }
}
