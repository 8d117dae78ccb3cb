# ----------------------------------------------------------------------
# probes.tcl  device stress probes from the circuit hierarchy
# ----------------------------------------------------------------------
#
# tclsh scripts/probes.tcl ?-from T? ?-to T? ?-lvfrom T? ?-copies GLOB?
#     OUT TOP_INSTANCE FILE...
#
# TOP_INSTANCE is the bench's instance line, for example
# "xdut vcc vdd 0 iref vtune vhold b3 b2 b1 b0 outp outn div_out sacvco".
# OUT.save receives a .save card for the deck to .include, and OUT.meas a
# control section to `source` after the transient, whose measures leave
# vce_peak_v and lv_peak_v, with the worst device in vce_worst and lv_worst.

namespace eval probes {
    # kit devices by terminal order
    variable npn {npn13g2 {c b e bn}}
    variable lv  {sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b}}
    # kit parts that carry no stress probe
    variable passive {rppd rhigh rsil cap_cmim cap_rfcmim cparasitic ptap1
        ntap1 sg13_hv_nmos sg13_hv_pmos npn13g2l npn13g2v rparasitic}
}

# SPICE cards with continuations joined and comments dropped
proc probes::cards {text} {
    set cards {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        regsub {\s*[;$].*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "continuation line with nothing to continue: $line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# subcircuit name -> {ports instances}, each instance {name nodes model}
proc probes::parse {texts} {
    set subckts [dict create]
    foreach text $texts {
        set current ""
        foreach card [cards $text] {
            set words [regexp -all -inline {\S+} $card]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} break
                        lappend ports $word
                    }
                    dict set subckts $current [list $ports {}]
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current eq ""} continue
                    set plain {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} break
                        lappend plain $word
                    }
                    if {[llength $plain] < 2} {
                        error "instance without nodes: $card"
                    }
                    set instance [list [lindex $words 0] \
                        [lrange $plain 0 end-1] [lindex $plain end]]
                    set body [dict get $subckts $current]
                    lset body 1 end+1 $instance
                    dict set subckts $current $body
                }
            }
        }
    }
    return $subckts
}

# flat list of {kind path nodes} for stressed devices below one instance
proc probes::flatten {subckts name nodes model prefix} {
    variable npn
    variable lv
    variable passive
    if {[dict exists $npn $model]} {
        return [list [list npn $prefix$name $nodes]]
    }
    if {[dict exists $lv $model]} {
        return [list [list lv $prefix$name $nodes]]
    }
    if {$model in $passive} {
        return {}
    }
    if {![dict exists $subckts $model]} {
        error "unknown subcircuit $model in $prefix$name"
    }
    lassign [dict get $subckts $model] ports instances
    if {[llength $ports] != [llength $nodes]} {
        error "$prefix$name has [llength $nodes] nodes, $model has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set path $prefix$name.
    set found {}
    foreach instance $instances {
        lassign $instance inner innernodes innermodel
        set resolved {}
        foreach node $innernodes {
            if {[dict exists $map $node]} {
                lappend resolved [dict get $map $node]
            } elseif {$node in {0 gnd!}} {
                lappend resolved 0
            } else {
                lappend resolved $path$node
            }
        }
        lappend found {*}[flatten $subckts $inner $resolved $innermodel $path]
    }
    return $found
}

proc probes::devices {top texts} {
    set words [regexp -all -inline {\S+} [string tolower $top]]
    set subckts [parse $texts]
    return [flatten $subckts [lindex $words 0] [lrange $words 1 end-1] \
        [lindex $words end] ""]
}

# Devices whose path matches one of the globs are left out. The bench
# must guarantee that each is an exact copy, with identical drive, of a
# device that stays probed. A glob that matches nothing fails, so that a
# renamed instance cannot silently drop the option.
proc probes::prune {devices globs} {
    set kept {}
    set matched [dict create]
    foreach device $devices {
        set path [lindex $device 1]
        set copy 0
        foreach glob $globs {
            if {[string match [string tolower $glob] $path]} {
                dict set matched $glob 1
                set copy 1
            }
        }
        if {!$copy} {
            lappend kept $device
        }
    }
    foreach glob $globs {
        if {![dict exists $matched $glob]} {
            error "-copies $glob matches no device"
        }
    }
    return $kept
}

proc probes::vector {node} {
    return "v($node)"
}

# difference of two nodes as an ngspice expression
proc probes::difference {a z} {
    if {$z eq "0"} {
        return "v($a)"
    }
    if {$a eq "0"} {
        return "-v($z)"
    }
    return "v($a)-v($z)"
}

# ngspice control lines for the save list and the peak measures
proc probes::control {devices from to lvfrom} {
    set saves {}
    set lines {}
    lappend lines "let vce_peak_v = -1" "set vce_worst = none" \
        "let lv_peak_v = -1" "set lv_worst = none"
    foreach device $devices {
        lassign $device kind path nodes
        if {$kind eq "npn"} {
            lassign $nodes c b e
            set pairs [list [list $c $e]]
            set window "from=$from to=$to"
            set peak vce_peak_v
            set worst vce_worst
        } else {
            lassign $nodes d g s b
            set pairs [list [list $d $g] [list $d $s] [list $d $b] \
                [list $g $s] [list $g $b] [list $s $b]]
            set window "from=$lvfrom to=$to"
            set peak lv_peak_v
            set worst lv_worst
        }
        foreach pair $pairs {
            lassign $pair a z
            if {$a eq $z} continue
            foreach node $pair {
                if {$node ne "0" && $node ni $saves} {
                    lappend saves $node
                }
            }
            lappend lines \
                "let probe_d = [difference $a $z]" \
                "meas tran probe_hi max probe_d $window" \
                "if probe_hi > $peak" "let $peak = probe_hi" \
                "set $worst = \"$path\"" "end"
            # a reverse Vce is no breakdown stress, a reverse MOS pair is
            if {$kind eq "lv"} {
                lappend lines \
                    "meas tran probe_lo min probe_d $window" \
                    "if -probe_lo > $peak" "let $peak = -probe_lo" \
                    "set $worst = \"$path\"" "end"
            }
        }
    }
    lappend lines "unlet probe_d"
    set saveline ".save"
    foreach node $saves {
        append saveline " v($node)"
    }
    return [list $saveline [join $lines \n]]
}

proc probes::main {argv} {
    set from 0
    set to ""
    set lvfrom 0
    set copies {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -from   { set from $value }
            -to     { set to $value }
            -lvfrom { set lvfrom $value }
            -copies { lappend copies $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $argv] < 3} {
        error "usage: probes.tcl ?-from T? ?-to T? ?-lvfrom T? ?-copies GLOB? OUT TOP_INSTANCE FILE..."
    }
    set files [lassign $argv out top]
    set texts {}
    foreach file $files {
        set channel [open $file]
        lappend texts [read $channel]
        close $channel
    }
    set devices [prune [devices $top $texts] $copies]
    if {![llength $devices]} {
        error "no npn13G2 or sg13_lv device below $top"
    }
    lassign [control $devices $from $to $lvfrom] saveline measures
    if {$to eq ""} {
        error "-to is required"
    }
    set channel [open $out.save w]
    puts $channel "* generated by scripts/probes.tcl, do not edit"
    puts $channel $saveline
    close $channel
    set channel [open $out.meas w]
    puts $channel "* generated by scripts/probes.tcl, do not edit"
    puts $channel ".control\n$measures\n.endc"
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probes::main $argv} message]} {
        puts stderr "probes.tcl: $message"
        exit 1
    }
}
