* cap_bank: differential admittance of the bank at 13 GHz, every code
* ------------------------------------------------------------------
* cap_bank.sp  switched capacitor bank testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/cap_bank.spice

.save v(tp) v(tn) v(vdds)

* ------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------
* The chokes hold tp and tn at vcc as the coil's centre tap does. At
* 13 GHz their admittance is some 1e-11 S, far below the bank's.

Vcc     vcc     0       dc {vdd}
Vdd     vdds    0       dc {vdd_logic}
Rdd     vdds    vdd     0.1
Lp      vcc     tp      1
Ln      vcc     tn      1

Vb3     b3s     0       dc 0
Vb2     b2s     0       dc 0
Vb1     b1s     0       dc 0
Vb0     b0s     0       dc 0
Rb3     b3s     band3   1k
Rb2     b2s     band2   1k
Rb1     b1s     band1   1k
Rb0     b0s     band0   1k

* 1 A differential, or 1 A into one side alone, selected by acmag
Iacd    tn      tp      dc 0    ac 1
Iacp    0       tp      dc 0    ac 0
Iacn    0       tn      dc 0    ac 0

Xdut    tp tn band3 band2 band1 band0 vdd 0   cap_bank

.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

op
let vlogic = v(vdds)
setplot const
let vlogic = op1.vlogic
destroy op1
let omega = 2*pi*13e9
let c_code = vector(16)*0
let q_code = vector(16)*0
let c_tp_ground = vector(2)*0
let c_tn_ground = vector(2)*0

* ------------------------------------------------------------------ codes
* A bit at 0 switches its units in, so code 0 is the largest
* capacitance.
foreach code $codes
  setplot const
  let index = $code
  let level3 = vlogic*floor(index/8)
  let level2 = vlogic*(floor(index/4) - 2*floor(index/8))
  let level1 = vlogic*(floor(index/2) - 2*floor(index/4))
  let level0 = vlogic*(index - 2*floor(index/2))
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0

  ac lin 1 13g 13g
  set acplot = $curplot
  let ydiff = 1/(v(tp)-v(tn))
  let cdiff = imag(ydiff)/const.omega
  let qdiff = imag(ydiff)/real(ydiff)
  setplot const
  let c_code[index] = {$acplot}.cdiff
  let q_code[index] = {$acplot}.qdiff
  destroy all

  * Capacitance of each side to ground, from the impedance matrix of
  * one run into each side. Extracted against schematic runs give what
  * the layout adds.
  if index % 15 = 0
    alter @iacd[acmag] = 0
    alter @iacp[acmag] = 1
    ac lin 1 13g 13g
    set tpplot = $curplot
    alter @iacp[acmag] = 0
    alter @iacn[acmag] = 1
    ac lin 1 13g 13g
    set tnplot = $curplot
    alter @iacn[acmag] = 0
    alter @iacd[acmag] = 1
    let z11 = {$tpplot}.v(tp)
    let z21 = {$tpplot}.v(tn)
    let z12 = {$tnplot}.v(tp)
    let z22 = {$tnplot}.v(tn)
    let det = z11*z22 - z12*z21
    let c_tp_ff = imag((z22 - z12)/det)/const.omega*1e15
    let c_tn_ff = imag((z11 - z21)/det)/const.omega*1e15
    setplot const
    let c_tp_ground[index/15] = {$tnplot}.c_tp_ff
    let c_tn_ground[index/15] = {$tnplot}.c_tn_ff
    destroy all
  end
end

* ------------------------------------------------------------------ summary
setplot const
let step = vector(15)*0
let k = 0
while k < 15
  let step[k] = c_code[k] - c_code[k + 1]
  let k = k + 1
end
let step_mean = (c_code[0] - c_code[15])/15
let bank_step_ratio = vecmax(step)/step_mean
let bank_step_min_ratio = vecmin(step)/step_mean
let bank_q_min = q_code[0]
let bank_q_code15 = q_code[15]
let unit_step_ff = step_mean*1e15
let c_code0_ff = c_code[0]*1e15
let c_code15_ff = c_code[15]*1e15

let k = 0
while k < 16
  let c_ff = c_code[k]*1e15
  let q = q_code[k]
  echo "c_ff_code$&k = $&c_ff"
  echo "q_code$&k = $&q"
  let k = k + 1
end
echo "bank_q_min = $&bank_q_min"
echo "bank_q_code15 = $&bank_q_code15"
echo "bank_step_ratio = $&bank_step_ratio"
echo "bank_step_min_ratio = $&bank_step_min_ratio"
echo "unit_step_ff = $&unit_step_ff"
echo "c_code0_ff = $&c_code0_ff"
echo "c_code15_ff = $&c_code15_ff"
* ngspice's echo drops the spaces around "=" on a line that holds the
* word gnd, so these figures say ground.
let c_tp_ground_code0_ff = c_tp_ground[0]
let c_tn_ground_code0_ff = c_tn_ground[0]
let c_tp_ground_code15_ff = c_tp_ground[1]
let c_tn_ground_code15_ff = c_tn_ground[1]
echo "c_tp_ground_code0_ff = $&c_tp_ground_code0_ff"
echo "c_tn_ground_code0_ff = $&c_tn_ground_code0_ff"
echo "c_tp_ground_code15_ff = $&c_tp_ground_code15_ff"
echo "c_tn_ground_code15_ff = $&c_tn_ground_code15_ff"
.endc
.end
