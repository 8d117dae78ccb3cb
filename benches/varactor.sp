varactor span and Q at 13 GHz against one bank unit
* ------------------------------------------------------------------
* varactor.sp  varactor tuning span and Q testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/cap_bank.spice

.options method=gear reltol=1e-4
.save v(tp) v(tn) v(bp) v(bn) v(vdd)

* ------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------
* The tank nodes sit at vcc through the coil's centre tap in the whole
* circuit. Here 1 H chokes hold them there at DC and are open at 13 GHz.

Vcc     vcc     0       dc {vdd}
Vdd     vdds    0       dc {vdd_logic}
Rdd     vdds    vdd     0.1

Vtn     vtunes  0       dc 0.1
Rtn     vtunes  vtune   1k

Lp      vcc     tp      1
Ln      vcc     tn      1
Lbp     vcc     bp      1
Lbn     vcc     bn      1

* ------------------------------------------------------------------
* varactor and one bank unit
* ------------------------------------------------------------------
Xvar    tp tn vtune vhold vcc 0                 varactor
Xunit   bp bn gate level 0                      cap_bank_unit

Vgate   gates   0       dc 0
Rgate   gates   gate    1k
Vlevel  levels  0       dc 0
Rlevel  levels  level   1k

* 1 A differential on each, or 1 A into each varactor node
Iacd    tn      tp      dc 0    ac 1
Iacp    0       tp      dc 0    ac 0
Iacn    0       tn      dc 0    ac 0
Iacb    bn      bp      dc 0    ac 1

.control
op
let vlogic = v(vdd)
setplot const
let vlogic = op1.vlogic
let omega = 2*pi*13e9
let points = 11
destroy op1

* ------------------------------------------------------------------ bank unit
let level_off = vlogic/2
alter vgate dc = $&vlogic
alter vlevel dc = 0
ac lin 1 13g 13g
let c_on = imag(1/(v(bp)-v(bn)))/const.omega
setplot const
let c_unit_on = ac1.c_on
destroy ac1

alter vgate dc = 0
alter vlevel dc = $&level_off
ac lin 1 13g 13g
let c_off = imag(1/(v(bp)-v(bn)))/const.omega
setplot const
let c_unit_off = ac1.c_off
destroy ac1
let unit_step = c_unit_on - c_unit_off

* ------------------------------------------------------------------ vtune sweep
* Each node's own share is taken against the virtual ground of the
* differential drive, so that a mismatch between tp and tn shows.
let c_var = vector(points)*0
let q_var = vector(points)*0
let c_tp = vector(points)*0
let c_tn = vector(points)*0
let index = 0
while index < points
  let vt = 0.1 + index*(vlogic - 0.2)/(points - 1)
  alter vtn dc = $&vt
  ac lin 1 13g 13g
  let ydiff = 1/(v(tp)-v(tn))
  let cdiff = imag(ydiff)/const.omega
  let qdiff = imag(ydiff)/real(ydiff)
  let cside_p = imag(1/v(tp))/const.omega
  let cside_n = imag(-1/v(tn))/const.omega
  setplot const
  let c_var[index] = ac1.cdiff
  let q_var[index] = ac1.qdiff
  let c_tp[index] = ac1.cside_p
  let c_tn[index] = ac1.cside_n
  let c_ff = c_var[index]*1e15
  let q = q_var[index]
  echo "vtune $&vt V: c_diff $&c_ff fF, q $&q"
  destroy ac1
  let index = index + 1
end

* ------------------------------------------------------------------ common mode
* Both nodes driven alike at mid vtune, so that the coupling between
* them carries no current.
let vt = vlogic/2
alter vtn dc = $&vt
alter @iacd[acmag] = 0
alter @iacp[acmag] = 1
alter @iacn[acmag] = 1
ac lin 1 13g 13g
let ctp = imag(1/v(tp))/const.omega
let ctn = imag(1/v(tn))/const.omega
setplot const
let c_tp_cm = ac1.ctp
let c_tn_cm = ac1.ctn

* ------------------------------------------------------------------ results
let span = abs(c_var[points-1] - c_var[0])
let span_ratio = span/unit_step
let q_min = vecmin(q_var)
let span_ff = span*1e15
let unit_step_ff = unit_step*1e15
let c_low_ff = c_var[0]*1e15
let c_high_ff = c_var[points-1]*1e15
let c_tp_low_ff = c_tp[0]*1e15
let c_tp_high_ff = c_tp[points-1]*1e15
let c_tn_low_ff = c_tn[0]*1e15
let c_tn_high_ff = c_tn[points-1]*1e15
let c_tp_cm_ff = c_tp_cm*1e15
let c_tn_cm_ff = c_tn_cm*1e15
echo "span_ratio = $&span_ratio"
echo "q_min = $&q_min"
echo "span_ff = $&span_ff"
echo "unit_step_ff = $&unit_step_ff"
echo "c_low_ff = $&c_low_ff"
echo "c_high_ff = $&c_high_ff"
echo "c_tp_low_ff = $&c_tp_low_ff"
echo "c_tp_high_ff = $&c_tp_high_ff"
echo "c_tn_low_ff = $&c_tn_low_ff"
echo "c_tn_high_ff = $&c_tn_high_ff"
echo "c_tp_cm_ff = $&c_tp_cm_ff"
echo "c_tn_cm_ff = $&c_tn_cm_ff"
.endc

.end
