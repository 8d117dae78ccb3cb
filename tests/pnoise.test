# ----------------------------------------------------------------------
# pnoise.test  tests of the phase-noise estimator
# ----------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pnoise.tcl]
set cases [file join $root tests cases]
set script [file join $root scripts pnoise.tcl]

# lines as 'listing e' prints them
set listing {
  1905 : vcc vcc 0    2.500000000000000e+00
  1908 : l1 tp lp 0.3n
  1909 : l2 ln tn 0.3n
  1911 : rp lp ct 3.07
  1912 : rn ln ct 3.07
  1200 : n.xtap.nr1 ct 0 vcc xtap.dt xtap:res_rppd l=3e-07 w=1e-05
  1373 : q.xq1.qnpn13g2 tp base ep xq1.s1 xq1.t xq1:npn13g2_nx_vbic dtemp=0 m=1
  1373 : q.xq2.qnpn13g2 tn base en xq2.s1 xq2.t xq2:npn13g2_nx_vbic dtemp=0 m=1
  1259 : c.xcf21.c1 ep 0 cmim_core l=16 w=16 scale=1
  1259 : c.xcf22.c1 en 0 cmim_core l=16 w=16 scale=1
  1200 : n.xrb.nr1 vcc 0 base xrb.dt xrb:res_rppd l=2e-06 w=1e-06
}

# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------
test pnoise-1.1 {devices and supplies are read from the listing} -body {
    lassign [pnoise::parse_listing $listing] devices supplies
    list [dict get $devices q.xq1.qnpn13g2] [dict get $devices rp] $supplies
} -result {{tp base ep xq1.s1 xq1.t} {lp ct} {0 gnd vcc}}

test pnoise-1.2 {each device is given the half of its nearest tank node} -body {
    lassign [pnoise::parse_listing $listing] devices supplies
    set halves [pnoise::halves $devices $supplies]
    lmap device {q.xq1.qnpn13g2 q.xq2.qnpn13g2 c.xcf21.c1 c.xcf22.c1 rp rn n.xtap.nr1 n.xrb.nr1} {
        dict get $halves $device
    }
} -result {p n p n p n shared shared}

# ----------------------------------------------------------------------
# injection pulses
# ----------------------------------------------------------------------
# area of a pwl() of the estimator, with the scale parameter set to one
proc pulse_charge {text} {
    regsub -all {\{[a-z]+\*([^\}]+)\}} $text {\1} text
    set points [regexp -all -inline {[-+0-9.eE]+} [string range $text 4 end-1]]
    set charge 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        set charge [expr {$charge + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $charge
}

test pnoise-2.1 {each pulse carries the given charge} -body {
    set text [pnoise::pulses {1e-9 2e-9} 3e-15 2e-12 full]
    list [format %.4g [pulse_charge $text]] [regexp -all {\{full\*} $text]
} -result {6e-15 2}

test pnoise-2.2 {a pulse is centred on its time} -body {
    set text [pnoise::pulses {1e-9} 3e-15 2e-12 half]
    regsub -all {\{half\*([^\}]+)\}} $text {\1} text
    lmap value [lrange [regexp -all -inline {[-+0-9.eE]+} [string range $text 4 end-1]] 2 7] {
        format %.4g $value
    }
} -result {9.99e-10 0 1e-09 0.003 1.001e-09 0}

# ----------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------
test pnoise-2.3 {pulse corners sit on the 0.1 ps grid and keep the charge} -body {
    set text [pnoise::pulses {1.00004e-9} 3e-15 1.047e-12 full]
    regsub -all {\{full\*([^\}]+)\}} $text {\1} plain
    set corners [lrange [regexp -all -inline {[-+0-9.eE]+} [string range $plain 4 end-1]] 2 end]
    list [format %.4g [pulse_charge $text]] \
        [lmap {time value} $corners {format %.5g [expr {$time / 1e-13}]}]
} -result {3e-15 {9995 10000 10005}}

