#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# datasheet_rows.tcl  datasheet row tables from sign-off values
# ------------------------------------------------------------------
#
# usage: tclsh scripts/datasheet_rows.tcl SIGNOFF_DIR RUN OUTPUT
#
# SIGNOFF_DIR holds the folders that `signoff run` leaves for each
# configuration (build/signoff), RUN names the run for the header, and
# OUTPUT is the reStructuredText file that the datasheet includes.

set configurations {sacvco vco_core cap_bank varactor}
set corners        {typical slow fast}

# Where each bench's figures come from. The macro as a whole is not
# drawn, so signoff marks every sacvco row "schematic" even where the
# core, bank and varactor are extracted.
set sources {
    tune      "extracted (1)"
    startup   "extracted (1)"
    pnoise    "extracted (1), estimate"
    osc1      "extracted (1)"
    step      "extracted (1)"
    prescaler "schematic"
    buffer    "schematic"
    logic     "RTL in Icarus"
    flow      "routed layout"
}
set model_sources {
    model_calibration "model"
    model_unreached   "model"
    model_grid_calibration "model"
    model_grid_unreached   "model"
    model_unreached_split_high      "model"
    model_grid_unreached_split_high "model"
    model_unreached_split_low       "model"
    model_grid_unreached_split_low  "model"
    model_agreement   "model against extracted (1), loads lumped"
}

proc read_file {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# rows of a configuration and its included limits
# ------------------------------------------------------------------

proc spec_rows {config} {
    set text [read_file $config]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        append text \n [read_file $included]
    }
    set rows {}
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        lassign $block start
        set body [string range $text [expr {$start + 8}] end]
        set end [string first "\n\[" $body]
        if {$end >= 0} {
            set body [string range $body 0 $end]
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> name]} {
            error "a row in $config has no name"
        }
        regexp -line {^figure\s*=\s*"([^".]+)\.} $body -> bench
        set row [dict create name $name bench $bench min {} max {} unit {} stretch 0 samples 0]
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $body -> value]} {
                dict set row $key $value
            }
        }
        if {[regexp -line {^unit\s*=\s*"([^"]*)"} $body -> unit]} {
            dict set row unit $unit
        }
        if {[regexp -line {^stretch\s*=\s*true} $body]} {
            dict set row stretch 1
        }
        if {[regexp -line {^samples\s*=\s*(\d+)} $body -> samples]} {
            dict set row samples $samples
        }
        lappend rows $row
    }
    return $rows
}

# row -> where -> value, from values.csv
proc values {path} {
    set table [dict create]
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        if {![regexp {^([^,]*),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            error "$path: unparsed line '$line'"
        }
        set where [string trim $where \"]
        if {$value ne ""} {
            dict lappend table $row $where $value
        }
    }
    return $table
}

# ------------------------------------------------------------------
# formatting
# ------------------------------------------------------------------

proc number {value} {
    if {$value == 0} {
        return 0
    }
    set figures [expr {abs($value) < 1 ? 3 : 4}]
    set digits [expr {max(0, $figures - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}

proc limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    }
    return "at most $max"
}

# Distance to the limit at the worst value, negative when missed.
proc margin {row value} {
    set min [dict get $row min]
    set max [dict get $row max]
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc cell {row found where} {
    set values {}
    foreach {place value} $found {
        if {$place eq $where} {
            return [number $value]
        }
        if {[string match "$where *" $place] || [string match "$where, *" $place]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        return ""
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        return [number $low]
    }
    return "[number $low] to [number $high]"
}

proc table {title rows found source_of} {
    global corners
    set lines [list $title "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 22 14 11 11 11 10 21" "" \
        "   * - Row" "     - Limit" "     - Typical" "     - Slow" "     - Fast" \
        "     - Margin" "     - Source"]
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $found $name]} {
            error "no value for row $name"
        }
        set pairs [dict get $found $name]
        set worst Inf
        foreach {where value} $pairs {
            set worst [expr {min($worst, [margin $row $value])}]
        }
        set unit [dict get $row unit]
        set label $name
        if {$unit ne ""} {
            append label " ($unit)"
        }
        if {[dict get $row stretch]} {
            append label ", stretch"
        }
        lappend lines "   * - $label" "     - [limit_text $row]"
        foreach corner $corners {
            lappend lines "     - [cell $row $pairs $corner]"
        }
        set status [expr {$worst < 0 ? "[number $worst], unmet" : [number $worst]}]
        lappend lines "     - $status" "     - [{*}$source_of $row]"
    }
    return [join $lines \n]
}

proc sacvco_source {row} {
    global sources model_sources
    set name [dict get $row name]
    if {[dict exists $model_sources $name]} {
        return [dict get $model_sources $name]
    }
    return [dict get $sources [dict get $row bench]]
}

proc block_source {row} {
    return "extracted"
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/datasheet_rows.tcl SIGNOFF_DIR RUN OUTPUT"
    exit 1
}
lassign $argv signoff run output

set rule [string repeat - 66]
set text [join [list \
    ".. $rule" \
    ".. datasheet_rows.rst  row tables, generated from sign-off values" \
    ".. $rule" \
    ".. Generated by scripts/datasheet_rows.tcl from $run." \
    ".. Not edited by hand." "" ""] \n]

set rows [spec_rows signoff/sacvco.toml]
set found [values [file join $signoff sacvco spec values.csv]]
set specification {}
set own {}
set stretch {}
foreach row $rows {
    if {[dict get $row stretch]} {
        lappend stretch $row
    } elseif {[regexp {^(coverage|band_overlap|swing|common_mode|vce_peak$|vce_peak_divider|phase_noise$|function|startup_time$|count_advance|power|prescaler_mismatch|model_calibration|model_agreement|logic_|flow_)} [dict get $row name]]} {
        lappend specification $row
    } else {
        lappend own $row
    }
}
append text [table "The rows of the specification are these." $specification $found sacvco_source] \n\n
append text [table "The stretch rows are printed and gate nothing." $stretch $found sacvco_source] \n\n
append text [table "The project's own rows are these." $own $found sacvco_source] \n\n

set blocks {}
foreach block [lrange $configurations 1 end] {
    set found [values [file join $signoff $block spec values.csv]]
    foreach row [spec_rows signoff/$block.toml] {
        dict set row name [dict get $row name]
        lappend blocks [list $block $row $found]
    }
}
set block_rows {}
set block_found [dict create]
foreach entry $blocks {
    lassign $entry block row found
    set name [dict get $row name]
    lappend block_rows $row
    dict set block_found $name [dict get $found $name]
}
append text [table "Each drawn block's own row, from its extracted layout, is this." \
    $block_rows $block_found block_source] \n

set channel [open $output w]
puts -nonewline $channel $text
close $channel
