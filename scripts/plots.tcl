#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# plots.tcl  datasheet plots from sign-off run folders
# ------------------------------------------------------------------
#
# usage: tclsh scripts/plots.tcl TUNE_LOG STARTUP_WAVE VDD_LOGIC OUTDIR
#
# TUNE_LOG is a tune bench run.log, STARTUP_WAVE the startup bench's
# startup_wave.txt. The PNG files are written with gnuplot.

proc figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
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

# ------------------------------------------------------------------
# tuning curves
# ------------------------------------------------------------------

proc tune_plot {log vdd_logic png} {
    set values [figures $log]
    set data [file rootname $png].dat
    set channel [open $data w]
    set levels [list 0.1 [expr {$vdd_logic / 2.0}] [expr {$vdd_logic - 0.1}]]
    for {set band 0} {$band < 16} {incr band} {
        foreach level $levels point {low mid high} {
            set name f_${point}_ghz_band$band
            if {![dict exists $values $name]} {
                error "$log has no figure $name"
            }
            puts $channel "$level [dict get $values $name]"
        }
        puts $channel "\n"
    }
    close $channel
    gnuplot [join [list \
        "set terminal pngcairo size 640,420 font ',10'" \
        "set output '$png'" \
        "set xlabel 'vtune (V)'" \
        "set ylabel 'frequency (GHz)'" \
        "set title 'sacvco tuning, 16 bands, typical corner (extracted core, bank, varactor)'" \
        "set grid" \
        "set key off" \
        "set arrow from graph 0, first 12.4 to graph 1, first 12.4 nohead dt 2" \
        "set arrow from graph 0, first 13.6 to graph 1, first 13.6 nohead dt 2" \
        "plot for \[band=0:15\] '$data' index band with linespoints pt 7 ps 0.5"] \n]
    file delete $data
}

# ------------------------------------------------------------------
# start-up
# ------------------------------------------------------------------

proc startup_plot {wave png} {
    if {![file exists $wave]} {
        error "waveform file $wave does not exist"
    }
    gnuplot [join [list \
        "set terminal pngcairo size 640,420 font ',10'" \
        "set output '$png'" \
        "set xlabel 'time (ns)'" \
        "set ylabel 'tank, differential (V)'" \
        "set y2label 'div\\_out (V)'" \
        "set y2tics" \
        "set ytics nomirror" \
        "set title 'sacvco start-up from a 1 ns supply ramp, typical (extracted core, bank, varactor)'" \
        "set key bottom right" \
        "plot '$wave' every 4 using (\$1*1e9):2 with lines lw 0.5 title 'tank', \
              '$wave' every 4 using (\$1*1e9):3 axes x1y2 with lines lw 1.5 title 'div\\_out'"] \n]
}

lassign $argv log wave vdd_logic outdir
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/plots.tcl TUNE_LOG STARTUP_WAVE VDD_LOGIC OUTDIR"
    exit 1
}
file mkdir $outdir
tune_plot $log $vdd_logic [file join $outdir tune_typical.png]
startup_plot $wave [file join $outdir startup_typical.png]
