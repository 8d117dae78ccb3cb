#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# plots.tcl  datasheet plots from a sign-off run folder
# ------------------------------------------------------------------
#
# usage: tclsh scripts/plots.tcl SPEC_DIR OUTDIR
#
# SPEC_DIR is the spec folder that `signoff run signoff/sacvco.toml`
# leaves (build/signoff/sacvco/spec), with a folder for each bench and
# corner. The PNG files are written with gnuplot.

set corners {typical slow fast}
set logic_supply {typical 1.2 slow 1.08 fast 1.32}

proc read_file {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc figures {path} {
    set values [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

proc header {png title} {
    return [list \
        "set terminal pngcairo size 640,420 font ',10'" \
        "set output '$png'" \
        "set title '$title'" \
        "set grid"]
}

# ------------------------------------------------------------------
# tuning curves
# ------------------------------------------------------------------

proc tune_plot {spec png} {
    global corners logic_supply
    set data [file rootname $png].dat
    set channel [open $data w]
    foreach corner $corners {
        set values [figures [file join $spec tune $corner run.log]]
        set supply [dict get $logic_supply $corner]
        set levels [list 0.1 [expr {$supply / 2.0}] [expr {$supply - 0.1}]]
        for {set band 0} {$band < 16} {incr band} {
            foreach level $levels point {low mid high} {
                set name f_${point}_ghz_band$band
                if {![dict exists $values $name]} {
                    close $channel
                    error "tune at $corner has no figure $name"
                }
                puts $channel "$level [dict get $values $name]"
            }
            puts $channel "\n"
        }
    }
    close $channel
    gnuplot [join [concat [header $png \
            "sacvco tuning, 16 bands at three corners (extracted core, bank, varactor)"] [list \
        "set xlabel 'vtune (V)'" \
        "set ylabel 'frequency (GHz)'" \
        "set key top left" \
        "set arrow from graph 0, first 12.4 to graph 1, first 12.4 nohead dt 2" \
        "set arrow from graph 0, first 13.6 to graph 1, first 13.6 nohead dt 2" \
        "plot for \[band=0:15\] '$data' index band with linespoints lc 1 pt 7 ps 0.4 \
              title (band == 0 ? 'typical' : ''), \
              for \[band=16:31\] '$data' index band with linespoints lc 3 pt 7 ps 0.4 \
              title (band == 16 ? 'slow' : ''), \
              for \[band=32:47\] '$data' index band with linespoints lc 7 pt 7 ps 0.4 \
              title (band == 32 ? 'fast' : '')"]] \n]
    file delete $data
}

# ------------------------------------------------------------------
# start-up
# ------------------------------------------------------------------

proc startup_plot {spec png} {
    set wave [file join $spec startup typical startup_wave.txt]
    if {![file exists $wave]} {
        error "waveform file $wave does not exist"
    }
    gnuplot [join [concat [header $png \
            "sacvco start-up from a 1 ns supply ramp, typical (extracted core, bank, varactor)"] [list \
        "set xlabel 'time (ns)'" \
        "set ylabel 'tank, differential (V)'" \
        "set y2label 'div\\_out (V)'" \
        "set y2tics" \
        "set ytics nomirror" \
        "set key bottom right" \
        "plot '$wave' every 4 using (\$1*1e9):2 with lines lw 0.5 title 'tank', \
              '$wave' every 4 using (\$1*1e9):3 axes x1y2 with lines lw 1.5 title 'div\\_out'"]] \n]
}

# ------------------------------------------------------------------
# impulse sensitivity function
# ------------------------------------------------------------------

proc isf_plot {spec png} {
    global corners
    set data [file rootname $png].dat
    set channel [open $data w]
    foreach corner $corners {
        set log [file join $spec pnoise $corner command.log]
        # The estimator prints the ISF at phases (k + 0.5)/N of a period.
        if {![regexp -line {^estimate: ISF at tp, phases \(k \+ 0\.5\)/([0-9]+), ((?:\s*-?[0-9.]+)+)\s*$} \
                [read_file $log] -> slots values]} {
            close $channel
            file delete $data
            error "$log has no ISF line"
        }
        set points [regexp -all -inline {\S+} $values]
        set count [llength $points]
        if {$count != $slots} {
            close $channel
            file delete $data
            error "$log gives $count ISF values for $slots phases"
        }
        # One point before the first phase and one after the last, wrapped,
        # so that the curve spans 0 to 360 degrees.
        puts $channel "[expr {360.0 * -0.5 / $count}] [lindex $points end]"
        for {set index 0} {$index < $count} {incr index} {
            puts $channel "[expr {360.0 * ($index + 0.5) / $count}] [lindex $points $index]"
        }
        puts $channel "[expr {360.0 * ($count + 0.5) / $count}] [lindex $points 0]"
        puts $channel "\n"
    }
    close $channel
    gnuplot [join [concat [header $png \
            "ISF at the collector tp, band and vtune nearest 13 GHz (estimate, extracted)"] [list \
        "set xlabel 'phase (degrees)'" \
        "set ylabel 'ISF'" \
        "set xrange \[0:360\]" \
        "set xtics 45" \
        "set key top center" \
        "plot '$data' index 0 with linespoints lc 1 pt 7 ps 0.5 title 'typical', \
              '$data' index 1 with linespoints lc 3 pt 7 ps 0.5 title 'slow', \
              '$data' index 2 with linespoints lc 7 pt 7 ps 0.5 title 'fast'"]] \n]
    file delete $data
}

# ------------------------------------------------------------------
# calibration search
# ------------------------------------------------------------------

proc search_plot {spec png} {
    set trace [file join $spec model typical search_trace.txt]
    if {![file exists $trace]} {
        error "search trace $trace does not exist"
    }
    gnuplot [join [concat [header $png \
            "sacvco\\_cal search in the model, typical table"] [list \
        "set xlabel 'time (us)'" \
        "set ylabel 'band code'" \
        "set y2label 'count'" \
        "set y2tics" \
        "set ytics nomirror" \
        "set yrange \[-0.5:15.5\]" \
        "set key bottom right" \
        "plot '$trace' using (\$1*1e6):2 with steps lw 1.5 title 'band', \
              '$trace' using (\$1*1e6):3 axes x1y2 with steps lw 1 title 'count read back'"]] \n]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl SPEC_DIR OUTDIR"
    exit 1
}
lassign $argv spec outdir
file mkdir $outdir
tune_plot $spec [file join $outdir tune_corners.png]
startup_plot $spec [file join $outdir startup_typical.png]
isf_plot $spec [file join $outdir isf_corners.png]
search_plot $spec [file join $outdir calibration_search.png]
