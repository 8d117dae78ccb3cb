# ----------------------------------------------------------------------
# isf.test  tests of the ISF and phase-noise arithmetic
# ----------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wavefile.tcl]
source [file join $root scripts isf.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# ----------------------------------------------------------------------
# synthetic oscillator
# ----------------------------------------------------------------------
# A 13 GHz sinusoid v = sin(w t + phi(t)) whose phase steps by
# gamma(theta) * charge / q_max after an injection at phase theta, settling
# with a time constant of one cycle. The known ISF is not symmetric in
# time, so a sign, a swapped edge or a reversed order all show.
set period [expr {1.0 / 13e9}]

proc known_isf {theta} {
    expr {0.5 * cos($theta) + 0.15 * sin(2 * $theta) + 0.05}
}

# Rising zero crossings of the synthetic sinusoid, sampled 64 times a
# cycle, for injections {time charge_over_q_max ...}.
proc synthetic_crossings {cycles injections {isf known_isf}} {
    global period pi
    set omega [expr {2 * $pi / $period}]
    set steps {}
    foreach {time part} $injections {
        set theta [expr {fmod($omega * $time, 2 * $pi)}]
        lappend steps $time [expr {[$isf $theta] * $part}]
    }
    set times {}
    set values {}
    set count [expr {$cycles * 64}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $period / 64}]
        set phase 0.0
        foreach {start step} $steps {
            if {$time > $start} {
                set phase [expr {$phase + $step * (1 - exp(-($time - $start) / $period))}]
            }
        }
        lappend times $time
        lappend values [expr {sin($omega * $time + $phase + 1e-3)}]
    }
    return [wavefile::crossings $times $values 0.0 rise]
}

