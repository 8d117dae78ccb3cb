# ----------------------------------------------------------------------
# varactor.tcl  layout of the AC-coupled MOS varactor
# ----------------------------------------------------------------------
# Coordinates are in um, with the mirror axis at x = 0 and the bottom
# edge at y = 0. The tp side is drawn at negative x; pair paints every
# shape together with its mirror image.

# ---------------------------------------------------------------- sizes
set coupling_side   6.3
set pair_w          2.5
set diode_w         2.0
set mos_l           0.5
set mos_nf          8
set res_w           1.0
set rg_l            4.35
set rvp_l           30
set rmt_l           21
set rmb_l           2.1
set cvg_side        18.0
set cvm_side        8.0
set rh_l            48

# ---------------------------------------------------------------- placement
set xs              15.5
set gap             0.6

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc stack {vias x1 y1 x2 y2} {
    foreach via $vias {pair $via $x1 $y1 $x2 $y2}
}

proc place {name generator parameters x y} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    load varactor
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# rppd head centre and well half-height, from the kit generator
proc head {l}  {expr {$l / 2.0 + 0.28}}
proc rwell {l} {expr {$l / 2.0 + 1.45}}
# sg13_lv_nmos (nf 8, l 0.5) well half-height and gate bar
proc mwell {w} {expr {$w / 2.0 + 1.05}}
proc gbar {w}  {expr {$w / 2.0 + 0.12}}
proc column {k} {expr {-3.52 + 0.88 * $k}}

# ---------------------------------------------------------------- rows
# The bias stack runs up the axis from the ground bar; the tank side
# columns stand beside the gate bypass.
set y_cvm   [expr {2.0 + $cvm_side / 2.0 + 0.6}]
set y_rmb   [expr {$y_cvm + $cvm_side / 2.0 + 0.6 + 1.6 + [rwell $rmb_l]}]
set y_rmt   [expr {$y_rmb + [rwell $rmb_l] + $gap + [rwell $rmt_l]}]
set y_rvp   [expr {$y_rmt + [rwell $rmt_l] + $gap + [rwell $rvp_l]}]
set y_d     [expr {$y_rvp + [rwell $rvp_l] + $gap + [mwell $diode_w]}]
set y_vg    [expr {$y_d + [mwell $diode_w] + 0.7}]
set y_cvg   [expr {$y_vg + 0.9 + $cvg_side / 2.0 + 0.6}]
set y_c     [expr {$y_cvg + $cvg_side / 2.0 - $coupling_side / 2.0}]
set y_m     [expr {$y_c - $coupling_side / 2.0 - 0.6 - 2.4}]
set x_rg    [expr {$xs + 5.48}]
set y_rg    [expr {$y_m + 2.0 - [head $rg_l]}]
set y_top   [expr {max($y_c + $coupling_side / 2.0 + 0.6,
                       $y_cvg + $cvg_side / 2.0 + 0.6) + 1.0}]

# The hold replicas and their rppd string stand below the gate bus in the
# columns of the pair, outside the ground spines.
set y_h     [expr {$y_vg - 0.7 - [mwell $pair_w]}]
set y_rh    [expr {$y_h - [mwell $pair_w] - $gap - [rwell $rh_l]}]

# ---------------------------------------------------------------- devices
# The pair has no guard ring and one row of gate contacts. With a gate
# ring and gate bars on both sides, extraction put about 7 fF on each
# gate node, which the coupling MIM turns into lost tuning span.
set pair_p  [list w $pair_w l $mos_l nf $mos_nf guard 0 gate_ring 0 \
                 conn_gates 1 topc 1 botc 0 viagate 0]
set diode_p [list w $diode_w l $mos_l nf $mos_nf guard 1 gate_ring 1 \
                 conn_gates 1 viasrc 50 viadrn 50]
set replica_p [list w $pair_w l $mos_l nf $mos_nf guard 1 gate_ring 1 \
                 conn_gates 1 viasrc 50 viadrn 50]

place XCcp  cap_cmim     [list w $coupling_side l $coupling_side] -$xs $y_c
place XCcn  cap_cmim     [list w $coupling_side l $coupling_side]  $xs $y_c
place XMvp  sg13_lv_nmos $pair_p                                  -$xs $y_m
place XMvn  sg13_lv_nmos $pair_p                                   $xs $y_m
place XRgp  rppd         [list w $res_w l $rg_l bar 0]         -$x_rg $y_rg
place XRgn  rppd         [list w $res_w l $rg_l bar 0]          $x_rg $y_rg
place XCvg  cap_cmim     [list w $cvg_side l $cvg_side]            0 $y_cvg
place XMvd  sg13_lv_nmos $diode_p                                  0 $y_d
place XRvp  rppd         [list w $res_w l $rvp_l bar 0]            0 $y_rvp
place XRmt  rppd         [list w $res_w l $rmt_l bar 0]            0 $y_rmt
place XRmb  rppd         [list w $res_w l $rmb_l bar 0]            0 $y_rmb
place XCvm  cap_cmim     [list w $cvm_side l $cvm_side]            0 $y_cvm
place XMhp  sg13_lv_nmos $replica_p                               -$xs $y_h
place XMhn  sg13_lv_nmos $replica_p                                $xs $y_h
place XRh1  rppd         [list w $res_w l $rh_l bar 0]           -$xs $y_rh
place XRh2  rppd         [list w $res_w l $rh_l bar 0]            $xs $y_rh

