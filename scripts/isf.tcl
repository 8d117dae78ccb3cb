# ------------------------------------------------------------------
# isf.tcl  ISF and phase-noise arithmetic for pnoise.tcl
# ------------------------------------------------------------------

namespace eval isf {
    variable pi [expr {acos(-1.0)}]
}

# ------------------------------------------------------------------
# periodic waveforms
# ------------------------------------------------------------------

# Mean period from a list of successive rising crossings.
proc isf::period {crossings} {
    set count [llength $crossings]
    if {$count < 2} {
        error "fewer than two zero crossings, so the period is unknown"
    }
    return [expr {([lindex $crossings end] - [lindex $crossings 0]) / ($count - 1)}]
}

# Index of the first crossing at or after time.
proc isf::crossing_after {crossings time} {
    set index 0
    foreach crossing $crossings {
        if {$crossing >= $time} {
            return $index
        }
        incr index
    }
    error [format "no zero crossing after %.4g s" $time]
}

# Mean phase of the disturbed run against the reference, in radians, over
# crossings first to last. Positive when the disturbed run is ahead.
proc isf::phase_offset {reference disturbed first last period} {
    variable pi
    if {$first < 0 || $last >= [llength $reference] || $last >= [llength $disturbed]} {
        error "a phase measurement runs past the recorded zero crossings"
    }
    set sum 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set delay [expr {[lindex $disturbed $i] - [lindex $reference $i]}]
        if {abs($delay) > $period / 4.0} {
            error [format "disturbed run is %.3g periods off the reference,\
                so the injection is not small" [expr {$delay / $period}]]
        }
        set sum [expr {$sum + $delay}]
    }
    return [expr {-2.0 * $pi * $sum / ($last - $first + 1) / $period}]
}

# ------------------------------------------------------------------
# sequential injection
# ------------------------------------------------------------------

# Injection times of a sequence planned from one crossing and a period.
# Injection i opens spacing cycles after injection i - 1 and goes at
# (slot + offset)/count of the period after its opening crossing. The
# half-slot offset keeps every injection clear of a crossing, so that a
# small drift of the plan never moves it into another cycle.
proc isf::plan {opening period slots count spacing {offset 0.5}} {
    set times {}
    set index 0
    foreach slot $slots {
        lappend times [expr {$opening + ($index * $spacing
            + ($slot + $offset) / double($count)) * $period}]
        incr index
    }
    return $times
}

# Planned injections found in a run's crossings: for each, the index of
# the crossing that opens its cycle and its phase there in slots. Each
# injection must open exactly spacing cycles after the one before and lie
# within half a slot of its planned phase. Returns a list of {index phase}.
proc isf::locate {times slots crossings count spacing {offset 0.5}} {
    set result {}
    set previous ""
    foreach time $times slot $slots {
        set next [crossing_after $crossings $time]
        if {$next == 0} {
            error [format "no zero crossing before the injection at %.4g s" $time]
        }
        set index [expr {$next - 1}]
        set start [lindex $crossings $index]
        set phase [expr {$count * ($time - $start) / ([lindex $crossings $next] - $start)}]
        if {abs($phase - ($slot + $offset)) > 0.5} {
            error [format "the injection at %.4g s lands at slot %.2f, not %.2f, so the\
                plan has drifted from the run" $time $phase [expr {$slot + $offset}]]
        }
        if {$previous ne "" && $index - $previous != $spacing} {
            error [format "the injection at %.4g s opens %d cycles after the one before,\
                not %d" $time [expr {$index - $previous}] $spacing]
        }
        lappend result [list $index $phase]
        set previous $index
    }
    return $result
}

# Samples of one period taken at phases near k + offset (in slots, one
# sample a slot, in order) moved onto k + offset by periodic linear
# interpolation between neighbours.
proc isf::resample {values phases {offset 0.5}} {
    set count [llength $values]
    if {[llength $phases] != $count} {
        error "[llength $values] samples and [llength $phases] phases"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set target [expr {$k + $offset}]
        set phase [lindex $phases $k]
        set value [lindex $values $k]
        if {$phase <= $target} {
            set j [expr {($k + 1) % $count}]
            set other_phase [expr {[lindex $phases $j] + ($j < $k ? $count : 0)}]
        } else {
            set j [expr {($k - 1 + $count) % $count}]
            set other_phase [expr {[lindex $phases $j] - ($j > $k ? $count : 0)}]
        }
        if {$other_phase == $phase} {
            lappend result $value
            continue
        }
        set other [lindex $values $j]
        lappend result [expr {$value + ($other - $value) * ($target - $phase)
            / ($other_phase - $phase)}]
    }
    return $result
}