proc slots {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

# The estimator's sequence: 32 phases half a slot off the grid, ten cycles
# apart, from cycle 20, planned with a period that may be off by error.
proc sequence_isf {part {scale 1.0} {error 0.0}} {
    global period
    set reference [synthetic_crossings 360 {}]
    set times [isf::plan [lindex $reference 20] [expr {$period * (1 + $error)}] \
        [slots 32] 32 10]
    set injections {}
    foreach time $times {
        lappend injections $time [expr {$part * $scale}]
    }
    set disturbed [synthetic_crossings 360 $injections]
    set located [isf::locate $times [slots 32] $reference 32 10]
    set shifts [isf::sequential_shifts $reference $disturbed $located 10 $period]
    return [isf::resample [isf::from_shifts $shifts $part 1.0] \
        [lmap slot $located {lindex $slot 1}]]
}

proc worst_error {gamma} {
    global pi
    set worst 0.0
    set k 0
    foreach value $gamma {
        set expected [known_isf [expr {2 * $pi * ($k + 0.5) / 32}]]
        set worst [expr {max($worst, abs($value - $expected))}]
        incr k
    }
    return $worst
}

set known_rms [expr {sqrt(0.5 * 0.25 + 0.5 * 0.0225 + 0.0025)}]
set measured [sequence_isf 0.02]

# ----------------------------------------------------------------------
# sequential injection
# ----------------------------------------------------------------------
test isf-1.1 {sequential injections give the known ISF within 5 % of its rms} -body {
    expr {[worst_error $measured] < 0.05 * $known_rms}
} -result 1

test isf-1.2 {the ISF's rms is the known one within 2 %} -body {
    expr {abs(sqrt([isf::mean_square $measured]) / $known_rms - 1) < 0.02}
} -result 1

test isf-1.3 {the ISF keeps its sign and order} -body {
    list [expr {[lindex $measured 0] > 0.5}] [expr {[lindex $measured 16] < -0.4}] \
        [expr {[lindex $measured 4] > [lindex $measured 28]}]
} -result {1 1 1}

test isf-1.4 {twice the charge in the circuit reads as twice the ISF} -body {
    expr {[worst_error [sequence_isf 0.02 2.0]] > 0.4}
} -result 1

test isf-1.5 {a disturbed run a quarter period off fails} -body {
    set reference [synthetic_crossings 60 {}]
    set shifted {}
    foreach time $reference {
        lappend shifted [expr {$time + 0.3 * $period}]
    }
    isf::phase_offset $reference $shifted 10 20 $period
} -returnCodes error -match glob -result {disturbed run is 0.3 periods off*}

test isf-1.6 {injections are found again in a run with an extra start-up crossing} -body {
    set reference [synthetic_crossings 80 {}]
    set times [isf::plan [lindex $reference 20] $period {0 1 2 3} 32 10]
    set plain [isf::locate $times {0 1 2 3} $reference 32 10]
    set other [isf::locate $times {0 1 2 3} [concat [list -1e-9] $reference] 32 10]
    list [lmap slot $plain {lindex $slot 0}] [lmap slot $other {lindex $slot 0}] \
        [lmap slot $other {format %.3f [lindex $slot 1]}]
} -result {{20 30 40 50} {21 31 41 51} {0.500 1.500 2.500 3.500}}

test isf-1.7 {a run that ends before the last injection fails} -body {
    set reference [synthetic_crossings 100 {}]
    isf::locate [isf::plan [lindex $reference 20] $period [slots 32] 32 10] [slots 32] \
        $reference 32 10
} -returnCodes error -match glob -result {no zero crossing after*}

# A plan 2e-5 short drifts by 0.2 slot over the sequence, and one 1e-4
# short by a whole slot.
test isf-1.8 {a small drift of the plan still gives the known ISF} -body {
    list [expr {[worst_error [sequence_isf 0.02 1.0 -2e-5]] < 0.05 * $known_rms}] \
        [expr {[worst_error [sequence_isf 0.02 1.0 2e-5]] < 0.05 * $known_rms}]
} -result {1 1}

test isf-1.9 {a plan that drifts past half a slot fails} -body {
    sequence_isf 0.02 1.0 -1e-4
} -returnCodes error -match glob -result {the injection at * lands at slot *, so the plan has drifted from the run}

test isf-1.10 {an injection that opens a cycle late fails} -body {
    set reference [synthetic_crossings 80 {}]
    set times [isf::plan [lindex $reference 20] $period {0 1} 32 10]
    lset times 1 [expr {[lindex $times 1] + $period}]
    isf::locate $times {0 1} $reference 32 10
} -returnCodes error -match glob -result {the injection at * opens 11 cycles after the one before, not 10}

# Samples of a sine up to 0.4 slot off the grid, both ways and across the
# wrap, land within 0.015 of the sine's grid values, where the raw samples
# are up to 0.08 off.
test isf-1.11 {resampling moves samples onto the grid in either direction} -body {
    set phases {}
    set values {}
    set exact {}
    for {set k 0} {$k < 32} {incr k} {
        set phase [expr {$k + 0.5 + 0.4 * sin(2.7 * $k + 1.0)}]
        lappend phases $phase
        lappend values [expr {sin(2 * $pi * $phase / 32)}]
        lappend exact [expr {sin(2 * $pi * ($k + 0.5) / 32)}]
    }
    set worst 0.0
    set raw 0.0
    foreach value [isf::resample $values $phases] sample $values expected $exact {
        set worst [expr {max($worst, abs($value - $expected))}]
        set raw [expr {max($raw, abs($sample - $expected))}]
    }
    list [expr {$worst < 0.015}] [expr {$raw > 0.05}]
} -result {1 1}

test isf-1.12 {resampling of unequal lists fails} -body {
    isf::resample {1 2 3} {0.5 1.5}
} -returnCodes error -result {3 samples and 2 phases}

# ----------------------------------------------------------------------
# half charge and the other half
# ----------------------------------------------------------------------
test isf-2.1 {halving the charge halves the shift} -body {
    set reference [synthetic_crossings 60 {}]
    set times [isf::plan [lindex $reference 20] $period {3} 32 10]
    set located [isf::locate $times {3} $reference 32 10]
    set full [lindex [isf::sequential_shifts $reference \
        [synthetic_crossings 60 [list [lindex $times 0] 0.02]] $located 10 $period] 0]
    set half [lindex [isf::sequential_shifts $reference \
        [synthetic_crossings 60 [list [lindex $times 0] 0.01]] $located 10 $period] 0]
    format %.3f [isf::check_half_charge $full $half]
} -result 0.500

test isf-2.2 {a shift that does not halve fails} -body {
    isf::check_half_charge 0.010 0.0068
} -returnCodes error -match glob -result {halving the charge gives 0.68 of the shift*}

test isf-2.3 {a doubled shift fails too} -body {
    isf::check_half_charge 0.010 0.010
} -returnCodes error -match glob -result {halving the charge gives 1 of the shift*}

test isf-2.4 {a half-charge shift of the wrong sign fails} -body {
    isf::check_half_charge 0.010 -0.005
} -returnCodes error -match glob -result {halving the charge gives -0.5 of the shift*}

test isf-2.5 {the other half is the first rotated by half a period} -body {
    set gamma_n [isf::rotate $measured 16]
    list [expr {abs([lindex $gamma_n 0] - [known_isf [expr {2 * $pi * 16.5 / 32}]]) < 0.05 * $known_rms}] \
        [expr {abs([lindex $gamma_n 20] - [known_isf [expr {2 * $pi * 36.5 / 32}]]) < 0.05 * $known_rms}]
} -result {1 1}

test isf-2.6 {rotation moves samples forward, in both directions} -body {
    list [isf::rotate {a b c d} 1] [isf::rotate {a b c d} -1]
} -result {{b c d a} {d a b c}}

test isf-2.7 {an injection in the other half that disagrees fails} -body {
    list [format %.2f [isf::check_other_half 0.52 0.50 0.4]] \
        [catch {isf::check_other_half 0.50 0.20 0.4} message] $message
} -result {0.05 1 {the injection in the other half differs from the ISF shifted by half a period by 75 % of its rms}}

# ----------------------------------------------------------------------
# modulating function and sum
# ----------------------------------------------------------------------
# Gamma = sin + 0.5 against a collector current I0 (1 + sin): the weighted
# mean square is 1.25, and 0.25 for a current half a period off.
set gamma_sin {}
set current_in {}
set current_off {}
for {set k 0} {$k < 32} {incr k} {
    set theta [expr {2 * $pi * $k / 32}]
    lappend gamma_sin [expr {sin($theta) + 0.5}]
    lappend current_in [expr {2e-3 * (1 + sin($theta))}]
    lappend current_off [expr {2e-3 * (1 - sin($theta))}]
}

test isf-3.1 {shot noise follows the square root of the current} -body {
    lmap value [isf::modulating_function shot {0 1e-3 4e-3 -1e-3} 1e-3] {format %.3f $value}
} -result {0.000 1.000 2.000 1.000}

test isf-3.2 {a known modulating function gives the known weighted mean square} -body {
    set in [isf::mean_square [isf::effective $gamma_sin \
        [isf::modulating_function shot $current_in 2e-3]]]
    set off [isf::mean_square [isf::effective $gamma_sin \
        [isf::modulating_function shot $current_off 2e-3]]]
    list [format %.6f $in] [format %.6f $off]
} -result {1.250000 0.250000}

test isf-3.3 {thermal noise is not modulated} -body {
    isf::modulating_function thermal {1 2 3}
} -result {1.0 1.0 1.0}

test isf-3.4 {functions of different length fail} -body {
    isf::effective {1 2 3} {1 1}
} -returnCodes error -match glob -result {ISF has 3 samples*}

test isf-3.5 {shot noise at zero operating current fails} -body {
    isf::modulating_function shot {1 2} 0
} -returnCodes error -result {shot noise with zero operating current}

# Gamma_rms^2 0.5, 1e-22 A^2/Hz, q_max 1e-13 C at 1 MHz:
# 10 log10(0.5e-22 / (2e-26 (2 pi 1e6)^2)) = -101.984 dBc/Hz
test isf-3.6 {phase noise from one source} -body {
    set gamma {}
    for {set k 0} {$k < 32} {incr k} {
        lappend gamma [expr {cos(2 * $pi * $k / 32)}]
    }
    format %.3f [isf::phase_noise [list [list $gamma 1e-22]] 1e-13 1e6]
} -result -101.984

test isf-3.7 {sources add as powers} -body {
    set gamma {}
    for {set k 0} {$k < 32} {incr k} {
        lappend gamma [expr {cos(2 * $pi * $k / 32)}]
    }
    format %.3f [expr {[isf::phase_noise [list [list $gamma 1e-22] [list $gamma 1e-22]] 1e-13 1e6]
        - [isf::phase_noise [list [list $gamma 1e-22]] 1e-13 1e6]}]
} -result 3.010

test isf-3.8 {a result moves to 13 GHz by 20 log of the ratio, both ways} -body {
    list [format %.3f [isf::normalise -100 26e9 13e9]] [format %.3f [isf::normalise -100 6.5e9 13e9]]
} -result {-106.021 -93.979}

test isf-3.9 {no sources or a negative density fail} -body {
    list [catch {isf::phase_noise {} 1e-13 1e6} first] $first \
        [catch {isf::phase_noise {{{1 1} -1e-22}} 1e-13 1e6} second] $second
} -result {1 {no noise sources} 1 {negative noise density -1e-22}}

# ----------------------------------------------------------------------
# halves
# ----------------------------------------------------------------------
# Devices are {name half density alpha}; alpha is sampled at absolute
# phases, so a device of half n carries its own current's timing.
set alpha_p [isf::modulating_function shot $current_in 2e-3]
set alpha_n [isf::rotate $alpha_p 16]
set gamma_p $gamma_sin
set gamma_n [isf::rotate $gamma_p 16]

proc level {devices} {
    global gamma_p gamma_n
    format %.4f [isf::phase_noise [isf::device_terms $devices $gamma_p $gamma_n] 1e-13 1e6]
}

test isf-4.1 {noise swapped between the halves gives the same result} -body {
    expr {[level [list [list q1 p 3e-22 $alpha_p] [list q2 n 1e-22 $alpha_n]]]
        == [level [list [list q1 p 1e-22 $alpha_p] [list q2 n 3e-22 $alpha_n]]]}
} -result 1

test isf-4.2 {a device of half n is weighted by the ISF of n} -body {
    set right [isf::mean_square [isf::effective $gamma_n $alpha_n]]
    set wrong [isf::mean_square [isf::effective $gamma_p $alpha_n]]
    list [expr {[level [list [list q2 n 1e-22 $alpha_n]]]
        == [level [list [list q1 p 1e-22 $alpha_p]]]}] \
        [format %.4f $right] [format %.4f $wrong]
} -result {1 1.2500 0.2500}

test isf-4.3 {a shared device splits its density between the halves} -body {
    set ones [lrepeat 32 1.0]
    expr {abs([level [list [list r shared 2e-22 $ones]]]
        - [level [list [list r p 1e-22 $ones] [list r n 1e-22 $ones]]]) < 1e-9}
} -result 1

test isf-4.4 {an unknown half fails} -body {
    isf::device_terms [list [list q1 x 1e-22 $alpha_p]] $gamma_p $gamma_n
} -returnCodes error -result {device q1 has no half 'x'}

test isf-4.5 {contributions are shares of the total, largest first, in either order} -body {
    set ones [lrepeat 32 1.0]
    set first [isf::contributions [list [list r1 p 3e-22 $ones] [list r2 n 1e-22 $ones]] \
        $gamma_p $gamma_n]
    set second [isf::contributions [list [list r2 n 1e-22 $ones] [list r1 p 3e-22 $ones]] \
        $gamma_p $gamma_n]
    list [lmap pair $first {format "%s %.1f" {*}$pair}] [expr {$first eq $second}]
} -result {{{r1 75.0} {r2 25.0}} 1}

# The mean square of sin + 0.5 is 0.75, and with the shot weighting
# sqrt(1 + sin) it is 1.25, so the shares are 62.5 and 37.5 %.
test isf-4.6 {a contribution carries its modulating function} -body {
    set ones [lrepeat 32 1.0]
    lmap pair [isf::contributions [list [list q1 p 1e-22 $alpha_p] [list r1 p 1e-22 $ones]] \
        $gamma_p $gamma_n] {format "%s %.1f" {*}$pair}
} -result {{q1 62.5} {r1 37.5}}

test isf-4.7 {contributions that sum to zero fail} -body {
    isf::contributions [list [list r1 p 0.0 [lrepeat 32 1.0]]] $gamma_p $gamma_n
} -returnCodes error -result {the noise sources sum to zero}

# ----------------------------------------------------------------------
# noise file
# ----------------------------------------------------------------------
# A two-point .noise output in ngspice's ASCII rawfile form, written here
# by the test so that no simulator output is kept in the repository.
set small [makeFile {Title: pnoise injection at tp
Command: ngspice-45
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
	0	frequency	frequency
	1	inoise_spectrum	current-density
	2	onoise_q.xq1.qnpn13g2	voltage-density
	3	onoise_q.xq1.qnpn13g2_ic	voltage-density
	4	onoise_q.xq2.qnpn13g2	voltage-density
	5	onoise_rp	voltage-density
	6	onoise_spectrum	voltage-density
Values:
 0	1.3e+10
	2.0e-11
	3.0e-09
	2.9e-09
	1.0e-09
	2.0e-09
	4.0e-09
 1	1.3013e+10
	2.0e-11
	3.0e-09
	2.9e-09
	1.0e-09
	2.0e-09
	4.0e-09
} noise_small.txt]

test isf-5.1 {the first point of an ASCII rawfile is read} -body {
    set noise [isf::read_noise $small]
    list [dict get $noise onoise_spectrum] [dict get $noise inoise_spectrum] \
        [dict get $noise onoise_q.xq1.qnpn13g2]
} -result {4.0e-09 2.0e-11 3.0e-09}

test isf-5.2 {densities are referred to the injection through the transfer} -body {
    set noise [isf::read_noise $small]
    set densities [isf::device_densities $noise {q.xq1.qnpn13g2 rp}]
    lmap device {q.xq1.qnpn13g2 rp} {format %.4g [dict get $densities $device]}
} -result {2.25e-22 1e-22}

test isf-5.3 {dominant devices, largest first, and without their generators} -body {
    isf::dominant [isf::read_noise $small] 0.8
} -result {q.xq1.qnpn13g2 rp}

test isf-5.4 {dominant devices in the other order} -body {
    set noise [dict create onoise_spectrum 1 onoise_a 1e-9 onoise_b 3e-9 onoise_c 0.1e-9]
    list [isf::dominant $noise 0.95] [isf::dominant [dict create onoise_spectrum 1 \
        onoise_a 3e-9 onoise_b 1e-9 onoise_c 0.1e-9] 0.95]
} -result {{b a} {a b}}

test isf-5.5 {a missing noise file fails} -body {
    isf::read_noise [file join $cases no_such_noise.raw]
} -returnCodes error -match glob -result {noise file *no_such_noise.raw does not exist}

proc garble {name from to} {
    global small
    set channel [open $small r]
    set text [read $channel]
    close $channel
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test isf-5.6 {a value that is not a number fails} -body {
    isf::read_noise [garble garbled_value.raw "\t3.0e-09\n" "\t3.0e-O9\n"]
} -returnCodes error -match glob -result {noise file * holds '3.0e-O9' for onoise_q.xq1.qnpn13g2}

test isf-5.7 {a file cut before its values fails} -body {
    set channel [open $small r]
    set text [read $channel]
    close $channel
    set path [makeFile [string range $text 0 [string first " 0\t" $text]] cut.raw]
    isf::read_noise $path
} -returnCodes error -match glob -result {noise file * ends before its first point}

test isf-5.8 {a file that is no rawfile fails} -body {
    isf::read_noise [makeFile "frequency onoise\n1e9 1e-9\n" table.raw]
} -returnCodes error -match glob -result {noise file * is not an ASCII rawfile}

test isf-5.9 {a variable count that disagrees fails} -body {
    isf::read_noise [garble count.raw "No. Variables: 7" "No. Variables: 8"]
} -returnCodes error -match glob -result {noise file * lists 7 variables, not 8}

test isf-5.10 {a file without the total output noise fails} -body {
    isf::read_noise [garble total.raw "onoise_spectrum" "onoise_total"]
} -returnCodes error -match glob -result {noise file * has no onoise_spectrum and inoise_spectrum}

test isf-5.11 {a device missing from the noise file fails} -body {
    isf::device_densities [isf::read_noise $small] {q.xq9.qnpn13g2}
} -returnCodes error -result {noise file has no contribution from q.xq9.qnpn13g2}

# ----------------------------------------------------------------------
# low-frequency sources
# ----------------------------------------------------------------------
# Crossings of a 13 GHz run whose period shortens by 1e-4 from crossing
# 20, with a 0.1 fs ripple that stands in for the simulator's scatter.
proc pushed_crossings {count} {
    global period
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * $period}]
        if {$k > 20} {
            set time [expr {$time - ($k - 20) * 1e-4 * $period + ($k % 2) * 1e-16}]
        }
        lappend result $time
    }
    return $result
}

