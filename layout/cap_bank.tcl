# ----------------------------------------------------------------------
# cap_bank.tcl  layout of the 4-bit switched MIM bank
# ----------------------------------------------------------------------
# Lengths in um. x = 0 is the axis of symmetry, y = 0 the bottom of the
# unit stack.

# ---------------------------------------------------------------- sizes
# unit cell
set unit_cap        3.78
set switch_w        23.1
set switch_ng       7
set switch_l        0.13
set gate_res_w      0.5
set gate_res_l      9.6
set bias_res_w      0.5
set bias_res_l      15

# drivers, inverter 1 then 2, each nmos w ng and pmos w ng
set driver(3)       {4 2  8 4    8 4  16 8}
set driver(2)       {2 1  4 2    4 2   8 4}
set driver(1)       {1 1  2 1    2 1   4 2}
set driver(0)       {1 1  2 1    1 1   2 1}
set driver_l        0.13

# gate and level dividers, hold MIMs
set gate_w          0.5
set gate_top_l      0.5
set gate_bottom_l   30.8
set level_w         1
set level_l(3)      4.75
set level_l(2)      9.5
set level_l(1)      19
set level_l(0)      38
set hold_cap        10

# common-centroid order from the bottom, -1 is a dummy
set order {-1 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 -1}

# ---------------------------------------------------------------- floor plan
set pitch           7.8
set switch_y        5.8
set bias_y          1.6
set gate_y          3.0
set mim_x           22.1
set bus_w           1.64
set line_w          0.3
set finger_pitch    0.51
set rail_x          24.15
set row_pitch       2.2
set hold_pitch      [expr {$hold_cap + 2.2}]
set hold_top        [expr {-1.5 - ($hold_cap + 1.2) / 2.0}]
set hold_bottom     [expr {$hold_top - $hold_cap - 5.2}]
set row_top         [expr {$hold_bottom - $hold_cap / 2.0 - 3.2}]

# gate lines left of the axis, level lines right, gnd on the axis
foreach bit {3 2 1 0} x {-2.4 -1.8 -1.2 -0.6} { set gate_x($bit) $x }
foreach bit {0 1 2 3} x {0.6 1.2 1.8 2.4} { set level_x($bit) $x }