# Phase shift caused by each injection of a sequence. Each slot is read
# over its last settle cycles, and the offset before the first slot is
# taken as the baseline.
proc isf::sequential_shifts {reference disturbed schedule spacing period {settle 4}} {
    set first [lindex $schedule 0 0]
    set previous [phase_offset $reference $disturbed \
        [expr {$first - $settle}] [expr {$first - 1}] $period]
    set shifts {}
    foreach slot $schedule {
        set index [lindex $slot 0]
        set end [expr {$index + $spacing}]
        set offset [phase_offset $reference $disturbed \
            [expr {$end - $settle + 1}] $end $period]
        lappend shifts [expr {$offset - $previous}]
        set previous $offset
    }
    return $shifts
}

# ISF samples from phase shifts: Gamma = shift * q_max / charge.
proc isf::from_shifts {shifts charge q_max} {
    set result {}
    foreach shift $shifts {
        lappend result [expr {$shift * $q_max / $charge}]
    }
    return $result
}

# Rotates samples of one period by steps (the other half of a balanced
# circuit is the first rotated by half the samples).
proc isf::rotate {values steps} {
    set count [llength $values]
    set steps [expr {(($steps % $count) + $count) % $count}]
    return [concat [lrange $values $steps end] [lrange $values 0 [expr {$steps - 1}]]]
}

proc isf::mean_square {values} {
    if {[llength $values] == 0} {
        error "mean square of no samples"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ------------------------------------------------------------------
# noise weighting
# ------------------------------------------------------------------

# Noise-modulating function: sqrt(|i|/I) for shot noise, where I is the
# current at which the density was taken, and 1 for thermal noise.
proc isf::modulating_function {kind currents {operating_current 1.0}} {
    switch -- $kind {
        shot {
            if {$operating_current == 0} {
                error "shot noise with zero operating current"
            }
            set result {}
            foreach current $currents {
                lappend result [expr {sqrt(abs($current / double($operating_current)))}]
            }
            return $result
        }
        thermal {
            return [lrepeat [llength $currents] 1.0]
        }
        default {
            error "unknown noise kind '$kind'"
        }
    }
}

# Effective ISF, Gamma times the modulating function, sample by sample.
proc isf::effective {gamma alpha} {
    if {[llength $gamma] != [llength $alpha]} {
        error "ISF has [llength $gamma] samples and the modulating function\
            [llength $alpha]"
    }
    set result {}
    foreach g $gamma a $alpha {
        lappend result [expr {$g * $a}]
    }
    return $result
}

# Single-sideband phase noise in dBc/Hz at offset from white current
# noise. Each term is {effective_isf density_A2_per_Hz}.
proc isf::phase_noise {terms q_max offset} {
    variable pi
    if {[llength $terms] == 0} {
        error "no noise sources"
    }
    set sum 0.0
    foreach term $terms {
        lassign $term gamma density
        if {$density < 0} {
            error "negative noise density $density"
        }
        set sum [expr {$sum + [mean_square $gamma] * $density}]
    }
    if {$sum <= 0} {
        error "the noise sources sum to zero"
    }
    set omega [expr {2.0 * $pi * $offset}]
    return [expr {10.0 * log10($sum / (2.0 * $q_max * $q_max * $omega * $omega))}]
}

# Phase noise moved from carrier frequency to target frequency.
proc isf::normalise {level carrier target} {
    return [expr {$level + 20.0 * log10(double($target) / $carrier)}]
}

# ------------------------------------------------------------------
# low-frequency sources
# ------------------------------------------------------------------

# Frequency change of a disturbed run against the reference over
# crossings first to last, from a straight-line fit of their time
# differences against the cycle count. Returns {shift standard_error}
# in Hz, the error from the scatter about the line. A disturbed run may
# have drifted by any number of periods (a staircase of pushing steps
# accumulates phase), so its crossings are paired with a constant index
# offset that brings the first pair within half a period, and any later
# pair that moves by a quarter period from the one before fails.
proc isf::frequency_shift {reference disturbed first last period} {
    set count [expr {$last - $first + 1}]
    if {$count < 8} {
        error "$count zero crossings are too few for a frequency change"
    }
    if {$first < 0 || $last >= [llength $reference] || $first >= [llength $disturbed]} {
        error "a frequency measurement runs past the recorded zero crossings"
    }
    set lag [expr {-round(([lindex $disturbed $first] - [lindex $reference $first]) / $period)}]
    if {$first + $lag < 0 || $last + $lag >= [llength $disturbed]} {
        error "a frequency measurement runs past the recorded zero crossings"
    }
    set cycles {}
    set delays {}
    set previous ""
    for {set i $first} {$i <= $last} {incr i} {
        set delay [expr {[lindex $disturbed [expr {$i + $lag}]] - [lindex $reference $i]}]
        if {$previous ne "" && abs($delay - $previous) > $period / 4.0} {
            error [format "the disturbed run's crossings move by %.3g periods in one cycle,\
                so they cannot be paired" [expr {($delay - $previous) / $period}]]
        }
        set previous $delay
        lappend cycles [expr {double($i - $first)}]
        lappend delays $delay
    }

    # least squares
    set mean_cycle [expr {($count - 1) / 2.0}]
    set mean_delay 0.0
    foreach delay $delays {
        set mean_delay [expr {$mean_delay + $delay / $count}]
    }
    set spread 0.0
    set product 0.0
    foreach cycle $cycles delay $delays {
        set spread [expr {$spread + ($cycle - $mean_cycle) ** 2}]
        set product [expr {$product + ($cycle - $mean_cycle) * ($delay - $mean_delay)}]
    }
    set slope [expr {$product / $spread}]
    set residual 0.0
    foreach cycle $cycles delay $delays {
        set fitted [expr {$mean_delay + $slope * ($cycle - $mean_cycle)}]
        set residual [expr {$residual + ($delay - $fitted) ** 2}]
    }
    set slope_error [expr {sqrt($residual / ($count - 2) / $spread)}]

    set shift [expr {1.0 / ($period + $slope) - 1.0 / $period}]
    return [list $shift [expr {$slope_error / ($period * $period)}]]
}

# Single-sideband phase noise in dBc/Hz at offset from a source of
# one-sided density (unit^2/Hz) that modulates the frequency through a
# sensitivity (Hz/unit): L = K^2 S / (2 fm^2).
proc isf::frequency_modulation {sensitivity density offset} {
    if {$density < 0} {
        error "negative noise density $density"
    }
    set power [expr {$sensitivity * $sensitivity * $density / (2.0 * $offset * $offset)}]
    if {$power <= 0} {
        error "the source modulates nothing (sensitivity $sensitivity, density $density)"
    }
    return [expr {10.0 * log10($power)}]
}

# Power sum of levels in dB.
proc isf::add_levels {levels} {
    if {[llength $levels] == 0} {
        error "no levels to add"
    }
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + pow(10.0, $level / 10.0)}]
    }
    return [expr {10.0 * log10($sum)}]
}