test isf-6.1 {a shorter period gives the frequency shift} -body {
    set reference {}
    for {set k 0} {$k < 80} {incr k} {
        lappend reference [expr {$k * $period}]
    }
    lassign [isf::frequency_shift $reference [pushed_crossings 80] 30 70 $period] shift error
    list [format %.4f [expr {$shift / 1e6}]] [expr {$error < 1e3}]
} -result {1.3001 1}

# A run a whole period and a third ahead gives the same shift as one
# that is not, since only the slope counts.
test isf-6.2 {a run that has drifted by periods is paired by a constant offset} -body {
    set reference {}
    for {set k 0} {$k < 80} {incr k} {
        lappend reference [expr {$k * $period}]
    }
    set pushed [pushed_crossings 80]
    set drifted [lmap time $pushed {expr {$time - 1.34 * $period}}]
    set plain [lindex [isf::frequency_shift $reference $pushed 30 70 $period] 0]
    set moved [lindex [isf::frequency_shift $reference $drifted 30 70 $period] 0]
    list [format %.4f [expr {$plain / 1e6}]] [expr {abs($moved / $plain - 1) < 1e-3}]
} -result {1.3001 1}

test isf-6.8 {a crossing missing from the disturbed run fails} -body {
    set reference {}
    for {set k 0} {$k < 80} {incr k} {
        lappend reference [expr {$k * $period}]
    }
    isf::frequency_shift $reference [lreplace $reference 50 50] 30 70 $period
} -returnCodes error -match glob -result {the disturbed run's crossings move by 1 periods in one cycle*}

test isf-6.3 {too few crossings fail} -body {
    isf::frequency_shift {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} 2 7 1.0
} -returnCodes error -result {6 zero crossings are too few for a frequency change}

# 100 MHz/V and 10 nV/sqrt(Hz) at 1 MHz: 10 log10(1e16 1e-16 / 2e12)
# = -123.010 dBc/Hz. 6 MHz/mA and 1e-22 A^2/Hz: 10 log10(3.6e19 1e-22
# / 2e12) = -147.447 dBc/Hz. A factor of 2 in the density moves either
# by 3 dB, and one in the sensitivity by 6 dB.
test isf-6.4 {a known sensitivity and density give a known level} -body {
    list [format %.3f [isf::frequency_modulation 100e6 1e-16 1e6]] \
        [format %.3f [isf::frequency_modulation -6e9 1e-22 1e6]]
} -result {-123.010 -147.447}

test isf-6.5 {the level falls by 20 dB a decade of offset} -body {
    format %.3f [expr {[isf::frequency_modulation 100e6 1e-16 1e5]
        - [isf::frequency_modulation 100e6 1e-16 1e6]}]
} -result 20.000

test isf-6.6 {levels add as powers} -body {
    list [format %.3f [isf::add_levels {-120 -120}]] [format %.3f [isf::add_levels {-100 -110}]]
} -result {-116.990 -99.586}

test isf-6.7 {a negative density, a zero term or no levels fail} -body {
    list [catch {isf::frequency_modulation 1e6 -1e-16 1e6} first] $first \
        [catch {isf::frequency_modulation 0 1e-16 1e6} second] $second \
        [catch {isf::add_levels {}} third] $third
} -result {1 {negative noise density -1e-16} 1 {the source modulates nothing (sensitivity 0, density 1e-16)} 1 {no levels to add}}

cleanupTests