select top cell

# ---------------------------------------------------------------- tp and tn
set x1 [expr {-$xs - 1.0}]
set x2 [expr {-$xs + 1.0}]
pair metal6 $x1 $y_c $x2 $y_top

# ---------------------------------------------------------------- gp and gn
# gate strip up to a stack under the coupling MIM's bottom plate, and
# across to the gate resistor's top head, at the strip's outer end
set x_gate [expr {-$xs - 2.95}]
pair metal1 [expr {$x_gate - 0.4}] [expr {$y_m + 1.295}] \
    [expr {$x_gate + 0.4}] [expr {$y_m + 1.6}]
stack {via1 via2 via3 via4} [expr {$x_gate - 0.4}] [expr {$y_m + 1.6}] \
    [expr {$x_gate + 0.4}] [expr {$y_m + 2.4}]
pair metal2 [expr {-$x_rg - 0.43}] [expr {$y_m + 1.8}] \
    $x_gate [expr {$y_m + 2.2}]

# ---------------------------------------------------------------- vtune
# One trunk down the axis, then a T to a bar across each pair's
# source and drain columns.
pair metal2 [expr {-$xs - 3.62}] [expr {$y_m - 0.2}] \
    [expr {-$xs + 5.6}] [expr {$y_m + 0.2}]
stack via2 [expr {-$xs + 5.0}] [expr {$y_m - 0.3}] \
    [expr {-$xs + 5.6}] [expr {$y_m + 0.3}]
rect metal3 [expr {-$xs + 5.0}] [expr {$y_m - 0.3}] \
    [expr {$xs - 5.0}] [expr {$y_m + 0.3}]
rect metal3 -0.3 [expr {$y_m - 0.3}] 0.3 $y_top

# ---------------------------------------------------------------- vg
# bus from the gate resistors' bottom heads, across the axis
rect metal3 [expr {-$x_rg - 0.4}] [expr {$y_vg - 0.3}] \
    [expr {$x_rg + 0.4}] [expr {$y_vg + 0.3}]
pair metal2 [expr {-$x_rg - 0.43}] [expr {$y_vg - 0.3}] \
    [expr {-$x_rg + 0.43}] [expr {$y_rg - [head $rg_l]}]
stack via2 [expr {-$x_rg - 0.3}] [expr {$y_vg - 0.3}] \
    [expr {-$x_rg + 0.3}] [expr {$y_vg + 0.3}]

# gate bypass top plate down to the bus
rect metal6 -1.0 [expr {$y_vg - 0.85}] 1.0 $y_cvg
rect via5 -0.45 [expr {$y_vg - 0.45}] 0.45 [expr {$y_vg + 0.45}]
rect via4 -0.45 [expr {$y_vg - 0.45}] 0.45 [expr {$y_vg + 0.45}]
rect via3 -0.45 [expr {$y_vg - 0.45}] 0.45 [expr {$y_vg + 0.45}]

# diode drain strap and gate, both on the bus
set bar [gbar $diode_w]
rect metal3 -0.6 [expr {$y_d + 0.12}] 0.6 $y_vg
rect metal3 -3.72 [expr {$y_d + 0.12}] 3.72 [expr {$y_d + 0.42}]
foreach k {0 2 4 6 8} {
    set x [column $k]
    rect via2 [expr {$x - 0.1}] [expr {$y_d + 0.17}] \
        [expr {$x + 0.1}] [expr {$y_d + 0.37}]
}
stack via2 0.34 [expr {$y_d + $bar}] 0.54 [expr {$y_d + $bar + 0.2}]

# diode bottom gate bar down to the supply resistor's top head
rect metal2 -0.43 [expr {$y_rvp + [head $rvp_l]}] \
    0.43 [expr {$y_d - $bar - 0.03}]

# ---------------------------------------------------------------- vcc
# head-to-head between the supply resistors, trunk down the axis
set y_j [expr {$y_rmt + [rwell $rmt_l] + $gap / 2.0}]
rect metal2 -0.43 [expr {$y_rmt + [head $rmt_l]}] \
    0.43 [expr {$y_rvp - [head $rvp_l]}]
