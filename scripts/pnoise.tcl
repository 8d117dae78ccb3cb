#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# pnoise.tcl  phase-noise estimate from the ISF and .noise
# ------------------------------------------------------------------
#
# usage: tclsh scripts/pnoise.tcl ?-settle SECONDS? ?-search? FRAGMENT
#
# FRAGMENT is an oscillator deck fragment with tank nodes tp and tn that
# starts from rest. The kit header and the cells come from SIGNOFF_HEADER
# and SIGNOFF_NETLIST, and the work is done in SIGNOFF_DIR. With -search
# the fragment sets its band from the parameter code and its fine tune
# from vtune_level, and the estimate runs at the band and vtune nearest
# 13 GHz at the corner of the run.

set here [file dirname [file normalize [info script]]]
source [file join $here wavefile.tcl]
source [file join $here isf.tcl]

namespace eval pnoise {
    variable phases      32
    variable spacing     10
    variable offset      1e6
    variable target      13e9
    variable fraction    0.95
    variable charge_part 0.02
    variable check_slot  0
    variable search_count 0
}

# ------------------------------------------------------------------
# netlist graph
# ------------------------------------------------------------------

# Device name to node list, from the lines that 'listing e' prints.
proc pnoise::parse_listing {text} {
    set devices [dict create]
    set supplies {0 gnd}
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*([a-z]\S*)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $rest]
        switch -- [string index $name 0] {
            r - c - l {
                set nodes [lrange $tokens 0 1]
            }
            q - n - m {
                set nodes {}
                foreach token $tokens {
                    if {[string match *:* $token] || [string match *=* $token]} {
                        break
                    }
                    lappend nodes $token
                }
            }
            v {
                lappend supplies {*}[lrange $tokens 0 1]
                continue
            }
            default {
                continue
            }
        }
        dict set devices $name $nodes
    }
    return [list $devices [lsort -unique $supplies]]
}

# Device name to kind (npn, mos, rppd, resistor, capacitor or other),
# from the model that 'listing e' prints on each line.
proc pnoise::device_kinds {text} {
    set kinds [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*([a-z]\S*)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set model ""
        foreach token [regexp -all -inline {\S+} $rest] {
            if {[string match *=* $token]} {
                break
            }
            set model $token
        }
        set model [string tolower $model]
        switch -glob -- $model {
            *npn*    { set kind npn }
            *rppd*   { set kind rppd }
            *res_*   { set kind resistor }
            *sg13_*  - *psp* - *nmos* - *pmos* { set kind mos }
            *cmim*   { set kind capacitor }
            default {
                switch -- [string index $name 0] {
                    r       { set kind resistor }
                    c       { set kind capacitor }
                    default { set kind other }
                }
            }
        }
        dict set kinds $name $kind
    }
    return $kinds
}

# Breadth-first distance of every node from start, not passing supplies.
proc pnoise::distances {devices supplies start} {
    set neighbours [dict create]
    dict for {name nodes} $devices {
        foreach a $nodes {
            foreach b $nodes {
                if {$a ne $b} {
                    dict lappend neighbours $a $b
                }
            }
        }
    }
    set distance [dict create $start 0]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {$node in $supplies || ![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $distance $next]} {
                dict set distance $next [expr {[dict get $distance $node] + 1}]
                lappend queue $next
            }
        }
    }
    return $distance
}

# Half of every device: p, n or shared, by its nearest node to tp or tn.
proc pnoise::halves {devices supplies} {
    set from_p [distances $devices $supplies tp]
    set from_n [distances $devices $supplies tn]
    set result [dict create]
    dict for {name nodes} $devices {
        set best_p Inf
        set best_n Inf
        foreach node $nodes {
            if {$node in $supplies} {
                continue
            }
            if {[dict exists $from_p $node]} {
                set best_p [expr {min($best_p, [dict get $from_p $node])}]
            }
            if {[dict exists $from_n $node]} {
                set best_n [expr {min($best_n, [dict get $from_n $node])}]
            }
        }
        if {$best_p < $best_n} {
            dict set result $name p
        } elseif {$best_n < $best_p} {
            dict set result $name n
        } else {
            dict set result $name shared
        }
    }
    return $result
}

# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------

# Deck head with the fragment inlined, its $ROOT replaced by the project
# root so that its includes resolve from the run folder.
proc pnoise::deck_head {title fragment root} {
    set channel [open $fragment r]
    set text [read $channel]
    close $channel
    return [join [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [string map [list {$ROOT} $root] $text] \
        ".options method=gear reltol=1e-4" \
        ""] \n]
}

# Starts ngspice on a deck in the background; returns the channel.
proc pnoise::start {directory name deck} {
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return [open "|ngspice -b $name.sp >& $name.log" w]
}

proc pnoise::finish {directory name channel} {
    set failed [catch {close $channel} message]
    set log [file join $directory $name.log]
    set text ""
    if {[file exists $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$failed} {
        error "ngspice run $name failed ($message), see $log"
    }
    foreach pattern {{^\s*Error} {^\s*error:} {[Tt]imestep too small}
            {simulation\(s\) aborted} {failed!} {no such vector}} {
        if {[regexp -line -- "$pattern.*$" $text line]} {
            error "ngspice run $name reports '[string trim $line]', see $log"
        }
    }
    return $text
}

proc pnoise::run {directory name deck} {
    return [finish $directory $name [start $directory $name $deck]]
}

proc pnoise::figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# Triangular current pulses of the given charge, scaled by a parameter
# so that alterparam can switch them.
#
# The corners sit on a 0.1 ps grid. A corner that lands a fraction of a
# femtosecond after a time point stopped ngspice with 'timestep too small'
# at the slow corner. The rounding moves an injection by at most 0.05 ps,
# under 3 % of a phase slot at 13 GHz, and the peak keeps the charge.
proc pnoise::pulses {times charge width scale {grid 1e-13}} {
    set half [expr {max(1, round($width / 2.0 / $grid)) * $grid}]
    set peak [expr {$charge / $half}]
    set points {0 0}
    foreach time $times {
        set centre [expr {round($time / $grid) * $grid}]
        lappend points [expr {$centre - $half}] 0 $centre "\{$scale*$peak\}" \
            [expr {$centre + $half}] 0
    }
    return "pwl([join $points { }])"
}

# Seed of the start-up noise, as the header sets it.
proc pnoise::seed {} {
    set channel [open $::env(SIGNOFF_HEADER) r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\.options?\s+.*\mseed\s*=\s*(\d+)} $text -> seed]} {
        return $seed
    }
    return 1
}

# Control lines of one transient. Every run restarts the random generator
# with the header's seed, so that the start-up noise, and with it the
# phase before the first injection, is the same in every run.
proc pnoise::transient {name switches seed step stop saves} {
    set lines {}
    foreach {parameter value} $switches {
        lappend lines "alterparam $parameter=$value"
    }
    lappend lines "setseed $seed" "reset" "save $saves" \
        "tran $step $stop 0 $step" "wrdata $name.txt $saves" "destroy all"
    return [join $lines \n]
}

# Number of ngspice sessions that may run at once: the cores that signoff
# gives the command, and never more than two.
proc pnoise::workers {} {
    set cores 1
    if {[info exists ::env(OMP_NUM_THREADS)]
            && [string is integer -strict $::env(OMP_NUM_THREADS)]} {
        set cores $::env(OMP_NUM_THREADS)
    }
    return [expr {max(1, min(2, $cores))}]
}

# Half the peak-to-peak value in [from, to).
proc pnoise::amplitude {times values from to} {
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$high < $low} {
        return 0.0
    }
    return [expr {($high - $low) / 2.0}]
}

# Differential crossings of v(tp) - v(tn) in a wrdata file.
proc pnoise::differential_crossings {path} {
    set data [wavefile::read_columns $path]
    set values {}
    foreach p [wavefile::column $data tp $path] n [wavefile::column $data tn $path] {
        lappend values [expr {$p - $n}]
    }
    return [list $data [wavefile::crossings [wavefile::column $data time] $values 0.0 rise]]
}