test pnoise-3.1 {workers follow the cores given, at most two} -body {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set result {}
    foreach cores {1 2 8 x} {
        set ::env(OMP_NUM_THREADS) $cores
        lappend result [pnoise::workers]
    }
    unset ::env(OMP_NUM_THREADS)
    lappend result [pnoise::workers]
    if {$saved ne ""} {
        set ::env(OMP_NUM_THREADS) $saved
    }
    set result
} -result {1 2 2 1 1}

test pnoise-3.2 {the noise seed is the header's} -body {
    set ::env(SIGNOFF_HEADER) [makeFile "* typical\n.option seed=7 \n.temp 27\n" header7.spice]
    pnoise::seed
} -cleanup {
    unset ::env(SIGNOFF_HEADER)
} -result 7

test pnoise-3.3 {the transient waveforms go, the decks, logs and noise file stay} -setup {
    set folder [makeDirectory drop]
    foreach name {search1.txt search12.txt reference.txt undisturbed.txt sequence.txt
            pushing.txt noise.raw worker0.sp worker0.log notes.txt} {
        close [open [file join $folder $name] w]
    }
    set before [pwd]
    cd $folder
} -body {
    pnoise::drop_waveforms
    lsort [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    cd $before
    removeDirectory drop
} -result {noise.raw notes.txt worker0.log worker0.sp}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
proc run_pnoise {args} {
    set run [makeDirectory pnoise_run]
    set header [makeFile "* typical\n.option seed=1\n.temp 27\n.param vdd=2.5\n" header.spice]
    set netlist [makeFile "* no cells\n" cells.spice]
    exec env SIGNOFF_DIR=$run SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        OMP_NUM_THREADS=1 tclsh $::script {*}$args
}

test pnoise-4.1 {a missing fragment fails} -body {
    run_pnoise [file join $cases no_such_fragment.sp]
} -returnCodes error -match glob -result {pnoise: oscillator fragment *no_such_fragment.sp does not exist}

test pnoise-4.2 {a tank that does not oscillate fails clearly} -body {
    run_pnoise [file join $cases dead_tank.sp]
} -returnCodes error -match glob -result {pnoise: the oscillator has not started*}

test pnoise-4.3 {the signoff environment must be set} -body {
    exec env -u SIGNOFF_HEADER tclsh $script [file join $cases dead_tank.sp]
} -returnCodes error -match glob -result {pnoise: SIGNOFF_HEADER is not set}

# Leeson's form with F = 1 for the ideal oscillator, each side 400 ohm and
# 0.33 pF: L = 2 (4kT/R) / (16 A^2 C^2 dw^2) at 27 C, moved to 13 GHz.
test pnoise-4.4 {an ideal LC oscillator gives Leeson's phase noise} -body {
    set output [run_pnoise [file join $cases ideal_oscillator.sp]]
    regexp {amplitude ([0-9.]+) V} $output -> amplitude
    regexp -line {^carrier_ghz = (\S+)} $output -> carrier
    regexp -line {^pn_1mhz_dbc = (\S+)} $output -> estimate
    set kt [expr {1.380649e-23 * 300.15}]
    set omega [expr {2 * acos(-1.0) * 1e6}]
    set expected [expr {10 * log10(2 * 4 * $kt / 400.0
        / (16 * $amplitude ** 2 * 0.33e-12 ** 2 * $omega ** 2))
        + 20 * log10(13.0 / $carrier)}]
    list [regexp {estimate: phase noise} $output] [expr {abs($estimate - $expected) < 0.5}]
} -result {1 1}

# The tank's frequency at each code and vtune follows from its parameters,
# so the code and vtune nearest 13 GHz are known. The tank's large swing
# lowers its frequency by about 0.15 % against that form, which moves
# vtune by some 0.06 V, so the carrier is held to 13 GHz more tightly.
test pnoise-4.6 {the search runs the estimate at the band and vtune nearest 13 GHz} -body {
    set run [makeDirectory pnoise_search]
    set header [makeFile "* typical\n.option seed=1\n.temp 27\n.param vdd=2.5\n" header.spice]
    set netlist [makeFile "* no cells\n" cells.spice]
    set output [exec env SIGNOFF_DIR=$run SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_VDD_LOGIC=1.2 OMP_NUM_THREADS=1 tclsh $::script -search \
        [file join $cases banded_oscillator.sp]]
    regexp -line {^band_code = (\S+)} $output -> code
    regexp -line {^vtune_v = (\S+)} $output -> vtune
    regexp -line {^carrier_ghz = (\S+)} $output -> carrier
    set c13 [expr {1.0 / ((2 * acos(-1.0) * 13e9) ** 2 * 0.45e-9)}]
    set expected [expr {0.6 + (1 - $c13 / (0.36e-12 * pow(0.976, 3))) / 0.05}]
    list $code [expr {abs($carrier - 13.0) < 0.005}] [expr {abs($vtune - $expected) < 0.1}] \
        [regexp -line {^pn_1mhz_dbc = } $output]
} -result {7 1 1 1}

# The pushing at ctl is f/40 per volt and its density is 4kT x 1 kohm,
# so the low-frequency term is (f/40)^2 4kTR / (2 (1 MHz)^2), and the
# estimate is its power sum with the ISF's part.
test pnoise-4.8 {a tuned oscillator gives its pushing and its FM term} -body {
    set output [run_pnoise [file join $cases tuned_oscillator.sp]]
    regexp -line {^carrier_ghz = (\S+)} $output -> carrier
    regexp -line {^pushing_ctl_mhz_per_v = (\S+)} $output -> pushing
    regexp -line {^pn_low_frequency_dbc = (\S+)} $output -> low
    regexp -line {^pn_1mhz_dbc = (\S+)} $output -> total
    regexp {([-0-9.]+) dBc/Hz at 13 GHz} $output -> isf_part
    set kt [expr {1.380649e-23 * 300.15}]
    set gain [expr {$carrier * 1e9 / 40.0}]
    set expected [expr {10 * log10($gain ** 2 * 4 * $kt * 1e3 / 2e12)}]
    list [expr {abs($pushing * 1e6 / $gain - 1) < 0.02}] [expr {abs($low - $expected) < 0.3}] \
        [expr {abs($total - 10 * log10(10 ** ($low / 10) + 10 ** ($isf_part / 10))) < 0.02}]
} -result {1 1 1}

# Two windows in turn: the node ctl (f/40 per volt, fed through 1 kohm)
# and the supply pin vcc (f/80 per volt, fed through 10 ohm). The second
# window must read the supply's own pushing, not the sum of both, the
# pin's density is 4kT x 10 ohm (0.407 nV/rtHz), and the levels are
# K^2 4kTR / (2 (1 MHz)^2) each.
test pnoise-4.9 {a node and a supply stepped in turn give their own pushing and levels} -body {
    set output [run_pnoise [file join $cases supplied_oscillator.sp]]
    regexp -line {^carrier_ghz = (\S+)} $output -> carrier
    regexp -line {^pushing_ctl_mhz_per_v = (\S+)} $output -> ctl
    regexp -line {^pushing_vcc_mhz_per_v = (\S+)} $output -> vcc
    regexp -line {^pn_low_frequency_dbc = (\S+)} $output -> low
    set kt [expr {1.380649e-23 * 300.15}]
    set gain [expr {$carrier * 1e9 / 40.0}]
    regexp -line {^estimate:   vcc .* ([0-9.]+) nV/rtHz .*feed and circuit noise at the pin} \
        $output -> pin
    set expected [expr {10 * log10(($gain ** 2 * 1e3 + ($gain / 2) ** 2 * 10) * 4 * $kt / 2e12)}]
    list [expr {abs($ctl * 1e6 / $gain - 1) < 0.03}] [expr {abs($vcc * 2e6 / $gain - 1) < 0.03}] \
        [expr {abs($pin / (sqrt(4 * $kt * 10) * 1e9) - 1) < 0.02}] [expr {abs($low - $expected) < 0.3}]
} -result {1 1 1 1}

test pnoise-4.7 {the search needs the logic supply} -body {
    run_pnoise -search [file join $cases banded_oscillator.sp]
} -returnCodes error -result {pnoise: SIGNOFF_VDD_LOGIC is not set, so the vtune range is unknown}

test pnoise-4.5 {a .noise operating point unlike the oscillation fails} -body {
    run_pnoise [file join $cases ramp_oscillator.sp]
} -returnCodes error -match glob -result {pnoise: the .noise operating point has 0.000 V at tp*}

# ----------------------------------------------------------------------
# band and vtune search
# ----------------------------------------------------------------------
# A synthetic oscillator whose frequency is base x ratio^code and rises
# by gain (a share of the frequency per volt) about 0.6 V.
proc synthetic {base ratio gain code vtune} {
    if {$code < 0 || $code > 15} {
        error "code $code out of range"
    }
    return [expr {$base * pow($ratio, $code) * (1 + $gain * ($vtune - 0.6))}]
}

test pnoise-5.1 {the search finds the nearest code and the vtune of 13 GHz} -body {
    set found [pnoise::search {synthetic 11.5e9 1.012 0.025} 8 0.1 0.6 1.1]
    set middle [expr {11.5e9 * pow(1.012, 10)}]
    set expected [expr {0.6 + (13e9 - $middle) / ($middle * 0.025)}]
    list [dict get $found code] [expr {abs([dict get $found vtune] - $expected) < 1e-3}] \
        [format %.4f [expr {[dict get $found frequency] / 1e9}]]
} -result {10 1 13.0000}

test pnoise-5.2 {codes are stepped by the measured ratio, from a far start} -body {
    set found [pnoise::search {synthetic 10e9 1.02 0.025} 0 0.1 0.6 1.1]
    list [dict get $found code] [lmap run [dict get $found runs] {lindex $run 0}]
} -result {13 {0 15 13 13}}

test pnoise-5.3 {a target above the top band ends at code 15 and the highest vtune} -body {
    set found [pnoise::search {synthetic 9e9 1.012 0.025} 8 0.1 0.6 1.1]
    list [dict get $found code] [dict get $found vtune]
} -result {15 1.1}

test pnoise-5.4 {a frequency that falls with the code fails} -body {
    pnoise::search {synthetic 14e9 0.99 0.025} 8 0.1 0.6 1.1
} -returnCodes error -match glob -result {the frequency does not rise with the band code*}

test pnoise-5.5 {a frequency that falls with vtune fails} -body {
    pnoise::search {synthetic 11.5e9 1.012 -0.025} 8 0.1 0.6 1.1
} -returnCodes error -match glob -result {the frequency does not rise with vtune in code 10*}

# stands in for a band that does not start
proc dead_at_ten {code vtune} {
    if {$code == 10} {
        error "code 10 has not started"
    }
    return [synthetic 11.5e9 1.012 0.025 $code $vtune]
}

test pnoise-5.6 {a run that fails stops the search} -body {
    pnoise::search dead_at_ten 8 0.1 0.6 1.1
} -returnCodes error -result {code 10 has not started}

# ----------------------------------------------------------------------
# contributors
# ----------------------------------------------------------------------
test pnoise-6.1 {device kinds come from the listing's models} -body {
    set kinds [pnoise::device_kinds "$listing
  1400 : n.xm1.nsg13_lv_nmos d g s 0 xm1:sg13_lv_nmos w=1e-06 l=1.3e-07"]
    lmap device {q.xq1.qnpn13g2 n.xtap.nr1 rp c.xcf21.c1 l1 n.xm1.nsg13_lv_nmos} {
        dict get $kinds $device
    }
} -result {npn rppd resistor capacitor other mos}

test pnoise-6.2 {the rppd share sums the rppd devices alone} -body {
    format "%d %.3g %.1f" {*}[pnoise::rppd_noise {{q1 60.0} {n.xr2.nr1 25.0} {rp 10.0} {n.xr1.nr1 5.0}} \
        {q1 npn n.xr1.nr1 rppd n.xr2.nr1 rppd rp resistor} \
        {q1 3e-22 n.xr1.nr1 1e-23 n.xr2.nr1 4e-23 rp 2e-23}]
} -result {2 5e-23 30.0}

test pnoise-6.3 {rppd devices that make no noise fail} -body {
    pnoise::rppd_noise {{q1 100.0} {n.xr1.nr1 0.0}} {q1 npn n.xr1.nr1 rppd} \
        {q1 3e-22 n.xr1.nr1 0.0}
} -returnCodes error -result {the 1 rppd resistors give no noise in .noise}

# ----------------------------------------------------------------------
# shared sources
# ----------------------------------------------------------------------
set fragment {
* supplies
Vcc vccs 0 dc 2.5
*pushing  tail   current  35u  5n   xosc.ep xosc.en
*pushing  vtune  node     5u   5n   vtune
*pushing  vcc    supply   5m   10n  vcc vccr
* pushing is not declared by a plain comment
}

test pnoise-7.1 {shared sources are read from the fragment in order} -body {
    lmap source [pnoise::shared_sources $fragment] {
        list [dict get $source name] [dict get $source kind] \
            [format %.3g [dict get $source current]] [format %.3g [dict get $source window]] \
            [dict get $source nodes]
    }
} -result {{tail current 3.5e-05 5e-09 {xosc.ep xosc.en}} {vtune node 5e-06 5e-09 vtune} {vcc supply 0.005 1e-08 {vcc vccr}}}

test pnoise-7.2 {an unknown kind, a node kind on two nodes, a supply without its return or a short line fail} -body {
    list [catch {pnoise::shared_sources "*pushing vb bias 1u 5n xosc.vb"} first] $first \
        [catch {pnoise::shared_sources "*pushing vb node 1u 5n xosc.vb xosc.vbt"} second] $second \
        [catch {pnoise::shared_sources "*pushing vcc supply 5m 5n vcc"} third] $third \
        [catch {pnoise::shared_sources "*pushing vb node 1u 5n"} fourth] $fourth
} -result {1 {shared source vb is of kind 'bias', not current, node or supply} 1 {shared source vb of kind node names 2 nodes, not one} 1 {shared source vcc of kind supply names 1 nodes, not a pin and a return node} 1 {shared source line '*pushing vb node 1u 5n' needs a name, a kind, a current, a window and a node}}

test pnoise-7.3 {numbers take SPICE suffixes} -body {
    lmap text {35u 50m 5n 1meg 2.5 1e-3} {format %.3g [pnoise::spice_number $text]}
} -result {3.5e-05 0.05 5e-09 1e+06 2.5 0.001}

test pnoise-7.4 {windows follow one another, each source stays on, and a current kind draws from its nodes} -body {
    lassign [pnoise::pushing_sources [pnoise::shared_sources $fragment] 10e-9] lines windows
    list $windows {*}$lines
} -result {{{tail 1e-08 1.5e-08} {vtune 1.5e-08 2e-08} {vcc 2e-08 3e-08}} {Ipush_tail_0 xosc.ep 0 pwl(0 0 1e-08 0 1.005e-08 {push*3.5e-05})} {Ipush_tail_1 xosc.en 0 pwl(0 0 1e-08 0 1.005e-08 {push*3.5e-05})} {Ipush_vtune_0 0 vtune pwl(0 0 1.5e-08 0 1.505e-08 {push*5e-06})} {Vpush_vcc vccr 0 pwl(0 0 2e-08 0 2.1e-08 {push*0.005})}}

test pnoise-7.5 {a mean is taken between any two times} -body {
    set times {0 1 2 3 4}
    set values {0 2 4 6 8}
    list [pnoise::mean_between $times $values 0.5 3.5] [pnoise::mean_between $times $values 1 2]
} -result {4.0 3.0}

test pnoise-7.6 {a shift within ten times its resolution fails} -body {
    list [format %.4g [pnoise::pushing_figure vcc 40e3 300 5e-3]] \
        [catch {pnoise::pushing_figure vcc 2e3 300 5e-3} message] $message
} -result {8e+06 1 {shared source vcc shifts the frequency by 2e+03 Hz, within ten times the resolution of 300 Hz (give it a larger current)}}

# ----------------------------------------------------------------------
# start-up noise
# ----------------------------------------------------------------------
# samples of the first source's pwl, past the point at time zero
proc noise_samples {lines} {
    set text [join [lmap line $lines {string trimleft $line "+ "}] " "]
    set first [lindex [regexp -inline {pwl\(([^)]*)\)} $text] 1]
    set values {}
    foreach {time value} [lrange [regexp -all -inline {\S+} $first] 2 end] {
        lappend values $value
    }
    return [lrange $values 0 end-1]
}

test pnoise-8.1 {start-up noise is read from the fragment} -body {
    lmap source [pnoise::start_noise "*startnoise tp 4.1e-23 10p 5n\n* startnoise is a comment here"] {
        list [dict get $source node] [format %.3g [dict get $source density]] \
            [format %.3g [dict get $source step]] [format %.3g [dict get $source length]]
    }
} -result {{tp 4.1e-23 1e-11 5e-09}}

test pnoise-8.2 {a garbled start-up noise line fails} -body {
    list [catch {pnoise::start_noise "*startnoise tp 4.1e-23 10p"} first] $first \
        [catch {pnoise::start_noise "*startnoise tp 4.1x-23 10p 5n"} second] $second \
        [catch {pnoise::start_noise "*startnoise tp 4.1e-23 10p 10p"} third] $third
} -result {1 {start-up noise line '*startnoise tp 4.1e-23 10p' needs a node, a density, a step and a length} 1 {'4.1x-23' is not a number} 1 {start-up noise line '*startnoise tp 4.1e-23 10p 10p' needs a positive density and a length of two steps or more}}

# sigma = sqrt(4e-22 / (2 x 10 ps)) = 4.47 uA over 20000 samples, whose
# variance is known to about 1 %
test pnoise-8.3 {the samples have the density's sigma and no mean} -body {
    set lines [pnoise::noise_sources [pnoise::start_noise "*startnoise tp 4e-22 10p 200n"] 1]
    set values [noise_samples $lines]
    set sum 0.0
    set square 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set square [expr {$square + $value * $value}]
    }
    set count [llength $values]
    set sigma [expr {sqrt($square / $count)}]
    list $count [expr {abs($sigma / sqrt(4e-22 / 2e-11) - 1) < 0.03}] \
        [expr {abs($sum / $count) < 0.03 * $sigma}]
} -result {19999 1 1}

test pnoise-8.4 {the noise repeats with its seed, differs between nodes and stops at its length} -body {
    set text "*startnoise tp 4.1e-23 10p 1n\n*startnoise tn 4.1e-23 10p 1n"
    set first [pnoise::noise_sources [pnoise::start_noise $text] 3]
    set again [pnoise::noise_sources [pnoise::start_noise $text] 3]
    set other [pnoise::noise_sources [pnoise::start_noise $text] 4]
    set tn [lsearch -inline $first "Istart1 *"]
    list [expr {$first eq $again}] [expr {$first ne $other}] [string range $tn 0 17] \
        [expr {[noise_samples $first] ne [noise_samples [lrange $first [lsearch $first "Istart1 *"] end]]}] \
        [regexp {1e-09 0\)$} [lindex $first [expr {[lsearch $first "Istart1 *"] - 1}]]]
} -result {1 1 {Istart1 0 tn dc 0} 1 1}

cleanupTests
