prescaler and converter from the tank at its smallest swing
* ------------------------------------------------------------------
* prescaler.sp  prescaler and converter from a driven tank
* ------------------------------------------------------------------

* drive, set by the rows at the ends of the range
* The default drive sits below the smallest core amplitude that the tune
* bench finds (0.345 V in band 0 at the slow corner, extracted core, CI
* run of commit 65dc852), not at the 0.40 V target.
.param fin    = 14.3e9
.param drive  = 0.33

* The coil's fixed series loss makes the tank resistance grow with f
* squared, 370 ohm at 13 GHz.
.param ltank  = 0.45n
.param rtank  = {370*(fin/13e9)**2}
.param cinput = 3.4f
.param ctank  = {1/((6.2831853*fin)**2*ltank) - cinput}
.param iamp   = {drive/rtank}

* supplies
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_logic}

* bias unit, 100 uA into one diode-connected device
Iref vcc vbn 100u
Xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3p ad=3p ps=11.2u pd=11.2u

* ------------------------------------------------------------------
* tank model at 14.3 GHz
* ------------------------------------------------------------------
* Ideal parts stand in for the tank, one side each with the centre tap
* at vcc. ctank leaves out the prescaler input (cinput, from an .ac run)
* so that the tank stays tuned. The drive rises over 0.5 ns.
Ltp vcc tp {ltank}
Ltn vcc tn {ltank}
Rtp vcc tp {rtank}
Rtn vcc tn {rtank}
Ctp tp 0 {ctank}
Ctn tn 0 {ctank}
Bdrive tp tn I = {iamp}*min(time/0.5n, 1)*sin(6.2831853*fin*time)

* ------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------
.include $ROOT/circuit/cml_div2.spice
.include $ROOT/circuit/prescaler.spice
Xprescaler tp tn divp divn vbn vcc 0 prescaler
Xconverter divp divn div_out vbn vdd vcc 0 cml2cmos
Xload div_out 0 cparasitic c=10f

* ------------------------------------------------------------------
* latch noise
* ------------------------------------------------------------------
* Seeded white noise across every latch output, held for 5 ps. Each
* sigma is the latch's own .noise density at its balanced point (17
* pA/rtHz at 1.4 mA down to 8 pA/rtHz at 0.4 mA) over sqrt(2 x 5 ps).
* Every sample edge is a breakpoint, and a 1 ps hold took 170 s against
* 32 s for the same divide ratio (schematic, typical corner, signoff sim
* of 2026-12-24).
Imaster1 xprescaler.xstage1.mp xprescaler.xstage1.mn dc 0 trrandom(2 5p 0 5.4u 0)
Islave1  xprescaler.q1p        xprescaler.q1n        dc 0 trrandom(2 5p 0 5.4u 0)
Imaster2 xprescaler.xstage2.mp xprescaler.xstage2.mn dc 0 trrandom(2 5p 0 4.5u 0)
Islave2  xprescaler.q2p        xprescaler.q2n        dc 0 trrandom(2 5p 0 4.5u 0)
Imaster3 xprescaler.xstage3.mp xprescaler.xstage3.mn dc 0 trrandom(2 5p 0 3.1u 0)
Islave3  xprescaler.q3p        xprescaler.q3n        dc 0 trrandom(2 5p 0 3.1u 0)
Imaster4 xprescaler.xstage4.mp xprescaler.xstage4.mn dc 0 trrandom(2 5p 0 2.5u 0)
Islave4  xprescaler.q4p        xprescaler.q4n        dc 0 trrandom(2 5p 0 2.5u 0)
Imaster5 xprescaler.xstage5.mp xprescaler.xstage5.mn dc 0 trrandom(2 5p 0 2.5u 0)
Islave5  xprescaler.q5p        xprescaler.q5n        dc 0 trrandom(2 5p 0 2.5u 0)
Imaster6 xprescaler.xstage6.mp xprescaler.xstage6.mn dc 0 trrandom(2 5p 0 2.5u 0)
Islave6  divp                  divn                  dc 0 trrandom(2 5p 0 2.5u 0)