# Count, summed density and share in % of the rppd devices, from the
# shares that isf::contributions gives. ngspice can leave a resistor
# model silent in .noise, so rppd devices that are present but give no
# density at all fail.
proc pnoise::rppd_noise {shares kinds densities} {
    set count 0
    set density 0.0
    set total 0.0
    foreach pair $shares {
        lassign $pair device share
        if {[dict exists $kinds $device] && [dict get $kinds $device] eq "rppd"} {
            incr count
            set density [expr {$density + [dict get $densities $device]}]
            set total [expr {$total + $share}]
        }
    }
    if {$count > 0 && $density <= 0} {
        error "the $count rppd resistors give no noise in .noise"
    }
    return [list $count $density $total]
}

# ------------------------------------------------------------------
# band and vtune search
# ------------------------------------------------------------------

# Band code and vtune nearest the target frequency. measure is a command
# prefix that returns the oscillation frequency for a code and a vtune.
# Codes are stepped from start at mid vtune by the measured frequency
# ratio of one code (first taken as ratio), at most four times. vtune
# then moves from mid by the slope of a second run, within low and high.
# Returns a dict of code, vtune, frequency and the runs made.
proc pnoise::search {measure start low mid high {target 13e9} {ratio 1.012} {codes 16}} {
    set runs {}
    set code $start
    set frequencies [dict create]
    for {set step 0} {$step < 4} {incr step} {
        set frequency [{*}$measure $code $mid]
        lappend runs [list $code $mid $frequency]
        dict set frequencies $code $frequency
        set known [lsort -integer [dict keys $frequencies]]
        if {[llength $known] > 1} {
            set first [lindex $known 0]
            set last [lindex $known end]
            set spread [expr {[dict get $frequencies $last] / [dict get $frequencies $first]}]
            if {$spread <= 1.0} {
                error "the frequency does not rise with the band code\
                    ([format %.4g [dict get $frequencies $first]] Hz at code $first,\
                    [format %.4g [dict get $frequencies $last]] Hz at code $last)"
            }
            set ratio [expr {pow($spread, 1.0 / ($last - $first))}]
        }
        set next [expr {$code + round(log($target / $frequency) / log($ratio))}]
        set next [expr {max(0, min($codes - 1, $next))}]
        if {[dict exists $frequencies $next]} {
            break
        }
        set code $next
    }
    set best ""
    dict for {candidate frequency} $frequencies {
        if {$best eq "" || abs($frequency - $target) < abs([dict get $frequencies $best] - $target)} {
            set best $candidate
        }
    }
    set code $best
    set frequency [dict get $frequencies $code]

    # fine tune by the local slope
    set other [expr {$frequency < $target ? min($high, $mid + 0.25) : max($low, $mid - 0.25)}]
    set other_frequency [{*}$measure $code $other]
    lappend runs [list $code $other $other_frequency]
    set slope [expr {($other_frequency - $frequency) / ($other - $mid)}]
    if {$slope <= 0} {
        error "the frequency does not rise with vtune in code $code\
            ([format %.4g $frequency] Hz at $mid V, [format %.4g $other_frequency] Hz at $other V)"
    }
    set vtune [expr {max($low, min($high, $mid + ($target - $frequency) / $slope))}]
    set vtune [expr {round($vtune * 1000.0) / 1000.0}]
    if {abs($vtune - $other) < 1e-3} {
        set frequency $other_frequency
    } elseif {abs($vtune - $mid) >= 1e-3} {
        set frequency [{*}$measure $code $vtune]
        lappend runs [list $code $vtune $frequency]
    }
    return [dict create code $code vtune $vtune frequency $frequency runs $runs]
}

# Frequency of the fragment at one code and vtune, from a short transient
# that starts from rest, over the cycles after from.
proc pnoise::measure_frequency {directory fragment root seed code vtune {from 10e-9} {stop 14e-9}} {
    variable search_count
    set name search[incr search_count]
    set deck [deck_head "pnoise band search" $fragment $root]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n" \
        [transient $name [list code $code vtune_level $vtune] $seed 1e-12 $stop "v(tp) v(tn)"] \
        "\nquit\n.endc\n.end\n"
    run $directory $name $deck
    lassign [differential_crossings $name.txt] data crossings
    set settled [lrange $crossings [isf::crossing_after $crossings $from] end]
    if {[llength $settled] < 21} {
        error [format "code %d at vtune %.3f V gives %d cycles after %.3g s, too few\
            for a frequency (the oscillator has not started)" $code $vtune \
            [expr {max(0, [llength $settled] - 1)}] $from]
    }
    return [expr {1.0 / [isf::period $settled]}]
}