rect via2 -0.3 [expr {$y_j - 0.3}] 0.3 [expr {$y_j + 0.3}]
rect via3 -0.3 [expr {$y_j - 0.3}] 0.3 [expr {$y_j + 0.3}]
rect metal4 -0.3 0 0.3 [expr {$y_j + 0.3}]

# ---------------------------------------------------------------- vmid
# diode source strap, rails down both sides to the divider and its MIM
rect metal3 -5.75 [expr {$y_d - 0.42}] 5.75 [expr {$y_d - 0.12}]
foreach k {1 3 5 7} {
    set x [column $k]
    rect via2 [expr {$x - 0.1}] [expr {$y_d - 0.37}] \
        [expr {$x + 0.1}] [expr {$y_d - 0.17}]
}
pair metal3 -5.75 [expr {$y_cvm - 0.45}] -5.15 [expr {$y_d - 0.12}]

set y_j [expr {$y_rmb + [rwell $rmb_l] + $gap / 2.0}]
rect metal2 -0.43 [expr {$y_rmb + [head $rmb_l]}] \
    0.43 [expr {$y_rmt - [head $rmt_l]}]
rect via2 -0.3 [expr {$y_j - 0.3}] 0.3 [expr {$y_j + 0.3}]
rect metal3 -5.75 [expr {$y_j - 0.3}] 5.75 [expr {$y_j + 0.3}]

pair metal6 -6.4 [expr {$y_cvm - 0.9}] -3.0 [expr {$y_cvm + 0.9}]
stack {via5 via4 via3} -5.9 [expr {$y_cvm - 0.45}] -5.0 \
    [expr {$y_cvm + 0.45}]

# ---------------------------------------------------------------- gnd
# Ground is Metal1 outside the devices: a bar along the bottom edge,
# a spine up each side, and a branch to every guard ring.
set x_spine 9.9
rect metal1 [expr {-$x_spine - 0.25}] 0 [expr {$x_spine + 0.25}] 1.0
pair metal1 [expr {-$x_spine - 0.25}] 0 [expr {-$x_spine + 0.25}] \
    [expr {$y_vg + 1.75}]

# gate bypass bottom plate
pair metal5 -10.35 [expr {$y_vg + 0.95}] -9.5 [expr {$y_vg + 1.75}]
stack {via4 via3 via2 via1} -10.35 [expr {$y_vg + 0.95}] -9.55 \
    [expr {$y_vg + 1.75}]

# source bypass bottom plate
pair metal5 -2.4 0.6 -1.6 [expr {$y_cvm - $cvm_side / 2.0 - 0.3}]
stack {via4 via3 via2 via1} -2.4 0.6 -1.6 1.4

# The pair is tapped by an L of ptap on its inner and lower sides and
# by the gate resistor's guard ring on its outer side.
pair psubdiff [expr {-$xs + 4.17}] [expr {$y_m - 2.3}] \
    [expr {-$xs + 4.67}] [expr {$y_m + 1.7}]
pair psubdiff [expr {-$xs - 3.9}] [expr {$y_m - 2.3}] \
    [expr {-$xs + 4.67}] [expr {$y_m - 1.8}]
pair psubdiffcont [expr {-$xs + 4.27}] [expr {$y_m - 2.2}] \
    [expr {-$xs + 4.57}] [expr {$y_m + 1.6}]
pair psubdiffcont [expr {-$xs - 3.8}] [expr {$y_m - 2.2}] \
    [expr {-$xs + 4.57}] [expr {$y_m - 1.9}]
pair metal1 [expr {-$x_rg + 0.98}] [expr {$y_m - 2.25}] \
    [expr {-$xs - 3.8}] [expr {$y_m - 1.85}]

# spines on up to the pair's taps
pair metal1 [expr {-$x_spine - 0.25}] [expr {$y_vg + 1.75}] \
    [expr {-$x_spine + 0.25}] [expr {$y_m - 0.6}]
pair metal1 [expr {-$xs + 4.27}] [expr {$y_m - 1.1}] [expr {-$x_spine}] \
    [expr {$y_m - 0.6}]

# guard rings of the diode and the divider resistors
pair metal1 [expr {-$x_spine}] [expr {$y_d - 0.25}] -4.21 [expr {$y_d + 0.25}]
foreach y [list $y_rvp $y_rmt $y_rmb] {
    pair metal1 [expr {-$x_spine}] [expr {$y - 0.25}] -0.98 [expr {$y + 0.25}]
}

# divider foot
set y_foot [expr {$y_rmb - [rwell $rmb_l] - 1.0}]
rect metal2 -0.43 [expr {$y_foot - 0.3}] 0.43 [expr {$y_rmb - [head $rmb_l]}]
rect via1 -0.3 [expr {$y_foot - 0.3}] 0.3 [expr {$y_foot + 0.3}]
rect metal1 [expr {-$x_spine}] [expr {$y_foot - 0.3}] $x_spine \
    [expr {$y_foot + 0.3}]