# ------------------------------------------------------------------
# checks and terms
# ------------------------------------------------------------------

# Ratio of the shift from half the charge to the full shift, which must
# lie within tolerance of 0.5 for the injection to be small.
proc isf::check_half_charge {full half {tolerance 0.1}} {
    if {$full == 0} {
        error "the full charge gives no phase shift"
    }
    set ratio [expr {double($half) / $full}]
    if {abs($ratio - 0.5) > $tolerance} {
        error [format "halving the charge gives %.3g of the shift, not 0.5,\
            so the injection is not small" $ratio]
    }
    return $ratio
}

# Error of one injection in the other half against the rotated ISF, as a
# share of the ISF's rms.
proc isf::check_other_half {measured predicted rms {tolerance 0.2}} {
    if {$rms <= 0} {
        error "the ISF is zero"
    }
    set share [expr {abs($measured - $predicted) / $rms}]
    if {$share > $tolerance} {
        error [format "the injection in the other half differs from the ISF\
            shifted by half a period by %.0f %% of its rms" [expr {100 * $share}]]
    }
    return $share
}

# Phase-noise terms from devices, each {name half density alpha}. A device
# in half p sees the ISF of p, one in half n the ISF of n, and a shared
# device splits its density between both.
proc isf::device_terms {devices gamma_p gamma_n} {
    set terms {}
    foreach device $devices {
        lassign $device name half density alpha
        switch -- $half {
            p {
                lappend terms [list [effective $gamma_p $alpha] $density]
            }
            n {
                lappend terms [list [effective $gamma_n $alpha] $density]
            }
            shared {
                lappend terms [list [effective $gamma_p $alpha] [expr {$density / 2.0}]]
                lappend terms [list [effective $gamma_n $alpha] [expr {$density / 2.0}]]
            }
            default {
                error "device $name has no half '$half'"
            }
        }
    }
    return $terms
}