# ---------------------------------------------------------------- helpers
proc u {v} { return "[format %.3f [expr {round($v * 200.0) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# square contact of the given type centred on (x, y), on landing pads
# large enough for the minimum metal area
proc cut {type x y {size 0.3}} {
    if {[regexp {^via([1-4])$} $type -> level]} {
        foreach metal [list m$level m[expr {$level + 1}]] {
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between metal levels
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
    }
}

# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# kit device centred on (x, y), optionally turned by 90 degrees
proc device {name type x y turn args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    if {$turn} { rotate 90 }
    lassign [box values] x1 y1 x2 y2
    move to [u [expr {$x - ($x2 - $x1) / 2.0}]] [u [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# horizontal rppd, returns the x of its two head contacts
proc hres {name w l x y} {
    device $name rppd $x $y 1 w $w l $l bar 0 guard 0
    set head [expr {$l / 2.0 + 0.28}]
    return [list [expr {$x - $head}] [expr {$x + $head}]]
}

# metal label made a port
proc pin {name layer x1 y1 x2 y2 index} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $index
}

load cap_bank
box 0um 0um 0um 0um

# ---------------------------------------------------------------- unit cells
# Each unit is drawn symmetric: the tp-side MIM on the left, the switch
# and its resistors on the axis, the tn-side MIM on the right.
set finger [expr {$switch_w / double($switch_ng)}]
set bias_head [expr {$bias_res_l / 2.0 + 0.28}]
set bias_inner 3.2
set bias_outer [expr {$bias_inner + 2 * $bias_head}]
set gate_head [expr {$gate_res_l / 2.0 + 0.28}]

for {set index 0} {$index < [llength $order]} {incr index} {
    set bit [lindex $order $index]
    set y0 [expr {$index * $pitch}]
    set ys [expr {$y0 + $switch_y}]
    set yb [expr {$y0 + $bias_y}]
    set yg [expr {$y0 + $gate_y}]

    # devices
    device U${index}_Cp cap_cmim [expr {-$mim_x}] $ys 0 w $unit_cap l $unit_cap
    device U${index}_Cn cap_cmim $mim_x $ys 0 w $unit_cap l $unit_cap
    device U${index}_Msw sg13_lv_nmos 0 $ys 0 w $finger l $switch_l nf $switch_ng \
        conn_gates 1 viagate 0 guard 0 viasrc 0 viadrn 0 full_metal 0 diffcov 0
    hres U${index}_Rg $gate_res_w $gate_res_l 0 $yg
    hres U${index}_Rbp $bias_res_w $bias_res_l [expr {-$bias_inner - $bias_head}] $yb
    hres U${index}_Rbn $bias_res_w $bias_res_l [expr {$bias_inner + $bias_head}] $yb

    # substrate tap, tied to the gnd line
    rect psd -4.0 [expr {$y0 + 0.25}] 4.0 [expr {$y0 + 0.75}]
    rect psc -3.8 [expr {$y0 + 0.34}] 3.8 [expr {$y0 + 0.66}]
    stack 0 [expr {$y0 + 0.5}] 1 4

    # switch drains to swp on the upper bar, sources to swn on the lower
    # Drain strips are contacted on the upper half of the finger and source
    # strips on the lower half, so that neighbouring drain and source metal
    # runs side by side over the two central contacts alone. Full-length
    # strips put 3.8 fF between swp and swn, which adds to every off unit.
    set half [expr {$switch_ng / 2.0}]
    for {set strip 0} {$strip <= $switch_ng} {incr strip} {
        set xs [expr {($strip - $half) * $finger_pitch}]
        if {$strip % 2} {
            set yv [expr {$ys - 0.6}]
            rect ndc [expr {$xs - 0.13}] [expr {$ys - 1.3}] [expr {$xs + 0.13}] [expr {$ys - 0.5}]
            rect m1 [expr {$xs - 0.13}] [expr {$ys - 0.6}] [expr {$xs + 0.13}] [expr {$ys - 0.2}]
        } else {
            set yv [expr {$ys + 0.6}]
            rect ndc [expr {$xs - 0.13}] [expr {$ys + 0.5}] [expr {$xs + 0.13}] [expr {$ys + 1.3}]
            rect m1 [expr {$xs - 0.13}] [expr {$ys + 0.2}] [expr {$xs + 0.13}] [expr {$ys + 0.6}]
        }
        cut via1 $xs $yv
    }
    set edge [expr {$half * $finger_pitch + 0.15}]
    hwire m2 -3.95 $edge [expr {$ys + 0.6}] 0.3
    hwire m2 [expr {-$edge}] 3.95 [expr {$ys - 0.6}] 0.3
    stack -3.8 [expr {$ys + 0.6}] 2 5
    stack 3.8 [expr {$ys - 0.6}] 2 5

    # switch nodes on Metal5 to the MIM bottom plates and bias resistors
    foreach side {-1 1} {
        set plate [expr {$side * ($mim_x - 2.4)}]
        rect m5 [expr {min($plate, $side * 3.55)}] [expr {$ys - 0.8}] \
            [expr {max($plate, $side * 3.55)}] [expr {$ys + 0.8}]
        set xo [expr {$side * $bias_outer}]
        stack $xo $yb 2 5
        vwire m5 $xo [expr {$yb - 0.15}] $ys 0.6
    }

    # gate resistor to the switch gate along the lower gate bar
    hwire m1 1.5 [expr {$gate_head + 0.15}] [expr {$ys - 1.86}] 0.2
    vwire m1 $gate_head $yg [expr {$ys - 1.76}] 0.3
    hwire m2 [expr {$gate_head - 0.2}] [expr {$gate_head + 0.2}] $yg 0.4

    # gate and level stubs to the lines on the axis
    cut via2 [expr {-$gate_head}] $yg
    cut via2 [expr {-$bias_inner}] $yb
    cut via2 $bias_inner $yb
    hwire m3 [expr {-$bias_inner - 0.15}] [expr {$bias_inner + 0.15}] $yb 0.3
    if {$bit >= 0} {
        hwire m3 [expr {-$gate_head - 0.15}] [expr {$gate_x($bit) + 0.15}] $yg 0.3
        cut via3 $gate_x($bit) $yg
        cut via3 $level_x($bit) $yb
    } else {
        # dummy: every terminal on gnd
        cut via2 $gate_head $yg
        hwire m3 [expr {-$gate_head - 0.15}] [expr {$gate_head + 0.15}] $yg 0.3
        cut via3 0 $yg
        cut via3 0 $yb
        stack 0 [expr {$ys + 0.6}] 2 4
        stack 0 [expr {$ys - 0.6}] 2 4
        foreach side {-1 1} {
            set xv [expr {$side * ($mim_x - 3.7)}]
            rect m6 [expr {$side * ($mim_x - 1.4)}] [expr {$ys - 0.82}] \
                [expr {$xv - $side * 0.82}] [expr {$ys + 0.82}]
            cut via5 $xv $ys 0.62
        }
    }
}

# ---------------------------------------------------------------- tank buses
# TopMetal1 at its minimum width straight through the MIM top plates.
# The bus stops at the last active unit, so the dummies stay off it.
set bus_bottom [expr {$pitch + $switch_y - 1.6}]
set bus_top [expr {($pitch * ([llength $order] - 2)) + $switch_y + 1.6}]
foreach side {-1 1} {
    vwire m6 [expr {$side * $mim_x}] $bus_bottom $bus_top $bus_w
}
set stack_top [expr {$pitch * [llength $order]}]

# ---------------------------------------------------------------- drivers
# One row of inverters, pmos above nmos, between a vdd rail with its
# NWell tie at the top and a gnd rail with its substrate tie at the
# bottom. Each output leaves upward on Metal4 to its divider.
set vdd_y       -52.3
set gnd_y       -60.3
set pmos_top    -53.5
set nmos_top    -57.1
set gap_y       -56.3
set port_y      -61.0

rect nwell -24.0 -55.81 24.0 -51.81
rect nsd -23.7 [expr {$vdd_y - 0.25}] 23.7 [expr {$vdd_y + 0.25}]
rect nsc -23.5 [expr {$vdd_y - 0.16}] 23.5 [expr {$vdd_y + 0.16}]
rect psd -23.7 [expr {$gnd_y - 0.25}] 23.7 [expr {$gnd_y + 0.25}]
rect psc -23.5 [expr {$gnd_y - 0.16}] 23.5 [expr {$gnd_y + 0.16}]
hwire m3 -24.0 24.0 $vdd_y 0.6
hwire m3 [expr {-$rail_x - 0.25}] [expr {$rail_x + 0.25}] $gnd_y 0.6

proc mos_width {ng} {
    global finger_pitch
    return [expr {$finger_pitch * $ng + 0.3}]
}

# strips of one device to its drain and source bars
proc comb {xc yc ng drain_y source_y} {
    global finger_pitch
    set half [expr {$ng / 2.0}]
    for {set strip 0} {$strip <= $ng} {incr strip} {
        set xs [expr {$xc + ($strip - $half) * $finger_pitch}]
        set yv [expr {$strip % 2 ? $source_y : $drain_y}]
        rect via2 [expr {$xs - 0.13}] [expr {$yv - 0.15}] [expr {$xs + 0.13}] [expr {$yv + 0.15}]
    }
    return [expr {$half * $finger_pitch + 0.15}]
}

# inverter with its left edge at x, returns the x of its input and
# output, its right edge and the y where its output leaves upward
proc inverter {name x wn ngn wp ngp} {
    global pmos_top nmos_top gap_y vdd_y gnd_y driver_l
    set width [expr {max([mos_width $ngn], [mos_width $ngp])}]
    set xc [expr {$x + 1.35 + $width / 2.0}]
    set xs [expr {$xc - $width / 2.0 - 0.5}]
    set xo [expr {$xc + $width / 2.0 + 0.5}]
    set xi [expr {$xc - $width / 2.0 - 1.15}]
    set fn [expr {$wn / double($ngn)}]
    set fp [expr {$wp / double($ngp)}]
    set yn [expr {$nmos_top - $fn / 2.0}]
    set yp [expr {$pmos_top - $fp / 2.0}]
    set dn [expr {$fn < 1.5 ? 0.3 : 0.5}]
    set dp [expr {$fp < 1.5 ? 0.3 : 0.5}]
    device ${name}n sg13_lv_nmos $xc $yn 0 w $fn l $driver_l nf $ngn conn_gates 1 viagate 0 guard 0
    device ${name}p sg13_lv_pmos $xc $yp 0 w $fp l $driver_l nf $ngp conn_gates 1 viagate 0 guard 0

    set edge [comb $xc $yn $ngn [expr {$yn + $dn}] [expr {$yn - $dn}]]
    hwire m3 [expr {$xc - $edge}] [expr {$xo + 0.15}] [expr {$yn + $dn}] 0.3
    hwire m3 [expr {$xs - 0.15}] [expr {$xc + $edge}] [expr {$yn - $dn}] 0.3
    set edge [comb $xc $yp $ngp [expr {$yp - $dp}] [expr {$yp + $dp}]]
    hwire m3 [expr {$xc - $edge}] [expr {$xo + 0.15}] [expr {$yp - $dp}] 0.3
    hwire m3 [expr {$xs - 0.15}] [expr {$xc + $edge}] [expr {$yp + $dp}] 0.3

    # sources to the rails, drains joined
    vwire m3 $xs [expr {$yn - $dn}] $gnd_y 0.3
    vwire m3 $xs [expr {$yp + $dp}] $vdd_y 0.3
    stack $xs $gnd_y 1 3
    stack $xs $vdd_y 1 3
    vwire m3 $xo [expr {$yn + $dn}] [expr {$yp - $dp}] 0.3

    # single-finger gate bars widened to the minimum Metal1 area
    foreach ng [list $ngn $ngp] yb [list [expr {$yn - $fn / 2.0 - 0.22}] [expr {$yp + $fp / 2.0 + 0.22}]] {
        if {$ng == 1} { hwire m1 [expr {$xc - 0.3}] [expr {$xc + 0.3}] $yb 0.16 }
    }

    # gates joined across the gap, input on the left
    vwire m1 $xc [expr {$nmos_top + 0.2}] [expr {$pmos_top - $fp - 0.2}] 0.3
    hwire m1 [expr {$xi - 0.15}] $xc $gap_y 0.3
    cut via1 $xi $gap_y
    return [list $xi $xo [expr {$xo + 0.2}] [expr {$yp - $dp}]]
}

# stage widths for placement from either edge
proc inverter_span {wn ngn wp ngp} {
    return [expr {max([mos_width $ngn], [mos_width $ngp]) + 2.05}]
}

set x -23.5
foreach bit {2 3} {
    lassign $driver($bit) n1 g1 p1 h1 n2 g2 p2 h2
    lassign [inverter D${bit}a $x $n1 $g1 $p1 $h1] band_x($bit) gdrv_x($bit) x gdrv_y($bit)
    set x [expr {$x + 0.3}]
    lassign [inverter D${bit}b $x $n2 $g2 $p2 $h2] drive_in($bit) drive_x($bit) x drive_y($bit)
    set x [expr {$x + 0.3}]
}
set x 23.5
foreach bit {0 1} {
    lassign $driver($bit) n1 g1 p1 h1 n2 g2 p2 h2
    set x [expr {$x - [inverter_span $n2 $g2 $p2 $h2]}]
    lassign [inverter D${bit}b $x $n2 $g2 $p2 $h2] drive_in($bit) drive_x($bit) edge drive_y($bit)
    set x [expr {$x - 0.3 - [inverter_span $n1 $g1 $p1 $h1]}]
    lassign [inverter D${bit}a $x $n1 $g1 $p1 $h1] band_x($bit) gdrv_x($bit) edge gdrv_y($bit)
    set x [expr {$x - 0.3}]
}

# first stage output to the second stage input
foreach bit {3 2 1 0} {
    cut via2 $gdrv_x($bit) $gap_y
    hwire m2 [expr {$gdrv_x($bit) - 0.15}] [expr {$drive_in($bit) + 0.15}] $gap_y 0.3
    vwire m2 $band_x($bit) $gap_y $port_y 0.3
}

# ---------------------------------------------------------------- dividers
# Horizontal rppd rows. A head reaches a line either along its own row
# or, through a Metal2 jog, along the track above the row, so that the
# two wires of a row never overlap.
proc row_y {row} {
    global row_top row_pitch
    return [expr {$row_top - $row * $row_pitch}]
}

# rppd of the given w and l with its pSD starting at x, returns its heads
proc row_res {name w l x y} {
    return [hres $name $w $l [expr {$x + $l / 2.0 + 0.61}] $y]
}

proc on_row {head target y} {
    cut via2 $head $y
    hwire m3 [expr {min($head, $target) - 0.15}] [expr {max($head, $target) + 0.15}] $y 0.3
    cut via3 $target $y
}

proc above_row {head target y} {
    global row_pitch
    set ya [expr {$y + $row_pitch / 2.0}]
    vwire m2 $head $y [expr {$ya + 0.15}] 0.3
    cut via2 $head $ya
    hwire m3 [expr {min($head, $target) - 0.15}] [expr {max($head, $target) + 0.15}] $ya 0.3
    cut via3 $target $ya
    return $ya
}

# head on its driver track
proc on_track {head y from_y} {
    stack $head $y 2 4
    cut via3 $head $from_y
    vwire m4 $head $from_y $y 0.3
}

set top_len [expr {$gate_top_l + 1.22}]
set bottom_len [expr {$gate_bottom_l + 1.22}]

# gate dividers: bits 3 and 2 fed from the left, 1 and 0 from the right
foreach bit {3 2 1 0} row {0 1 2 3} {
    set y [row_y $row]
    if {$bit >= 2} {
        set x0 [expr {$gdrv_x($bit) - 0.33}]
        lassign [row_res G${bit}t $gate_w $gate_top_l $x0 $y] drive_head junction_a
        lassign [row_res G${bit}b $gate_w $gate_bottom_l [expr {$x0 + $top_len}] $y] junction_b gnd_head
        set rail $rail_x
    } else {
        set x0 [expr {$gdrv_x($bit) + 0.33 - $top_len - $bottom_len}]
        lassign [row_res G${bit}b $gate_w $gate_bottom_l $x0 $y] gnd_head junction_b
        lassign [row_res G${bit}t $gate_w $gate_top_l [expr {$x0 + $bottom_len}] $y] junction_a drive_head
        set rail [expr {-$rail_x}]
    }
    hwire m2 $junction_a $junction_b $y 0.36
    on_track $drive_head $y $gdrv_y($bit)
    on_row $gnd_head $rail $y
    set gate_end($bit) [above_row $junction_a $gate_x($bit) $y]
}

# level dividers: bits 3 and 2 in one row, 1 and 0 folded over two
foreach bit {3 2} row {4 5} {
    set y [row_y $row]
    set len [expr {$level_l($bit) + 1.22}]
    set x0 [expr {$drive_x($bit) - 0.33}]
    lassign [row_res L${bit}t $level_w $level_l($bit) $x0 $y] drive_head junction_a
    lassign [row_res L${bit}b $level_w $level_l($bit) [expr {$x0 + $len}] $y] junction_b gnd_head
    hwire m2 $junction_a $junction_b $y 0.36
    on_track $drive_head $y $drive_y($bit)
    on_row $gnd_head $rail_x $y
    set level_end($bit) [above_row $junction_a $level_x($bit) $y]
}
foreach bit {1 0} row {6 8} {
    set ya [row_y $row]
    set yb [row_y [expr {$row + 1}]]
    set len [expr {$level_l($bit) + 1.22}]
    set x0 [expr {$drive_x($bit) + 0.33 - $len}]
    lassign [row_res L${bit}t $level_w $level_l($bit) $x0 $ya] junction_a drive_head
    lassign [row_res L${bit}b $level_w $level_l($bit) $x0 $yb] junction_b gnd_head
    vwire m2 $junction_a $ya $yb 0.36
    on_track $drive_head $ya $drive_y($bit)
    on_row $gnd_head $rail_x $yb
    set level_end($bit) [above_row $junction_a $level_x($bit) $ya]
}

# gnd rails at both edges of the divider rows
foreach side {-1 1} {
    vwire m4 [expr {$side * $rail_x}] [expr {[row_y 0] + 0.15}] [expr {$gnd_y - 0.15}] 0.5
    cut via3 [expr {$side * $rail_x}] $gnd_y
}

# ---------------------------------------------------------------- hold MIMs
# Top plates reach their lines through a TopVia1 island in the gap
# between the two rows, bottom plates join the gnd line on the axis.
set hold_rows [list $hold_top $hold_bottom]
set island_mid [expr {($hold_top + $hold_bottom) / 2.0}]
foreach {name bit kind column row island} {
    G3 3 gate  -1.5 0  1.0
    G2 2 gate  -0.5 0  0.3
    G1 1 gate  -1.5 1 -0.3
    G0 0 gate  -0.5 1 -1.0
    L3 3 level  1.5 0  1.0
    L2 2 level  0.5 0  0.3
    L1 1 level  1.5 1 -0.3
    L0 0 level  0.5 1 -1.0
} {
    set column [expr {$column * $hold_pitch}]
    set island_y [expr {$island_mid + $island}]
    set yc [lindex $hold_rows $row]
    device C$name cap_cmim $column $yc 0 w $hold_cap l $hold_cap
    set side [expr {$column < 0 ? -1 : 1}]
    set xi [expr {$row == 0 ? $column + $side * 3.0 : $column - $side * 3.0}]
    set plate [expr {$yc + ($row == 0 ? -1 : 1) * ($hold_cap / 2.0 - 0.6)}]
    vwire m6 $xi $plate [expr {$island_y + ($row == 0 ? -0.82 : 0.82)}] 1.64
    cut via5 $xi $island_y 0.62
    stack $xi $island_y 3 5
    set target [expr {$kind eq "gate" ? $gate_x($bit) : $level_x($bit)}]
    hwire m3 [expr {min($xi, $target) - 0.15}] [expr {max($xi, $target) + 0.15}] $island_y 0.3
    cut via3 $target $island_y
}
foreach yc $hold_rows {
    foreach gap [list [expr {-$hold_pitch}] 0 $hold_pitch] {
        rect m5 [expr {$gap - 0.6}] [expr {$yc - 1.0}] [expr {$gap + 0.6}] [expr {$yc + 1.0}]
    }
    stack 0 $yc 4 5
}

# ---------------------------------------------------------------- lines
# Gate and level lines of the four bits and the gnd line on the axis,
# Metal4 from the dividers to the top of the unit stack.
set line_top [expr {$pitch * ([llength $order] - 1)}]
foreach bit {3 2 1 0} {
    vwire m4 $gate_x($bit) [expr {$gate_end($bit) - 0.15}] $line_top $line_w
    vwire m4 $level_x($bit) [expr {$level_end($bit) - 0.15}] $line_top $line_w
}
vwire m4 0 [expr {$gnd_y - 0.15}] [expr {$stack_top - 0.2}] $line_w
cut via3 0 $gnd_y

# ---------------------------------------------------------------- ports
set label_y [expr {$bus_top - 1.0}]
pin tp m6 [expr {-$mim_x - 0.5}] $label_y [expr {-$mim_x + 0.5}] [expr {$label_y + 0.5}] 1
pin tn m6 [expr {$mim_x - 0.5}] $label_y [expr {$mim_x + 0.5}] [expr {$label_y + 0.5}] 2
foreach bit {3 2 1 0} index {3 4 5 6} {
    pin band$bit m2 [expr {$band_x($bit) - 0.15}] $port_y [expr {$band_x($bit) + 0.15}] \
        [expr {$port_y + 0.3}] $index
}
pin vdd m3 -1.0 [expr {$vdd_y - 0.3}] 1.0 [expr {$vdd_y + 0.3}] 7
pin gnd m3 -1.0 [expr {$gnd_y - 0.3}] 1.0 [expr {$gnd_y + 0.3}] 8

# ---------------------------------------------------------------- EXTBlock
# Magic writes rppd without EXTBlock, so each rppd cell gets a mask hint
# over its poly grown by the 0.18 um that Rppd.d asks for.
foreach cell [cellname list allcells] {
    if {![string match rppd_* $cell]} continue
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set grow 0.18
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {$x1 - $grow}] \
        [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
}
load cap_bank
select clear
gds write cap_bank.gds
quit -noprompt
