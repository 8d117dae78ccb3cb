# ----------------------------------------------------------------------
# vco_core.tcl  balanced Colpitts core layout
# ----------------------------------------------------------------------

# MIM sides, um
set cf1_side 12.5
set cf2_side 19.0
set cb_side  10.0

# Fixed seed, so that the generated cell names repeat from run to run
random seed 1

# ---------------------------------------------------------------- helpers

# Every generated MIM cell is its plate plus 0.6 um of Metal5 a side.
proc cell_side {side} { expr {$side + 1.2} }

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A rectangle on the left and its mirror image on the right
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# A MIM centred on x, grown up (+1) or down (-1) from the edge y
proc mim {name side x y direction} {
    set cell [cell_side $side]
    set low [expr {$direction > 0 ? $y : $y - $cell}]
    box [expr {$x - $cell / 2.0}] $low [expr {$x - $cell / 2.0}] $low
    magic::gencell sg13g2::cap_cmim $name w $side l $side
}

# ---------------------------------------------------------------- floorplan
# The core pair sits at y = 0, Cf1 above, Cf2 below, Cb on the axis.

set npn_width   12.25
set half_column [expr {max([cell_side $cf2_side], [cell_side $cf1_side], $npn_width) / 2.0}]
set xc [expr {-([cell_side $cb_side] / 2.0 + 3.0 + $half_column)}]
set xr [expr {-$xc}]

set cf1_bottom 7.0
set cf2_top    -5.6
set cb_bottom  1.0
set top    [expr {$cf1_bottom + [cell_side $cf1_side] + 1.8}]
set bottom [expr {$cf2_top - [cell_side $cf2_side] - 1.2}]

# Left-column coordinates relative to the transistor's centre line
proc ux {u} { expr {$::xc + $u} }

# ---------------------------------------------------------------- devices

# The kit's KLayout PCell, Nx = 4. The routing below is drawn for its
# emitter, base and collector bars.
gds readonly true
exec $::env(PYTHON_EXE) [file join [file dirname [info script]] vco_core_npn.py] \
    4 vco_core_npn.gds
gds read vco_core_npn.gds
set npn npn13G2_nx4

load vco_core
snap internal

# The PCell's emitter row is centred at x = 2.775 um.
getcell $npn child 2.775 0 parent $xc 0
identify XQ1
getcell $npn h child 2.775 0 parent $xr 0
identify XQ2

mim XCf1p $cf1_side $xc $cf1_bottom 1
mim XCf1n $cf1_side $xr $cf1_bottom 1
mim XCf2p $cf2_side $xc $cf2_top -1
mim XCf2n $cf2_side $xr $cf2_top -1
mim XCb   $cb_side  0   $cb_bottom 1

set s1 [cell_side $cf1_side]
set s2 [cell_side $cf2_side]
set sb [cell_side $cb_side]

# ---------------------------------------------------------------- collectors
# Tapped at the middle of the collector bar, then stacked to TopMetal1,
# which carries tp up through the Cf1 top plate to the top edge.

pair via1  [ux -1.5] 1.04 [ux 1.5] 1.44
pair m2    [ux -1.5] 1.04 [ux 1.5] 6.0
pair via2  [ux -1.5] 4.2  [ux 1.5] 6.0
pair via3  [ux -1.5] 4.2  [ux 1.5] 6.0
pair via4  [ux -1.5] 4.2  [ux 1.5] 6.0
pair via5  [ux -1.5] 4.2  [ux 1.5] 6.0
pair m6    [ux -1.82] 3.88 [ux 1.82] [expr {$cf1_bottom + $s1 / 2.0}]
pair m6    [ux -2.0] [expr {$cf1_bottom + $s1 / 2.0}] [ux 2.0] $top

# ---------------------------------------------------------------- emitters
# Stacked over the emitter bar to Metal5, which rises on both sides of
# the collector stack into the Cf1 bottom plate, and to TopMetal1, which
# runs down over the Cf2 top plate to the bottom edge as ep.

pair via2  [ux -3.5] -0.7 [ux 3.5] 0.7
pair via3  [ux -3.5] -0.7 [ux 3.5] 0.7
pair via4  [ux -3.5] -0.7 [ux 3.5] 0.7
pair m5    [ux -5.2] -1.6 [ux 5.2] 0.9
pair m5    [ux -5.2] 0.9  [ux -2.2] $cf1_bottom
pair m5    [ux 2.2]  0.9  [ux 5.2]  $cf1_bottom
pair via5  [ux -3.5] -1.4 [ux 3.5] 0.6
pair m6    [ux -3.82] -1.72 [ux 3.82] 0.92
pair m6    [ux -2.0] $bottom [ux 2.0] -1.72

# ---------------------------------------------------------------- bases
# The base bar is extended down and joined to a Metal2 line that runs
# to the axis and on down to the bottom edge as vb.

pair m1    [ux -3.75] -2.3 [ux 3.75] -1.02
pair via1  [ux -3.6] -2.2 [ux 3.6] -1.7
pair m2    [ux -3.6] -2.2 0 -1.5
rect m2    -0.75 $bottom 0.75 -1.5

# vb stack to the Cb top plate
rect m2    -1.5 -2.2 1.5 -0.4
rect via2  -1.5 -2.0 1.5 -0.6
rect via3  -1.5 -2.0 1.5 -0.6
rect via4  -1.5 -2.0 1.5 -0.6
rect via5  -1.5 -2.0 1.5 -0.6
rect m6    -1.82 -2.32 1.82 [expr {$cb_bottom + $sb / 2.0}]

# vcc from the Cb bottom plate to the top edge
rect m5    -2.0 [expr {$cb_bottom + $sb}] 2.0 $top

# ---------------------------------------------------------------- ground
# A substrate tap under each transistor, clear of the PCell's own ring
# (Magic's GDS output refuses pSD shared with a read-only cell), stacked
# to the Cf2 bottom plate. A Metal5 bar joins the two plates.

pair psc   [ux -5.6] -3.95 [ux 5.6] -3.55
pair m1    [ux -5.9] -5.6 [ux 5.9] -3.5
pair via1  [ux -5.5] -5.5 [ux 5.5] -4.5
pair via2  [ux -5.5] -5.5 [ux 5.5] -4.5
pair via3  [ux -5.5] -5.5 [ux 5.5] -4.5
pair via4  [ux -5.5] -5.5 [ux 5.5] -4.5
pair m5    [ux -5.9] [expr {$cf2_top - 3.0}] [ux 5.9] -4.4
rect m5    [expr {$xc + $s2 / 2.0 - 3.0}] [expr {$cf2_top - $s2}] \
    [expr {$xr - $s2 / 2.0 + 3.0}] [expr {$cf2_top - $s2 + 4.0}]

# ---------------------------------------------------------------- ports

pin tp  m6 [ux -2.0] [expr {$top - 1.0}] [ux 2.0] $top
box [expr {$xr - 2.0}] [expr {$top - 1.0}] [expr {$xr + 2.0}] $top
label tn c m6
pin ep  m6 [ux -2.0] $bottom [ux 2.0] [expr {$bottom + 1.0}]
box [expr {$xr - 2.0}] $bottom [expr {$xr + 2.0}] [expr {$bottom + 1.0}]
label en c m6
pin vb  m2 -0.75 $bottom 0.75 [expr {$bottom + 1.0}]
pin vcc m5 -2.0 [expr {$top - 1.0}] 2.0 $top
pin gnd m5 -2.0 [expr {$cf2_top - $s2}] 2.0 [expr {$cf2_top - $s2 + 4.0}]

gds write vco_core
quit -noprompt
