* step: band 15 at vdd_logic - 0.1 V, frequency at a 0.9 ps and a 0.45 ps step
* ------------------------------------------------------------------
* step.sp  time-step convergence testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice
.include $ROOT/benches/supply_feed.spice

.options method=trap reltol=1e-4
.save v(tp) v(tn)

* ------------------------------------------------------------------
* supplies, band and vtune
* ------------------------------------------------------------------
* Band 15 at the top of the vtune range is the highest frequency of
* the macro, where the integration error is largest.

Vcc     vccs    0       dc {vdd}
Xfcc    vccs    vcc                                 supply_feed
Vdd     vdds    0       dc {vdd_logic}
Xfdd    vdds    vdd                                 supply_feed
Iref    vcc     iref    dc 100u

Vb3     b3s     0       dc {vdd_logic}
Vb2     b2s     0       dc {vdd_logic}
Vb1     b1s     0       dc {vdd_logic}
Vb0     b0s     0       dc {vdd_logic}
Rb3     b3s     band3   1k
Rb2     b2s     band2   1k
Rb1     b1s     band1   1k
Rb0     b0s     band0   1k
Vtn     vtunes  0       dc {vdd_logic-0.1}
Rtn     vtunes  vtune   1k

* ------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------
Xosc    tp tn vcc vdd 0 iref vtune vhold band3 band2 band1 band0 vbn  vco_osc

* buffer and prescaler inputs with their wiring, as in the one-band bench
XLp     tp      0       cparasitic c=14f
XLn     tn      0       cparasitic c=14f

* Each run starts from the operating point with an 80 fC differential
* kick, because the figure is the step's effect on a settled tank and
* not the start-up, which the tune bench judges from noise. The tank
* settles within 3 ns of the kick.
Ikick   tn      tp      dc 0    pwl(0 0 10p 0 20p 8m 30p 0)

.control
* ------------------------------------------------------------------ runs
* Each run reads 20 cycles before the stop time, and both of its halves
* must agree in frequency and amplitude. Trap lowers a frequency f by
* about (2 pi f h)^2/12 at a step h, so halving the step moves it by
* three quarters of that. At 1 ps this bench moved by 0.048, 0.052 and
* 0.057 % (slow, typical and fast corners, extracted core, bench runs of
* 2026-12-24), over the 0.05 % that a frequency must hold, and the same
* oscillator read 14.9974, 15.0060 and 15.0082 GHz at 1, 0.5 and
* 0.25 ps (fast corner, before the decoupling took its final values),
* as the law predicts. The benches that read a frequency therefore run
* at 0.9 ps.
set steps = ( 0.9p 0.45p )
let tstop = 5e-9
let from = 3.4e-9
let settled = 1
compose f_step values 0 0
let run = 0
foreach step $steps
  tran $step $&tstop 0 $step
  set tranplot = $curplot
  let vdiff = v(tp) - v(tn)
  let t_first = -1
  let t_middle = -1
  let t_last = -1
  meas tran t_first when vdiff=0 rise=1 td=$&from
  meas tran t_middle when vdiff=0 rise=11 td=$&from
  meas tran t_last when vdiff=0 rise=21 td=$&from
  meas tran tp_hi1 max v(tp) from=$&t_first to=$&t_middle
  meas tran tp_lo1 min v(tp) from=$&t_first to=$&t_middle
  meas tran tp_hi2 max v(tp) from=$&t_middle to=$&t_last
  meas tran tp_lo2 min v(tp) from=$&t_middle to=$&t_last
  let f_first = 10/(t_middle - t_first)
  let f_second = 10/(t_last - t_middle)
  let a_first = (tp_hi1 - tp_lo1)/2
  let a_second = (tp_hi2 - tp_lo2)/2
  let f_ghz = 20/(t_last - t_first)/1e9
  if run = 0
    echo "f_step_ghz = $&f_ghz"
    echo "amp_step_v = $&a_second"
  else
    echo "f_half_step_ghz = $&f_ghz"
    echo "amp_half_step_v = $&a_second"
  end
  if t_first < 0 | t_last > tstop
    echo "step: no 20 cycles before the stop time at a $step step"
    let settled = 0
  end
  if abs(f_second/f_first - 1) > 2e-4 | abs(a_second/a_first - 1) > 0.01
    echo "step: not settled at a $step step ($&f_first and $&f_second Hz, $&a_first and $&a_second V)"
    let settled = 0
  end
  setplot const
  let f_step[run] = {$tranplot}.f_ghz
  let run = run + 1
  destroy all
end

* ------------------------------------------------------------------ result
setplot const
let step_change_pct = 100*abs(f_step[0]/f_step[1] - 1)
if settled = 0
  let step_change_pct = 100
end
echo "step_change_pct = $&step_change_pct"
.endc
.end