# ------------------------------------------------------------------
# estimate
# ------------------------------------------------------------------

proc pnoise::main {arguments} {
    variable phases
    variable spacing
    variable offset
    variable target
    variable fraction
    variable charge_part
    variable check_slot

    set settle 30e-9
    set search 0
    set positional {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-settle"} {
            set arguments [lassign $arguments settle]
        } elseif {$word eq "-search"} {
            set search 1
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 1} {
        error "usage: pnoise.tcl ?-settle SECONDS? ?-search? FRAGMENT"
    }
    if {![string is double -strict $settle] || $settle <= 0} {
        error "settling time '$settle' is not a positive number of seconds"
    }
    set root [pwd]
    set fragment [file normalize [lindex $positional 0]]
    if {![file readable $fragment]} {
        error "oscillator fragment $fragment does not exist"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    file mkdir $directory
    cd $directory
    set seed [seed]

    # ---------------------------------------------------------------
    # band and vtune nearest 13 GHz at this corner
    # ---------------------------------------------------------------
    # Every later run carries the chosen code and vtune by alterparam.
    set setting {}
    if {$search} {
        if {![info exists ::env(SIGNOFF_VDD_LOGIC)]
                || ![string is double -strict $::env(SIGNOFF_VDD_LOGIC)]} {
            error "SIGNOFF_VDD_LOGIC is not set, so the vtune range is unknown"
        }
        set logic $::env(SIGNOFF_VDD_LOGIC)
        set chosen [search [list pnoise::measure_frequency $directory $fragment $root $seed] \
            8 0.1 [expr {$logic / 2.0}] [expr {$logic - 0.1}] $target]
        set setting [list code [dict get $chosen code] vtune_level [dict get $chosen vtune]]
    }
    set alters ""
    foreach {parameter value} $setting {
        append alters "alterparam $parameter=$value\n"
    }
    if {$alters ne ""} {
        append alters "reset\n"
    }

    # The transient covers the settling, the injection slots and a margin,
    # with a period of 1/13 GHz assumed until the first run measures it.
    set guess [expr {1.0 / $target}]
    set stop [expr {$settle + ($phases + 3) * $spacing * $guess * 1.15}]
    set step [expr {$guess / 100.0}]

    # ---------------------------------------------------------------
    # first run: netlist, node capacitance, reference
    # ---------------------------------------------------------------
    # The tank is capacitive well above the carrier, so the capacitance at
    # tp is read from an ac run at four times 13 GHz.
    set deck [deck_head "pnoise reference" $fragment $root]
    append deck "Iprobe 0 tp dc 0 ac 1\n" \
        ".control\n" \
        "set wr_singlescale\n" \
        "set wr_vecnames\n" \
        $alters \
        "listing e\n" \
        "ac lin 1 [expr {4 * $target}] [expr {4 * $target}]\n" \
        "let node_capacitance = -1 / (2 * pi * real(frequency) * imag(v(tp)))\n" \
        "echo node_capacitance = \$&node_capacitance\n" \
        [transient reference $setting $seed $step $stop "v(tp) v(tn)"] "\n" \
        "quit\n" \
        ".endc\n.end\n"
    set log [run $directory reference $deck]

    lassign [parse_listing $log] devices supplies
    set kinds [device_kinds $log]
    set halves [halves $devices $supplies]
    lassign [differential_crossings reference.txt] reference_data crossings
    set times [wavefile::column $reference_data time]
    if {[llength $crossings] < 2 || [lindex $crossings end] < $settle} {
        error [format "the oscillator has not started: v(tp) - v(tn) has no zero\
            crossing after %.3g s" $settle]
    }
    set first [isf::crossing_after $crossings $settle]
    set settled [lrange $crossings $first end]
    set period [isf::period $settled]
    set carrier [expr {1.0 / $period}]
    if {[llength $settled] < ($phases + 2) * $spacing + 1} {
        error [format "only %d cycles after %.3g s at %.4g GHz, too few for\
            %d injections" [llength $settled] $settle [expr {$carrier / 1e9}] $phases]
    }

    # Amplitude at tp over the ten cycles before the first injection, which
    # must be within 5 % of the amplitude over the last ten cycles of the run.
    set amplitude [amplitude $times [wavefile::column $reference_data tp] \
        [lindex $crossings [expr {$first + $spacing}]] \
        [lindex $crossings [expr {$first + 2 * $spacing}]]]
    if {$amplitude < 0.05} {
        error [format "the oscillator has not started: %.3g V peak at tp" $amplitude]
    }
    set final [amplitude $times [wavefile::column $reference_data tp] \
        [lindex $crossings end-$spacing] [lindex $crossings end]]
    if {abs($amplitude / $final - 1) > 0.05} {
        error [format "the oscillator has not settled: %.3g V peak at tp before the\
            injections, %.3g V at the end of the run (give a longer -settle)" \
            $amplitude $final]
    }
    set capacitance [figure $log node_capacitance]
    if {$capacitance <= 0} {
        error "node capacitance at tp is not positive ($capacitance F)"
    }
    set q_max [expr {$capacitance * $amplitude}]
    set charge [expr {$charge_part * $q_max}]

    # ---------------------------------------------------------------
    # injection runs
    # ---------------------------------------------------------------
    set schedule [isf::schedule $crossings [expr {$first + 2 * $spacing}] $phases \
        $spacing $period]
    set injection_times {}
    foreach slot $schedule {
        lappend injection_times [lindex $slot 1]
    }
    set width [expr {$period / 40.0}]
    set check_time [lindex $injection_times $check_slot]

    # The check in the other half goes half a period after the check slot's
    # injection, where the rotated ISF is that slot's own value. Both are
    # then single injections that no earlier slot disturbs.
    set other_time [expr {$check_time + $period / 2.0}]
    set other_slot [expr {($check_slot + $phases / 2) % $phases}]
    set short_stop [expr {[lindex $crossings [expr {[lindex $schedule $check_slot 0] \
        + 2 * $spacing}]]}]

    # Collector currents of every bipolar device are saved, since the
    # dominant ones are known only after the noise run.
    set shot_devices {}
    foreach device [dict keys $devices] {
        if {[string index $device 0] eq "q"} {
            lappend shot_devices $device
        }
    }
    set saves "v(tp) v(tn)"
    set prints ""
    foreach device $shot_devices {
        append saves " @$device\[ic\]"
        append prints "print @$device\[ic\]\n"
    }

    # Every run carries all three injection sources, so that their
    # breakpoints, and with them the time steps, are the same in each.
    set sources [join [list \
        ".param full=0 half=0 other=0" \
        "Ifull  0 tp [pulses $injection_times $charge $width full]" \
        "Ihalf  0 tp [pulses [list $check_time] [expr {$charge / 2.0}] $width half]" \
        "Iother 0 tn [pulses [list $other_time] $charge $width other]" \
        "Iprobe 0 tp dc 0 ac 1" ""] \n]
    set noise_lines [join [list \
        [string trimright $alters] \
        "set filetype=ascii" \
        "noise v(tp,tn) Iprobe lin 2 $carrier [expr {$carrier * 1.001}] 1" \
        "setplot noise1" \
        "write noise.raw all" \
        "op" \
        "print v(tp)" \
        [string trimright $prints]] \n]
    set jobs [list \
        [list $noise_lines] \
        [list [transient undisturbed [concat $setting {full 0 half 0 other 0}] $seed $step $stop $saves]] \
        [list [transient sequence [concat $setting {full 1 half 0 other 0}] $seed $step $stop "v(tp) v(tn)"]] \
        [list [transient half [concat $setting {full 0 half 1 other 0}] $seed $step $short_stop "v(tp) v(tn)"]] \
        [list [transient other [concat $setting {full 0 half 0 other 1}] $seed $step $short_stop "v(tp) v(tn)"]]]
    set count [workers]
    set bodies [lrepeat $count {}]
    set index 0
    foreach job $jobs {
        set worker [expr {$index % $count}]
        lset bodies $worker [concat [lindex $bodies $worker] $job]
        incr index
    }
    set channels {}
    for {set worker 0} {$worker < $count} {incr worker} {
        set deck [deck_head "pnoise injections, worker $worker" $fragment $root]
        append deck $sources ".control\nset wr_singlescale\nset wr_vecnames\n" \
            [join [lindex $bodies $worker] \n] "\nquit\n.endc\n.end\n"
        lappend channels [start $directory worker$worker $deck]
    }
    set logs ""
    set failures {}
    for {set worker 0} {$worker < $count} {incr worker} {
        if {[catch {finish $directory worker$worker [lindex $channels $worker]} text]} {
            lappend failures $text
        } else {
            append logs $text
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }

    # dominant devices and their densities referred to tp
    set noise [isf::read_noise noise.raw]
    set dominant [isf::dominant $noise $fraction]
    set all_devices {}
    dict for {name value} $noise {
        set device [string range $name 7 end]
        if {[string match onoise_* $name] && [dict exists $devices $device]} {
            lappend all_devices $device
        }
    }
    if {[llength $all_devices] == 0} {
        error "the noise file names no device of the netlist"
    }
    set densities [isf::device_densities $noise $all_devices]

    # ---------------------------------------------------------------
    # ISF at tp and its checks
    # ---------------------------------------------------------------
    set run_crossings [dict create]
    foreach name {undisturbed sequence half other} {
        lassign [differential_crossings $name.txt] data found
        dict set run_crossings $name $found
        if {$name eq "undisturbed"} {
            set undisturbed_data $data
        }
    }
    set reference [dict get $run_crossings undisturbed]
    set located [isf::relocate $schedule $reference $period $phases]
    set shifts [isf::sequential_shifts $reference [dict get $run_crossings sequence] \
        $located $spacing $period]
    set gamma_p [isf::from_shifts $shifts $charge $q_max]
    set gamma_n [isf::rotate $gamma_p [expr {$phases / 2}]]
    set gamma_rms [expr {sqrt([isf::mean_square $gamma_p])}]

    set check_schedule [list [lindex $located $check_slot]]
    set half_shift [lindex [isf::sequential_shifts $reference [dict get $run_crossings half] \
        $check_schedule $spacing $period] 0]
    set ratio [isf::check_half_charge [lindex $shifts $check_slot] $half_shift]
    set other_gamma [lindex [isf::from_shifts [isf::sequential_shifts $reference \
        [dict get $run_crossings other] $check_schedule $spacing $period] $charge $q_max] 0]
    set other_error [isf::check_other_half $other_gamma [lindex $gamma_n $other_slot] $gamma_rms]

    # The .noise densities hold only at the oscillator's own bias, where
    # the mean of v(tp) equals its operating point because the coil carries
    # no mean voltage. A supply that is 0 V at the operating point fails here.
    set undisturbed_times [wavefile::column $undisturbed_data time]
    set start_crossing [lindex $reference [lindex $located 0 0]]
    set column [wavefile::column $undisturbed_data tp]
    set sum 0.0
    set samples [expr {$spacing * $phases}]
    for {set i 0} {$i < $samples} {incr i} {
        set time [expr {$start_crossing + $i * $period / $phases}]
        set sum [expr {$sum + [wavefile::value_at $undisturbed_times $column $time]}]
    }
    set mean_tp [expr {$sum / $samples}]
    set op_tp [figure $logs {v\(tp\)}]
    if {abs($op_tp - $mean_tp) > 0.1} {
        error [format "the .noise operating point has %.3f V at tp, but the oscillation\
            has a mean of %.3f V (give the fragment's sources dc values)" $op_tp $mean_tp]
    }

    # ---------------------------------------------------------------
    # weighting and sum
    # ---------------------------------------------------------------
    # Shot noise of a bipolar device follows its collector current, which
    # is sampled at each injection phase and averaged over ten cycles.
    set weighted {}
    set weighting [dict create]
    set report {}
    foreach device $all_devices {
        set density [dict get $densities $device]
        set alpha [lrepeat $phases 1.0]
        set kind thermal
        if {$device in $shot_devices && $device in $dominant} {
            set kind shot
            set operating [figure $logs "@$device\\\[ic\\\]"]
            set column [wavefile::column $undisturbed_data "@$device\[ic\]"]
            set samples {}
            for {set k 0} {$k < $phases} {incr k} {
                set sum 0.0
                for {set cycle 0} {$cycle < $spacing} {incr cycle} {
                    set time [expr {$start_crossing + ($cycle + double($k) / $phases) * $period}]
                    set sum [expr {$sum + [wavefile::value_at $undisturbed_times $column $time]}]
                }
                lappend samples [expr {$sum / $spacing}]
            }
            set alpha [isf::modulating_function shot $samples $operating]
        }
        set half [expr {[dict exists $halves $device] ? [dict get $halves $device] : "shared"}]
        lappend weighted [list $device $half $density $alpha]
        dict set weighting $device $kind
        lappend report [format "estimate:   %-28s %-6s %-7s %.3g A^2/Hz" \
            $device $half $kind $density]
    }
    set terms [isf::device_terms $weighted $gamma_p $gamma_n]

    # largest contributors, and the share of the poly resistors
    set shares [isf::contributions $weighted $gamma_p $gamma_n]
    set largest {}
    foreach pair [lrange $shares 0 4] {
        lassign $pair device share
        set type [expr {[dict exists $kinds $device] ? [dict get $kinds $device] : "other"}]
        lappend largest [format "estimate:   %-40s %-9s %-7s %5.1f %%" \
            $device $type [dict get $weighting $device] $share]
    }
    lassign [rppd_noise $shares $kinds $densities] rppd_count rppd_density rppd_share
    set level [isf::phase_noise $terms $q_max $offset]
    set normalised [isf::normalise $level $carrier $target]

    puts "estimate: phase noise from the ISF at tp and .noise densities,\
        not a periodic noise analysis"
    if {$search} {
        puts [format "estimate: band code %d, vtune %.3f V, nearest 13 GHz at this corner\
            (%.4f GHz in the search, %d search runs)" [dict get $chosen code] \
            [dict get $chosen vtune] [expr {[dict get $chosen frequency] / 1e9}] \
            [llength [dict get $chosen runs]]]
        foreach run [dict get $chosen runs] {
            lassign $run code vtune frequency
            puts [format "estimate:   search code %2d vtune %.3f V  %.4f GHz" $code $vtune \
                [expr {$frequency / 1e9}]]
        }
    }
    puts [format "estimate: carrier %.4f GHz, amplitude %.3f V, q_max %.3g C, charge %.3g C" \
        [expr {$carrier / 1e9}] $amplitude $q_max $charge]
    puts [format "estimate: ISF rms %.3f, half-charge ratio %.3f, tn check %.1f %% of rms" \
        $gamma_rms $ratio [expr {100 * $other_error}]]
    puts "estimate: ISF at tp [join [lmap value $gamma_p {format %.3f $value}] { }]"
    puts "estimate: devices carrying [expr {round(100 * $fraction)}] % of the .noise output:\
        [join $dominant {, }]"
    puts [join $report \n]
    puts "estimate: five largest contributors (device, kind, noise, share of the total)"
    puts [join $largest \n]
    puts [format "estimate: %d rppd resistors make %.3g A^2/Hz in all, %.1f %% of the total" \
        $rppd_count $rppd_density $rppd_share]
    puts [format "estimate: %.2f dBc/Hz at 1 MHz from %.4f GHz, %.2f dBc/Hz at 13 GHz" \
        $level [expr {$carrier / 1e9}] $normalised]
    puts [format "pn_1mhz_dbc = %.2f" $normalised]
    puts [format "carrier_ghz = %.4f" [expr {$carrier / 1e9}]]
    if {$search} {
        puts [format "band_code = %d" [dict get $chosen code]]
        puts [format "vtune_v = %.3f" [dict get $chosen vtune]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pnoise::main $::argv} message]} {
        puts stderr "pnoise: $message"
        exit 1
    }
}