# ---------------------------------------------------------------- vhold
# Each replica has its drain and gate strapped up to the vg bus and its
# source on a strap that a Metal4 bar joins across the axis. The string
# runs down the tp side, across the foot in Metal5 and up the tn side to
# ground at the spine, so only the heads' connections break the mirror.
set bar [gbar $pair_w]
pair metal3 [expr {-$xs - 0.6}] [expr {$y_h + 0.12}] [expr {-$xs + 0.6}] $y_vg
pair metal3 [expr {-$xs - 3.72}] [expr {$y_h + 0.12}] [expr {-$xs + 3.72}] \
    [expr {$y_h + 0.42}]
pair metal3 [expr {-$xs - 3.72}] [expr {$y_h - 0.42}] [expr {-$xs + 3.72}] \
    [expr {$y_h - 0.12}]
foreach k {0 1 2 3 4 5 6 7 8} {
    set x [expr {-$xs + [column $k]}]
    set y [expr {$k % 2 ? $y_h - 0.37 : $y_h + 0.17}]
    pair via2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
}
pair via2 [expr {-$xs + 0.34}] [expr {$y_h + $bar}] [expr {-$xs + 0.54}] \
    [expr {$y_h + $bar + 0.2}]

rect metal4 [expr {-$xs - 3.72}] [expr {$y_h - 0.42}] [expr {$xs + 3.72}] \
    [expr {$y_h - 0.12}]
foreach k {1 3 5 7} {
    set x [expr {-$xs + [column $k]}]
    pair via3 [expr {$x - 0.15}] [expr {$y_h - 0.42}] [expr {$x + 0.15}] \
        [expr {$y_h - 0.12}]
}

# top of the string, tp side
set y_head [expr {$y_rh + [head $rh_l]}]
rect metal3 [expr {-$xs + 1.5}] [expr {$y_head - 0.3}] [expr {-$xs + 2.1}] \
    [expr {$y_h - 0.12}]
rect metal2 [expr {-$xs - 0.43}] [expr {$y_head - 0.3}] [expr {-$xs + 2.1}] \
    [expr {$y_head + 0.3}]
rect via2 [expr {-$xs + 1.5}] [expr {$y_head - 0.3}] [expr {-$xs + 2.1}] \
    [expr {$y_head + 0.3}]

# foot of the string, across the axis
set y_tail [expr {$y_rh - [head $rh_l]}]
set y_cross [expr {$y_rh - [rwell $rh_l] - 1.0}]
pair metal2 [expr {-$xs - 0.43}] [expr {$y_cross - 0.4}] [expr {-$xs + 0.43}] $y_tail
stack {via2 via3 via4} [expr {-$xs - 0.4}] [expr {$y_cross - 0.4}] \
    [expr {-$xs + 0.4}] [expr {$y_cross + 0.4}]
rect metal5 [expr {-$xs - 0.4}] [expr {$y_cross - 0.4}] [expr {$xs + 0.4}] \
    [expr {$y_cross + 0.4}]

# top of the string, tn side, to ground
rect metal2 [expr {$x_spine - 0.25}] [expr {$y_head - 0.3}] [expr {$xs + 0.43}] \
    [expr {$y_head + 0.3}]
rect via1 [expr {$x_spine - 0.25}] [expr {$y_head - 0.25}] [expr {$x_spine + 0.25}] \
    [expr {$y_head + 0.25}]

# guard rings of the replicas and the string
pair metal1 [expr {-$xs + 4.21}] [expr {$y_h - 0.25}] [expr {-$x_spine}] \
    [expr {$y_h + 0.25}]
pair metal1 [expr {-$xs + 0.98}] [expr {$y_rh - 0.25}] [expr {-$x_spine}] \
    [expr {$y_rh + 0.25}]

# ---------------------------------------------------------------- ports
set x1 [expr {-$xs - 1.0}]
set x2 [expr {-$xs + 1.0}]
pin tp    metal6 $x1 [expr {$y_top - 1.0}] $x2 $y_top 1
pin tn    metal6 [expr {-$x2}] [expr {$y_top - 1.0}] [expr {-$x1}] $y_top 2
pin vtune metal3 -0.3 [expr {$y_top - 0.6}] 0.3 $y_top 3
pin vhold metal4 [expr {-$xs - 3.72}] [expr {$y_h - 0.42}] [expr {-$xs - 3.12}] \
    [expr {$y_h - 0.12}] 4
pin vcc   metal4 -0.3 0 0.3 0.6 5
pin gnd   metal1 -1.0 0 1.0 1.0 6

# ---------------------------------------------------------------- output
select top cell
gds write varactor.gds
exec $::env(PYTHON_EXE) [file join [file dirname [info script]] \
    varactor_extblock.py] varactor.gds
quit -noprompt
