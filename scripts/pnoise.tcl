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
# 13 GHz at the corner of the run. Lines '*pushing NAME KIND VALUE
# WINDOW NODE...' in FRAGMENT name the sources that both halves share,
# whose pushing and density at 1 MHz add a frequency-modulation term.
# Lines '*startnoise NODE DENSITY STEP LENGTH' give seeded start-up noise.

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
    variable push_start  10e-9
    variable push_read   1.5e-9
    variable max_step    1e-12
    variable slot_offset 0.5
    variable noise_lines ""
    variable shared_lines ""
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
# root so that its includes resolve from the run folder, and the start-up
# noise and pushing sources after it. The pushing sources are in every
# deck, switched off by the parameter push, because a supply's return
# node has no other path to ground. Halving the 1 ps step moves the
# frequency by under 0.05 % with trap.
proc pnoise::deck_head {title fragment root} {
    variable noise_lines
    variable shared_lines
    set channel [open $fragment r]
    set text [read $channel]
    close $channel
    return [join [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [string map [list {$ROOT} $root] $text] \
        {*}$noise_lines \
        {*}$shared_lines \
        ".options method=trap reltol=1e-4" \
        ""] \n]
}

# Starts ngspice on a deck in the background; returns the channel.
# Its messages go to a file of their own, because a note written to
# stderr can land inside a line that the estimator reads from stdout.
proc pnoise::start {directory name deck} {
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return [open "|ngspice -b $name.sp > $name.log 2> $name.err" w]
}