* The divide ratio is a ratio of periods of a driven input, so the time
* step adds no error that grows over cycles, as it does in a free-running
* oscillator's frequency. Each measured edge moves by a fraction of the
* 2 ps step, at most some 2e-4 of an output period against the 1.6e-3 that
* the rows allow. Gear at 2 ps detunes the
* ideal tank, and with the input's loading the drive reached (tank_peak_v)
* is 2 to 6 % under the value asked, from 11 to 15.3 GHz, which errs on
* the safe side (same runs).
.options method=gear reltol=1e-4
.csparam threshold = {vdd_logic/2}
.csparam fin_bench = {fin}
.csparam vcc_bench = {vdd}
.csparam vdd_bench = {vdd_logic}

* one output period of each polarity after 11 ns, with 0.3 ns to spare
.csparam stop_time = {11n + 128/fin + 0.3n}

.control
save v(tp) v(tn) v(div_out) v(vcc) i(vcc) i(vdd)
+ v(xprescaler.clock0p) v(xprescaler.clock0n)
+ v(xconverter.shiftp) v(xconverter.shiftn) v(xconverter.source)
tran 1p $&stop_time 0 2p

* divide ratio, the worse of rising and falling edges
* One output period of each polarity, taken after 11 ns. The shared vbn
* line drops by about 8 mV over the first 12 ns of drive, and the
* converter's falling delay grows with it by some 12 ps, which an earlier
* period would count as a division error.
meas tran rise1 when v(div_out)=$&threshold rise=1 td=11n
meas tran rise2 when v(div_out)=$&threshold rise=2 td=11n
meas tran fall1 when v(div_out)=$&threshold fall=1 td=11n
meas tran fall2 when v(div_out)=$&threshold fall=2 td=11n
let ratio_rise = (rise2 - rise1)*fin_bench
let ratio_fall = (fall2 - fall1)*fin_bench
let divide_ratio = ratio_rise
if abs(ratio_fall - 64) > abs(ratio_rise - 64)
  let divide_ratio = ratio_fall
end
echo divide_ratio = $&divide_ratio
echo divide_ratio_rise = $&ratio_rise
echo divide_ratio_fall = $&ratio_fall

* output levels after the first edge
meas tran div_high_v max v(div_out) from=rise1 to=stop_time
meas tran div_low_v min v(div_out) from=rise1 to=stop_time

* tank amplitude
meas tran tank_max max v(tp) from=3n to=stop_time
meas tran tank_min min v(tp) from=3n to=stop_time
let tank_peak_v = (tank_max - tank_min)/2
echo tank_peak_v = $&tank_peak_v

* input followers, collector at vcc
let vce_p = v(vcc) - v(xprescaler.clock0p)
let vce_n = v(vcc) - v(xprescaler.clock0n)
meas tran vce_p_max max vce_p from=1n to=stop_time
meas tran vce_n_max max vce_n from=1n to=stop_time
let vce_peak_v = max(vce_p_max, vce_n_max)
echo vce_peak_v = $&vce_peak_v

* converter input and tail
let shift_mean = (v(xconverter.shiftp) + v(xconverter.shiftn))/2
meas tran converter_cm_v avg shift_mean from=11n to=stop_time
meas tran converter_gate_peak_v max v(xconverter.shiftp) from=0 to=stop_time
meas tran converter_tail_min_v min v(xconverter.source) from=11n to=stop_time

* supply power over one output period
meas tran ivcc avg i(vcc) from=rise1 to=rise2
meas tran ivdd avg i(vdd) from=rise1 to=rise2
let power_mw = -(ivcc*vcc_bench + ivdd*vdd_bench)*1000
let vcc_ma = -ivcc*1000
let vdd_ma = -ivdd*1000
echo power_mw = $&power_mw
echo vcc_ma = $&vcc_ma
echo vdd_ma = $&vdd_ma
rusage cputime
.endc
.end