# Share of the total of each device, in %, largest first, as pairs
# {name share}. The shares are those of the sum that phase_noise takes.
proc isf::contributions {devices gamma_p gamma_n} {
    set parts {}
    set total 0.0
    foreach device $devices {
        set part 0.0
        foreach term [device_terms [list $device] $gamma_p $gamma_n] {
            lassign $term gamma density
            set part [expr {$part + [mean_square $gamma] * $density}]
        }
        lappend parts [list [lindex $device 0] $part]
        set total [expr {$total + $part}]
    }
    if {$total <= 0} {
        error "the noise sources sum to zero"
    }
    set result {}
    foreach pair [lsort -real -decreasing -index 1 $parts] {
        lassign $pair name part
        lappend result [list $name [expr {100.0 * $part / $total}]]
    }
    return $result
}

# ------------------------------------------------------------------
# noise file
# ------------------------------------------------------------------

# Reads an ASCII rawfile of the noise1 plot (V/sqrt(Hz) or A/sqrt(Hz)).
# Returns a dict of vector name to its value at the first point.
proc isf::read_noise {path} {
    if {![file exists $path]} {
        error "noise file $path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set variables -1
    set values -1
    set index 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            set variables $index
        } elseif {[string match "Values:*" $line]} {
            set values $index
            break
        }
        incr index
    }
    if {$count eq "" || $points eq "" || $variables < 0 || $values < 0} {
        error "noise file $path is not an ASCII rawfile"
    }
    if {$points < 1} {
        error "noise file $path holds no points"
    }

    set names {}
    foreach line [lrange $lines [expr {$variables + 1}] [expr {$values - 1}]] {
        set fields [split [string trimleft $line \t] \t]
        if {[llength $fields] < 3} {
            error "noise file $path has a garbled variable line '$line'"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "noise file $path lists [llength $names] variables, not $count"
    }

    set numbers [regexp -all -inline {\S+} [join [lrange $lines [expr {$values + 1}] end] " "]]
    if {[llength $numbers] < $count + 1} {
        error "noise file $path ends before its first point"
    }
    if {[lindex $numbers 0] ne "0"} {
        error "noise file $path does not start its values at point 0"
    }
    set result [dict create]
    foreach name $names number [lrange $numbers 1 $count] {
        if {![string is double -strict $number] || [string match -nocase *nan* $number]
                || [string match -nocase *inf* $number]} {
            error "noise file $path holds '$number' for $name"
        }
        dict set result $name $number
    }
    if {![dict exists $result onoise_spectrum] || ![dict exists $result inoise_spectrum]} {
        error "noise file $path has no onoise_spectrum and inoise_spectrum"
    }
    return $result
}

# Current density of each device, referred to the injection source, in
# A^2/Hz: the device's output noise over the transfer from that source.
proc isf::device_densities {noise devices} {
    set output [dict get $noise onoise_spectrum]
    set input [dict get $noise inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "noise file gives no output or input noise"
    }
    set transfer [expr {$output / $input}]
    set result [dict create]
    foreach device $devices {
        set key onoise_$device
        if {![dict exists $noise $key]} {
            error "noise file has no contribution from $device"
        }
        dict set result $device [expr {pow([dict get $noise $key] / $transfer, 2)}]
    }
    return $result
}

# Devices in falling order of output noise power, down to those that
# carry the given fraction of the total.
proc isf::dominant {noise fraction} {
    set total 0.0
    set pairs {}
    dict for {name value} $noise {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            set device [string range $name 7 end]
            # per-generator vectors carry the device name and a suffix
            if {[dict exists $noise onoise_[regsub {_[^.]*$} $device ""]]
                    && [regsub {_[^.]*$} $device ""] ne $device} {
                continue
            }
            lappend pairs [list $device [expr {$value * $value}]]
            set total [expr {$total + $value * $value}]
        }
    }
    if {$total <= 0} {
        error "no device makes noise"
    }
    set result {}
    set sum 0.0
    foreach pair [lsort -real -decreasing -index 1 $pairs] {
        if {$sum >= $fraction * $total} {
            break
        }
        lappend result [lindex $pair 0]
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    return $result
}