proc pnoise::finish {directory name channel} {
    set failed [catch {close $channel} message]
    set log [file join $directory $name.log]
    set texts {}
    foreach path [list $log [file join $directory $name.err]] {
        set text ""
        if {[file exists $path]} {
            set handle [open $path r]
            set text [read $handle]
            close $handle
        }
        lappend texts $text
    }
    if {$failed} {
        error "ngspice run $name failed ($message), see $log"
    }
    foreach pattern {{^\s*Error} {^\s*error:} {[Tt]imestep too small}
            {simulation\(s\) aborted} {failed!} {no such vector}} {
        foreach text $texts {
            if {[regexp -line -- "$pattern.*$" $text line]} {
                error "ngspice run $name reports '[string trim $line]', see $log"
            }
        }
    }
    return [lindex $texts 0]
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

# Triangular current pulses of the given charge (one for all, or one a
# pulse), scaled by a parameter so that alterparam can switch them.
#
# The corners sit on a 0.1 ps grid. A corner that lands a fraction of a
# femtosecond after a time point stopped ngspice with 'timestep too small'
# at the slow corner. The rounding moves an injection by at most 0.05 ps,
# under 3 % of a phase slot at 13 GHz, and the peak keeps the charge.
proc pnoise::pulses {times charge width scale {grid 1e-13}} {
    set half [expr {max(1, round($width / 2.0 / $grid)) * $grid}]
    if {[llength $charge] == 1} {
        set charge [lrepeat [llength $times] $charge]
    } elseif {[llength $charge] != [llength $times]} {
        error "[llength $times] pulses and [llength $charge] charges"
    }
    set points {0 0}
    foreach time $times pulse_charge $charge {
        set peak [expr {$pulse_charge / $half}]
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

# Control lines of one transient at the 1 ps maximum step. Every run
# restarts the random generator with the header's seed, so that any
# trrandom source of the fragment repeats in every run.
proc pnoise::transient {name switches seed stop saves} {
    variable max_step
    set lines {}
    foreach {parameter value} $switches {
        lappend lines "alterparam $parameter=$value"
    }
    lappend lines "setseed $seed" "reset" "save $saves" \
        "tran $max_step $stop 0 $max_step" "wrdata $name.txt $saves" "destroy all"
    return [join $lines \n]
}

# ------------------------------------------------------------------
# start-up noise
# ------------------------------------------------------------------

# Start-up noise of the fragment, from its lines
#   *startnoise NODE DENSITY STEP LENGTH
# DENSITY is the one-sided current density in A^2/Hz, drawn as seeded
# samples every STEP until LENGTH, after which the source is zero.
proc pnoise::start_noise {text} {
    set sources {}
    foreach line [split $text \n] {
        if {![regexp {^\*startnoise\M(.*)$} $line -> rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] != 4} {
            error "start-up noise line '$line' needs a node, a density, a step and a length"
        }
        lassign $words node density step length
        set density [spice_number $density]
        set step [spice_number $step]
        set length [spice_number $length]
        if {$density <= 0 || $step <= 0 || $length < 2 * $step} {
            error "start-up noise line '$line' needs a positive density and a length\
                of two steps or more"
        }
        lappend sources [dict create node $node density $density step $step length $length]
    }
    return $sources
}

# Current sources of the start-up noise, independent at each node. The
# samples are Gaussian with sigma = sqrt(DENSITY / (2 STEP)), joined by
# straight lines, which gives the density below about 1/(4 STEP). The
# noise stops once the oscillation has started, because every sample is
# a breakpoint (a 1 ps noise step took three times as long a run).
proc pnoise::noise_sources {sources seed} {
    expr {srand($seed)}
    set lines {}
    set index 0
    foreach source $sources {
        dict with source {}
        set sigma [expr {sqrt($density / (2.0 * $step))}]
        set points [list "pwl(0 0"]
        set count [expr {int(floor($length / $step + 1e-9))}]
        for {set k 1} {$k < $count} {incr k} {
            set gauss [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
            lappend points [format "%.6g %.4g" [expr {$k * $step}] [expr {$sigma * $gauss}]]
        }
        lappend points [format "%.6g 0)" [expr {$count * $step}]]
        set body {}
        for {set k 0} {$k < [llength $points]} {incr k 8} {
            lappend body "+ [join [lrange $points $k [expr {$k + 7}]] { }]"
        }
        lappend lines "Istart$index 0 $node dc 0" {*}$body
        incr index
    }
    return $lines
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
# shared sources
# ------------------------------------------------------------------

# Number with an optional SPICE scale suffix (f p n u m k meg g t).
proc pnoise::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text \
            -> mantissa suffix] || ![string is double -strict $mantissa]} {
        error "'$text' is not a number"
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Sources shared by both halves, from the fragment's lines
#   *pushing NAME KIND VALUE WINDOW NODE...
# KIND current draws VALUE amperes from every node and gives the pushing
# per ampere drawn. KIND node injects VALUE amperes into its one node and
# gives the pushing per volt there and the node's noise density. KIND
# supply names a supply pin and the return node of its ideal source,
# whose voltage it steps by VALUE through a source of its own at that
# node, and gives the pushing per volt at the pin and the pin's noise
# density, which the supply feed's resistance and the circuit's currents
# in it make. Returns a list of dicts in the order of their windows.
proc pnoise::shared_sources {text} {
    set sources {}
    set names {}
    foreach line [split $text \n] {
        if {![regexp {^\*pushing\M(.*)$} $line -> rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] < 5} {
            error "shared source line '$line' needs a name, a kind, a current,\
                a window and a node"
        }
        lassign $words name kind current window
        set nodes [lrange $words 4 end]
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name in $names} {
            error "shared source line '$line' has no new lower-case name"
        }
        if {$kind ni {current node supply}} {
            error "shared source $name is of kind '$kind', not current, node or supply"
        }
        if {$kind eq "node" && [llength $nodes] != 1} {
            error "shared source $name of kind node names [llength $nodes] nodes, not one"
        }
        if {$kind eq "supply" && [llength $nodes] != 2} {
            error "shared source $name of kind supply names [llength $nodes] nodes,\
                not a pin and a return node"
        }
        set amperes [spice_number $current]
        set seconds [spice_number $window]
        if {$amperes <= 0 || $seconds <= 0} {
            error "shared source $name needs a positive value and window"
        }
        lappend names $name
        lappend sources [dict create name $name kind $kind current $amperes \
            window $seconds nodes $nodes]
    }
    return $sources
}

# Sources that switch the shared sources on one after another from
# start, scaled by the parameter push. Each stays on after its window, so
# that no source's turn-off transient falls into a later window, and each
# window reads its own increment. Corners sit on the grid, as the
# injection pulses do. A supply's step rises over supply_rise, to keep
# from ringing its feed inductance against the decoupling. Returns the
# deck lines and the windows as {name on off}.
proc pnoise::pushing_sources {sources start {current_rise 50e-12} {supply_rise 1e-9}
        {grid 1e-13}} {
    set lines {}
    set windows {}
    set on $start
    foreach source $sources {
        set name [dict get $source name]
        set off [expr {$on + [dict get $source window]}]
        set rise [expr {[dict get $source kind] eq "supply" ? $supply_rise : $current_rise}]
        set corners {}
        foreach time [list $on [expr {$on + $rise}] $off] {
            lappend corners [format %.12g [expr {round($time / $grid) * $grid}]]
        }
        lassign $corners t0 t1 t2
        set level "\{push*[format %.6g [dict get $source current]]\}"
        set shape "pwl(0 0 $t0 0 $t1 $level)"
        set index 0
        switch -- [dict get $source kind] {
            current {
                foreach node [dict get $source nodes] {
                    lappend lines "Ipush_${name}_$index $node 0 $shape"
                    incr index
                }
            }
            node {
                lappend lines "Ipush_${name}_0 0 [lindex [dict get $source nodes] 0] $shape"
            }
            supply {
                lappend lines "Vpush_${name} [lindex [dict get $source nodes] 1] 0 $shape"
            }
        }
        lappend windows [list $name $t0 $t2]
        set on $off
    }
    return [list $lines $windows]
}

# Mean of a sampled waveform over [from, to], by the trapezoid rule.
proc pnoise::mean_between {times values from to} {
    if {$to <= $from} {
        error "an empty interval has no mean"
    }
    set sum 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set a [expr {max($previous_time, $from)}]
            set b [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set value_a [expr {$previous_value + $slope * ($a - $previous_time)}]
            set value_b [expr {$previous_value + $slope * ($b - $previous_time)}]
            set sum [expr {$sum + 0.5 * ($value_a + $value_b) * ($b - $a)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error [format "the waveform does not cover %.4g s to %.4g s" $from $to]
    }
    return [expr {$sum / ($to - $from)}]
}

# Pushing of one shared source: the frequency shift over the change in
# its quantity. A shift that is not well above the fit's resolution
# fails, because its pushing is then unknown.
proc pnoise::pushing_figure {name shift error change} {
    if {abs($shift) < 10.0 * $error} {
        error [format "shared source %s shifts the frequency by %.3g Hz, within ten\
            times the resolution of %.3g Hz (give it a larger current)" $name $shift $error]
    }
    if {$change == 0} {
        error "shared source $name does not move its quantity"
    }
    return [expr {$shift / $change}]
}

# ------------------------------------------------------------------
# band and vtune search
# ------------------------------------------------------------------

# Band code and vtune nearest the target frequency. measure is a command
# prefix that returns the oscillation frequency for a code and a vtune.
# Codes are stepped from start at mid vtune by the measured frequency
# ratio of one code (first taken as ratio), at most four times. vtune
# then moves from mid by the slope of a second run, within low and high.
# The frequency there is predicted from that slope, because the
# estimator's reference run measures it at once. Returns a dict of code,
# vtune, the predicted frequency and the runs made.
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
    set frequency [expr {$frequency + $slope * ($vtune - $mid)}]
    return [dict create code $code vtune $vtune frequency $frequency runs $runs]
}

# Frequency of the fragment at one code and vtune, from a short transient
# that starts from rest, over the cycles after from.
proc pnoise::measure_frequency {directory fragment root seed code vtune {from 10e-9} {stop 14e-9}} {
    variable search_count
    set name search[incr search_count]
    set deck [deck_head "pnoise band search" $fragment $root]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n" \
        [transient $name [list code $code vtune_level $vtune] $seed $stop "v(tp) v(tn)"] \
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

# Sets the named entries of a run dict as variables of the caller.
proc pnoise::unpack {run args} {
    foreach name $args {
        upvar 1 $name value
        set value [dict get $run $name]
    }
}

# Command line and environment of the run.
proc pnoise::options {arguments} {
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
    set fragment [file normalize [lindex $positional 0]]
    if {![file readable $fragment]} {
        error "oscillator fragment $fragment does not exist"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set channel [open $fragment r]
    set text [read $channel]
    close $channel
    return [dict create settle $settle search $search fragment $fragment root [pwd] \
        directory $::env(SIGNOFF_DIR) sources [shared_sources $text] \
        start_noise [start_noise $text]]
}

# Band code and vtune nearest 13 GHz at this corner, which every later
# run carries by alterparam.
proc pnoise::band_search {run} {
    variable target
    unpack $run search directory fragment root seed
    set setting {}
    set chosen {}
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
    return [dict create setting $setting chosen $chosen alters $alters]
}

# Netlist, node capacitance and a short undisturbed run, whose period
# and last crossing plan the injections.
proc pnoise::reference_run {run} {
    variable spacing
    variable target
    variable charge_part
    unpack $run settle fragment root directory setting seed alters search chosen

    # The run covers the settling and the twenty cycles before the first
    # injection, at the search's frequency (or 13 GHz) with a margin.
    set guess [expr {1.0 / $target}]
    if {$search} {
        set guess [expr {1.0 / [dict get $chosen frequency]}]
    }
    set stop [expr {$settle + (2 * $spacing + 4) * $guess * 1.15}]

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
        [transient reference $setting $seed $stop "v(tp) v(tn)"] "\n" \
        "quit\n" \
        ".endc\n.end\n"
    set log [run $directory reference $deck]

    lassign [parse_listing $log] devices supplies
    lassign [differential_crossings reference.txt] reference_data crossings
    set times [wavefile::column $reference_data time]
    set tp [wavefile::column $reference_data tp]
    if {[llength $crossings] < 2 || [lindex $crossings end] < $settle} {
        error [format "the oscillator has not started: v(tp) - v(tn) has no zero\
            crossing after %.3g s" $settle]
    }
    set first [isf::crossing_after $crossings $settle]
    set settled [lrange $crossings $first end]
    if {[llength $settled] < 2 * $spacing + 1} {
        error [format "only %d cycles after %.3g s in the reference run, too few to plan\
            the injections" [expr {[llength $settled] - 1}] $settle]
    }
    set period [isf::period $settled]

    # amplitude at tp over the ten cycles before the first injection
    set amplitude [amplitude $times $tp \
        [lindex $crossings [expr {$first + $spacing}]] \
        [lindex $crossings [expr {$first + 2 * $spacing}]]]
    if {$amplitude < 0.05} {
        error [format "the oscillator has not started: %.3g V peak at tp" $amplitude]
    }

    set capacitance [figure $log node_capacitance]
    if {$capacitance <= 0} {
        error "node capacitance at tp is not positive ($capacitance F)"
    }
    set q_max [expr {$capacitance * $amplitude}]
    return [dict create devices $devices supplies $supplies kinds [device_kinds $log] \
        halves [halves $devices $supplies] plan_period $period carrier [expr {1.0 / $period}] \
        opening [lindex $crossings [expr {$first + 2 * $spacing}]] \
        amplitude $amplitude q_max $q_max charge [expr {$charge_part * $q_max}]]
}

# Shares the jobs out among the workers, one ngspice session each, and
# returns their logs.
proc pnoise::run_workers {directory fragment root sources_deck jobs} {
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
        append deck $sources_deck ".control\nset wr_singlescale\nset wr_vecnames\n" \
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
    return $logs
}

# The .noise jobs, the undisturbed run, the sequence of injections and
# the pushing run.
proc pnoise::injection_runs {run} {
    variable phases
    variable spacing
    variable offset
    variable check_slot
    variable push_start
    variable slot_offset
    unpack $run opening plan_period carrier charge devices setting alters seed \
        sources directory fragment root

    # The 32 phases at tp, then two checks in slots of their own: half the
    # charge at tp at the check slot's phase, and the full charge at tn
    # half a period later, where the rotated ISF is the check slot's value.
    set slots {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend slots $k
    }
    lappend slots $check_slot [expr {($check_slot + $phases / 2) % $phases}]
    set times [isf::plan $opening $plan_period $slots $phases $spacing $slot_offset]
    set width [expr {$plan_period / 40.0}]
    set charges [concat [lrepeat $phases $charge] [list [expr {$charge / 2.0}]]]
    set stop [expr {[lindex $times end] + ($spacing + 3) * $plan_period}]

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

    # The undisturbed run is also the pushing run's reference, so it saves
    # the nodes of the shared sources and lasts past their last window.
    set windows [lindex [pushing_sources $sources $push_start] 1]
    set node_saves ""
    foreach source $sources {
        if {[dict get $source kind] ne "current"} {
            append node_saves " v([lindex [dict get $source nodes] 0])"
        }
    }
    append saves $node_saves
    set push_saves "v(tp) v(tn)$node_saves"
    set undisturbed_stop $stop
    set push_stop $stop
    if {[llength $windows] > 0} {
        set push_stop [expr {[lindex $windows end 2] + 0.5e-9}]
        set undisturbed_stop [expr {max($stop, $push_stop)}]
    }

    # Every run carries all the injection and pushing sources, so that
    # their breakpoints, and with them the time steps, are the same in each.
    set sources_deck [join [list \
        ".param inject=0" \
        "Iinject_p 0 tp [pulses [lrange $times 0 end-1] $charges $width inject]" \
        "Iinject_n 0 tn [pulses [lrange $times end end] $charge $width inject]" \
        "Iprobe 0 tp dc 0 ac 1" ""] \n]

    # Each node's and supply pin's density at the offset comes from a
    # .noise of its own, which starts from a clean set of plots.
    set density_lines {}
    foreach source $sources {
        if {[dict get $source kind] ne "current"} {
            lappend density_lines "destroy all" \
                "noise v([lindex [dict get $source nodes] 0]) Iprobe lin 2 $offset\
                    [expr {$offset * 1.001}] 1" \
                "setplot noise1" \
                "let density = onoise_spectrum\[0\]" \
                "echo lf_density_[dict get $source name] = \$&density"
        }
    }
    set noise_lines [join [concat [list \
        [string trimright $alters] \
        "set filetype=ascii" \
        "noise v(tp,tn) Iprobe lin 2 $carrier [expr {$carrier * 1.001}] 1" \
        "setplot noise1" \
        "write noise.raw all" \
        "op" \
        "print v(tp)" \
        [string trimright $prints]] $density_lines] \n]

    set jobs [list \
        [list $noise_lines] \
        [list [transient undisturbed [concat $setting {inject 0 push 0}] \
            $seed $undisturbed_stop $saves]] \
        [list [transient sequence [concat $setting {inject 1 push 0}] \
            $seed $stop "v(tp) v(tn)"]]]
    if {[llength $windows] > 0} {
        lappend jobs [list [transient pushing [concat $setting {inject 0 push 1}] \
            $seed $push_stop $push_saves]]
    }

    set logs [run_workers $directory $fragment $root $sources_deck $jobs]
    return [dict create logs $logs times $times slots $slots shot_devices $shot_devices \
        windows $windows]
}

# Devices that carry most of the .noise output, and every device's white
# density referred to tp.
proc pnoise::densities {run} {
    variable fraction
    unpack $run devices
    set noise [isf::read_noise noise.raw]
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
    return [dict create dominant [isf::dominant $noise $fraction] all_devices $all_devices \
        densities [isf::device_densities $noise $all_devices]]
}

# ISF at tp from the injection runs, and its checks.
proc pnoise::impulse_sensitivity {run} {
    variable phases
    variable spacing
    variable check_slot
    variable slot_offset
    variable push_start
    unpack $run times slots charge q_max logs amplitude sources

    lassign [differential_crossings undisturbed.txt] undisturbed_data reference
    lassign [differential_crossings sequence.txt] sequence_data sequence
    set located [isf::locate $times $slots $reference $phases $spacing $slot_offset]
    set span [lrange $reference [lindex $located 0 0] [expr {[lindex $located end 0] + $spacing}]]
    set period [isf::period $span]
    set carrier [expr {1.0 / $period}]
    set shifts [isf::sequential_shifts $reference $sequence $located $spacing $period]

    # Each sample is read at the phase where its injection landed and
    # moved onto the grid of slots, which the plan missed by drift.
    set found {}
    set drift 0.0
    foreach slot [lrange $located 0 [expr {$phases - 1}]] planned [lrange $slots 0 [expr {$phases - 1}]] {
        set phase [lindex $slot 1]
        lappend found $phase
        set drift [expr {max($drift, abs($phase - $planned - $slot_offset))}]
    }
    set measured [isf::from_shifts [lrange $shifts 0 [expr {$phases - 1}]] $charge $q_max]
    set gamma_p [isf::resample $measured $found $slot_offset]
    set gamma_n [isf::rotate $gamma_p [expr {$phases / 2}]]
    set gamma_rms [expr {sqrt([isf::mean_square $gamma_p])}]

    set ratio [isf::check_half_charge [lindex $shifts $check_slot] [lindex $shifts $phases]]
    set other_slot [expr {($check_slot + $phases / 2) % $phases}]
    set other_gamma [lindex [isf::from_shifts [lrange $shifts end end] $charge $q_max] 0]
    set other_error [isf::check_other_half $other_gamma [lindex $gamma_n $other_slot] $gamma_rms]

    # The amplitude before the injections must be within 5 % of that over
    # the undisturbed run's last ten cycles, and within 1 % where the
    # pushing windows start.
    set undisturbed_times [wavefile::column $undisturbed_data time]
    set column [wavefile::column $undisturbed_data tp]
    set final [amplitude $undisturbed_times $column [lindex $reference end-$spacing] \
        [lindex $reference end]]
    if {abs($amplitude / $final - 1) > 0.05} {
        error [format "the oscillator has not settled: %.3g V peak at tp before the\
            injections, %.3g V at the end of the run (give a longer -settle)" \
            $amplitude $final]
    }
    if {[llength $sources] > 0} {
        set opening [isf::crossing_after $reference $push_start]
        set early [amplitude $undisturbed_times $column [lindex $reference $opening] \
            [lindex $reference [expr {$opening + $spacing}]]]
        if {abs($early / $final - 1) > 0.01} {
            error [format "the oscillator has not settled when the pushing windows start:\
                %.3g V peak at tp after %.3g s, %.3g V at the end of the run" \
                $early $push_start $final]
        }
    }

    # The .noise densities hold only at the oscillator's own bias, where
    # the mean of v(tp) equals its operating point because the coil carries
    # no mean voltage. A supply that is 0 V at the operating point fails here.
    set start_crossing [lindex $reference [lindex $located 0 0]]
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
    return [dict create gamma_p $gamma_p gamma_n $gamma_n gamma_rms $gamma_rms \
        ratio $ratio other_error $other_error drift $drift \
        undisturbed_data $undisturbed_data undisturbed_crossings $reference \
        start_crossing $start_crossing period $period carrier $carrier]
}

# Each device's density weighted by its noise-modulating function, and
# the phase noise that the ISF gives.
proc pnoise::weighting {run} {
    variable phases
    variable spacing
    variable slot_offset
    variable offset
    variable target
    unpack $run all_devices densities dominant shot_devices logs undisturbed_data \
        start_crossing period halves kinds gamma_p gamma_n q_max carrier

    # Shot noise of a bipolar device follows its collector current, which
    # is sampled at the ISF's phases and averaged over ten cycles.
    set undisturbed_times [wavefile::column $undisturbed_data time]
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
                    set time [expr {$start_crossing + ($cycle + ($k + $slot_offset) / $phases) * $period}]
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
    set level [isf::phase_noise $terms $q_max $offset]
    return [dict create device_report $report largest $largest \
        rppd [rppd_noise $shares $kinds $densities] level $level \
        normalised [isf::normalise $level $carrier $target]]
}

# Frequency-modulation term of the sources shared by both halves. Each
# window of the pushing run is read over its last push_read (at most its
# second half) against the undisturbed run, and each node source's
# density comes from its .noise.
proc pnoise::low_frequency {run} {
    variable offset
    variable push_read
    unpack $run sources windows undisturbed_data period logs
    set reference [dict get $run undisturbed_crossings]
    if {[llength $sources] == 0} {
        return [dict create shared {} low_frequency ""]
    }
    lassign [differential_crossings pushing.txt] pushing_data pushed
    set base_times [wavefile::column $undisturbed_data time]
    set push_times [wavefile::column $pushing_data time]
    set shared {}
    set levels {}
    set previous ""
    foreach source $sources window $windows {
        lassign $window name on off
        set first [isf::crossing_after $reference \
            [expr {max(($on + $off) / 2.0, $off - $push_read)}]]
        set last [expr {[isf::crossing_after $reference $off] - 1}]
        lassign [isf::frequency_shift $reference $pushed $first $last $period] \
            window_shift window_error
        set shift $window_shift
        set error $window_error

        # Each window's increment is taken against the window before, whose
        # source is still on. The pushing run's sources draw or inject
        # exactly their current. A node's or a supply pin's change is its
        # mean over whole cycles against the undisturbed run, less that
        # over the window before.
        if {$previous ne ""} {
            lassign $previous previous_first previous_last previous_shift previous_error
            set shift [expr {$shift - $previous_shift}]
            set error [expr {hypot($error, $previous_error)}]
        }
        set kind [dict get $source kind]
        if {$kind eq "current"} {
            set change [expr {[dict get $source current] * [llength [dict get $source nodes]]}]
        } else {
            set node [lindex [dict get $source nodes] 0]
            set base_column [wavefile::column $undisturbed_data $node]
            set push_column [wavefile::column $pushing_data $node]
            set change 0.0
            foreach {from to sign} [concat [list $first $last 1] \
                    [expr {$previous eq "" ? {} : [list $previous_first $previous_last -1]}]] {
                set from [lindex $reference $from]
                set to [lindex $reference $to]
                set change [expr {$change + $sign * ([mean_between $push_times $push_column \
                    $from $to] - [mean_between $base_times $base_column $from $to])}]
            }
            if {abs($change) < 1e-4} {
                error [format "shared source %s moves node %s by %.3g V, too little for\
                    a pushing" $name $node $change]
            }
        }
        set previous [list $first $last $window_shift $window_error]
        set entry [dict create name $name kind $kind change $change shift $shift \
            error $error cycles [expr {$last - $first + 1}] \
            sensitivity [pushing_figure $name $shift $error $change]]
        if {$kind ne "current"} {
            set root_density [figure $logs lf_density_$name]
            set density [expr {$root_density * $root_density}]
            set level [isf::frequency_modulation [dict get $entry sensitivity] $density $offset]
            dict set entry density $density
            dict set entry dbc $level
            lappend levels $level
        }
        lappend shared $entry
    }
    if {[llength $levels] == 0} {
        error "no shared source has a noise density, so the low-frequency term is unknown"
    }
    return [dict create shared $shared low_frequency [isf::add_levels $levels]]
}

# Printed figures: the ISF part normalised to 13 GHz and the
# low-frequency part summed into the estimate.
proc pnoise::report {run} {
    variable fraction
    variable phases
    variable slot_offset
    unpack $run search chosen carrier amplitude q_max charge gamma_rms ratio \
        other_error drift gamma_p dominant device_report largest rppd level normalised \
        shared low_frequency

    set total $normalised
    if {$low_frequency ne ""} {
        set total [isf::add_levels [list $normalised $low_frequency]]
    }

    puts "estimate: phase noise from the ISF at tp and .noise densities,\
        not a periodic noise analysis"
    if {$search} {
        puts [format "estimate: band code %d, vtune %.3f V, nearest 13 GHz at this corner\
            (%.4f GHz predicted by the search, %d search runs)" [dict get $chosen code] \
            [dict get $chosen vtune] [expr {[dict get $chosen frequency] / 1e9}] \
            [llength [dict get $chosen runs]]]
        foreach search_run [dict get $chosen runs] {
            lassign $search_run code vtune frequency
            puts [format "estimate:   search code %2d vtune %.3f V  %.4f GHz" $code $vtune \
                [expr {$frequency / 1e9}]]
        }
    }
    puts [format "estimate: carrier %.4f GHz, amplitude %.3f V, q_max %.3g C, charge %.3g C" \
        [expr {$carrier / 1e9}] $amplitude $q_max $charge]
    puts [format "estimate: ISF rms %.3f, half-charge ratio %.3f, tn check %.1f %% of rms,\
        injections within %.2f slot of their plan" $gamma_rms $ratio [expr {100 * $other_error}] \
        $drift]
    puts "estimate: ISF at tp, phases (k + [format %.2g $slot_offset])/$phases,\
        [join [lmap value $gamma_p {format %.3f $value}] { }]"
    puts "estimate: devices carrying [expr {round(100 * $fraction)}] % of the .noise output:\
        [join $dominant {, }]"
    puts [join $device_report \n]
    puts "estimate: five largest contributors (device, kind, noise, share of the total)"
    puts [join $largest \n]
    puts [format "estimate: %d rppd resistors make %.3g A^2/Hz in all, %.1f %% of the total" \
        {*}$rppd]
    puts [format "estimate: %.2f dBc/Hz at 1 MHz from %.4f GHz, %.2f dBc/Hz at 13 GHz" \
        $level [expr {$carrier / 1e9}] $normalised]

    if {$low_frequency eq ""} {
        puts "estimate: the fragment declares no shared sources, so the estimate has\
            no low-frequency term"
    } else {
        puts "estimate: shared sources as frequency modulation at 1 MHz (source, kind,\
            change, shift and its resolution over cycles, pushing, density, level)"
        foreach entry $shared {
            unpack $entry name kind change shift error cycles sensitivity
            if {$kind eq "current"} {
                set quantity [format "%8.2f uA" [expr {$change * 1e6}]]
                set pushing [format "%9.3f MHz/mA" [expr {$sensitivity / 1e9}]]
            } else {
                set quantity [format "%8.3f mV" [expr {$change * 1e3}]]
                set pushing [format "%9.3f MHz/V " [expr {$sensitivity / 1e6}]]
            }
            set line [format "estimate:   %-8s %-7s %s %9.4f MHz %.1e MHz %3d  %s" \
                $name $kind $quantity [expr {$shift / 1e6}] [expr {$error / 1e6}] \
                $cycles $pushing]
            switch -- $kind {
                node - supply {
                    append line [format "  %6.3f nV/rtHz  %7.2f dBc/Hz" \
                        [expr {sqrt([dict get $entry density]) * 1e9}] [dict get $entry dbc]]
                    if {$kind eq "supply"} {
                        append line "  (feed and circuit noise at the pin, the source\
                            itself is noiseless)"
                    }
                }
                current {
                    append line "  pushing only, its reference is a node source"
                }
            }
            puts $line
        }
        puts [format "estimate: %.2f dBc/Hz at 1 MHz from the shared sources, %.2f dBc/Hz\
            from the ISF, %.2f dBc/Hz in all" $low_frequency $normalised $total]
        foreach entry $shared {
            if {[dict get $entry kind] eq "current"} {
                puts [format "pushing_%s_mhz_per_ma = %.4g" [dict get $entry name] \
                    [expr {[dict get $entry sensitivity] / 1e9}]]
            } else {
                puts [format "pushing_%s_mhz_per_v = %.4g" [dict get $entry name] \
                    [expr {[dict get $entry sensitivity] / 1e6}]]
            }
        }
        puts [format "pn_low_frequency_dbc = %.2f" $low_frequency]
    }
    puts [format "pn_1mhz_dbc = %.2f" $total]
    puts [format "carrier_ghz = %.4f" [expr {$carrier / 1e9}]]
    if {$search} {
        puts [format "band_code = %d" [dict get $chosen code]]
        puts [format "vtune_v = %.3f" [dict get $chosen vtune]]
    }
}

# The transient waveforms come to about 200 MB a corner. Once the
# estimate is printed only the decks, logs and noise.raw stay in the run
# folder, which signoff copies whole for each fault. A failed run keeps
# its waveforms.
proc pnoise::drop_waveforms {} {
    foreach pattern {search*.txt reference.txt undisturbed.txt sequence.txt pushing.txt} {
        foreach path [glob -nocomplain -type f $pattern] {
            file delete $path
        }
    }
}

proc pnoise::main {arguments} {
    set run [options $arguments]
    file mkdir [dict get $run directory]
    cd [dict get $run directory]
    dict set run seed [seed]
    set pnoise::noise_lines [noise_sources [dict get $run start_noise] [dict get $run seed]]
    set pnoise::shared_lines [concat [list ".param push=0"] \
        [lindex [pushing_sources [dict get $run sources] $pnoise::push_start] 0]]
    foreach step {band_search reference_run injection_runs densities impulse_sensitivity
            weighting low_frequency} {
        set run [dict merge $run [$step $run]]
    }
    report $run
    drop_waveforms
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pnoise::main $::argv} message]} {
        puts stderr "pnoise: $message"
        exit 1
    }
}
