* vco_core: negative differential conductance of the core at 13 GHz
* ------------------------------------------------------------------
* vco_core.sp  core conductance and port capacitance testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_tail.spice
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/tank_coil.spice

.options reltol=1e-4
.save v(tp) v(tn) v(tpr) v(tnr)

* ------------------------------------------------------------------
* supplies, reference and band levels
* ------------------------------------------------------------------
* Bands 8 to 11: band3 high takes the largest legs out, band2 low
* keeps the middle legs in.

Vcc     vccs    0       dc {vdd}
Rcc     vccs    vcc     0.1
Iref    vcc     iref    dc 100u

Vb3     b3s     0       dc {vdd_logic}
Vb2     b2s     0       dc 0
Rb3     b3s     band3   1k
Rb2     b2s     band2   1k

* ------------------------------------------------------------------
* core with its tail, bias and coil
* ------------------------------------------------------------------
Xcoil   tp tn vcc 0                         tank_coil
Xcore   tp tn ep en vb vcc 0                vco_core
Xtail   ep en vbt vbc noref band3 band2 0   vco_tail
Xbias   iref vb vbt vbn vbc noref vcc 0     bias

* Reference detector's output, held low only for the runs with the core off
* With the reference current removed the detector would clamp the base
* line and switch the emitter bleeds on, so that the core would carry the
* bleed current and its own negative conductance would be taken off with
* the off state. The off runs hold noref at ground instead, which leaves
* the core with no current at all, as the off state means.
Rnhold  noref   0       1e12

* One probe current into each collector, switched per run
Ip      0       tp      dc 0    ac 0
In      0       tn      dc 0    ac 0

* ------------------------------------------------------------------
* coil alone, on its own supply
* ------------------------------------------------------------------
Vcr     vccrs   0       dc {vdd}
Rcr     vccrs   vccr    0.1
Xcoilr  tpr tnr vccr 0                      tank_coil
Ipr     0       tpr     dc 0    ac 0
Inr     0       tnr     dc 0    ac 0

.control
* ------------------------------------------------------------------
* collector currents
* ------------------------------------------------------------------
op
let q1_ic_ma = @q.xcore.xq1.qnpn13g2[ic]*1e3
let q2_ic_ma = @q.xcore.xq2.qnpn13g2[ic]*1e3
echo "q1_ic_ma = $&q1_ic_ma"
echo "q2_ic_ma = $&q2_ic_ma"

* ------------------------------------------------------------------
* four single-point runs
* ------------------------------------------------------------------
* Each probe is driven alone, so that each run gives one column of the
* collectors' Z matrix. The plots are named so that the last one can
* read all four.

alter @ip[acmag] = 1
alter @ipr[acmag] = 1
ac lin 1 13g 13g
set on1 = $curplot
alter @ip[acmag] = 0
alter @ipr[acmag] = 0
alter @in[acmag] = 1
alter @inr[acmag] = 1
ac lin 1 13g 13g
set on2 = $curplot

alter @iref[dc] = 0
alter @rnhold[resistance] = 1
alter @inr[acmag] = 0
ac lin 1 13g 13g
set off2 = $curplot
alter @ip[acmag] = 1
alter @in[acmag] = 0
ac lin 1 13g 13g
set off1 = $curplot

* ------------------------------------------------------------------
* admittances
* ------------------------------------------------------------------
* A current i into tp and out of tn sees z11 - z12 - z21 + z22. The
* shunt to ground at tp is y11 + y12 of the inverted matrix, less the
* coil's own, which the copy of the coil gives.

let w = 2*pi*13e9
let z11 = {$on1}.v(tp)
let z21 = {$on1}.v(tn)
let z12 = {$on2}.v(tp)
let z22 = {$on2}.v(tn)
let y_on = 1/(z11 - z12 - z21 + z22)
let det = z11*z22 - z12*z21
let y_tp = (z22 - z21)/det
let y_tn = (z11 - z12)/det

let r11 = {$on1}.v(tpr)
let r21 = {$on1}.v(tnr)
let r12 = {$on2}.v(tpr)
let r22 = {$on2}.v(tnr)
let y_coil = 1/(r11 - r12 - r21 + r22)
let rdet = r11*r22 - r12*r21
let y_coil_tp = (r22 - r21)/rdet
let y_coil_tn = (r11 - r12)/rdet

let y_off = 1/({$off1}.v(tp) - {$off2}.v(tp) - {$off1}.v(tn) + {$off2}.v(tn))

let core_gneg_ms = -real(y_on - y_off)*1e3
let coil_g_ms = real(y_coil)*1e3
let c_tp_ff = imag(y_tp - y_coil_tp)/w*1e15
let c_tn_ff = imag(y_tn - y_coil_tn)/w*1e15
let c_diff_ff = imag(y_on - y_coil)/w*1e15
echo "core_gneg_ms = $&core_gneg_ms"
echo "coil_g_ms = $&coil_g_ms"
echo "c_tp_ff = $&c_tp_ff"
echo "c_tn_ff = $&c_tn_ff"
echo "c_diff_ff = $&c_diff_ff"
.endc
.end
