* osc1: one band from rest after the supply ramp
* ------------------------------------------------------------------
* osc1.sp  one-band oscillator start-up testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice
.include $ROOT/benches/supply_feed.spice

* trap at 0.9 ps as in the tune bench, KLU but for the noise run
.options method=trap reltol=1e-4 klu
.save v(tp) v(tn) v(vdd)
+ inoise_spectrum onoise_spectrum inoise_total onoise_total

* ------------------------------------------------------------------
* supplies, reference and controls
* ------------------------------------------------------------------
* Every source ramps from 0 in 1 ns, vcc and vdd through the package
* and board feed. The dc values serve the operating point of the noise
* run. Band 7, vtune at half the logic supply.

Vcc     vccs    0       dc {vdd}            pwl(0 0 1n {vdd})
Xfcc    vccs    vcc                         supply_feed
Vdd     vdds    0       dc {vdd_logic}      pwl(0 0 1n {vdd_logic})
Xfdd    vdds    vdd                         supply_feed
Iref    vcc     iref    dc 100u             pwl(0 0 1n 100u)

Vb3     b3s     0       dc 0                pwl(0 0 1n 0)
Vb2     b2s     0       dc {vdd_logic}      pwl(0 0 1n {vdd_logic})
Vb1     b1s     0       dc {vdd_logic}      pwl(0 0 1n {vdd_logic})
Vb0     b0s     0       dc {vdd_logic}      pwl(0 0 1n {vdd_logic})
Rb3     b3s     band3   1k
Rb2     b2s     band2   1k
Rb1     b1s     band1   1k
Rb0     b0s     band0   1k
Vtn     vtunes  0       dc {vdd_logic/2}    pwl(0 0 1n {vdd_logic/2})
Rtn     vtunes  vtune   1k

* ------------------------------------------------------------------
* oscillator and load placeholders
* ------------------------------------------------------------------
Xosc    tp tn vcc vdd 0 iref vtune vhold band3 band2 band1 band0 vbn  vco_osc

* tank loads, per side: buffer input 4.6 fF and prescaler input 3.3 fF
* (small-signal at 13 GHz, typical corner) and 6 fF of top-level wiring
XLp     tp      0       cparasitic c=14f
XLn     tn      0       cparasitic c=14f

* ------------------------------------------------------------------
* start-up noise
* ------------------------------------------------------------------
* Independent seeded noise on each side, sized from a .noise run at the
* operating point: inoise is the differential output noise referred to
* one side's source, so each of two independent sources carries
* inoise^2/2, and a sample held for ts has a one-sided density of
* 2 sigma^2 ts sinc^2(f ts). Hence sigma = inoise / (sqrt(4 ts)
* sinc(f0 ts)), with ts = 20 ps as in the tune bench.
* Iacd finds the oscillation frequency for the noise run.

Inp     0       tp      dc 0    ac 0    trrandom(2 20p 0 1u 0)
Inn     0       tn      dc 0    ac 0    trrandom(2 20p 0 1u 0)
Iacd    tn      tp      dc 0    ac 1

.control
* ------------------------------------------------------------------ noise
ac lin 281 9g 16g
set acplot = $curplot
let bdiff = imag(1/(v(tp)-v(tn)))
meas ac f0 when bdiff=0 cross=1
let noise_to = f0*1.001
option sparse
noise v(tp,tn) inp lin 2 $&f0 $&noise_to
option klu
setplot previous
let hold = pi*{$acplot}.f0*20e-12
let sigma = inoise_spectrum[0]/sqrt(4*20e-12)/(sin(hold)/hold)
alter @inp[trrandom] = [ 2 20p 0 $&sigma 0 ]
alter @inn[trrandom] = [ 2 20p 0 $&sigma 0 ]

* ------------------------------------------------------------------ transient
tran 0.9p 15n 0 0.9p
let vdiff = v(tp)-v(tn)

* frequency over 40 settled cycles
meas tran t_first when vdiff=0 rise=1 td=11n
meas tran t_middle when vdiff=0 rise=21 td=11n
meas tran t_last when vdiff=0 rise=41 td=11n
let f_ghz = 40/(t_last - t_first)/1e9

* settled amplitude, single-ended collector peak
meas tran tp_hi max v(tp) from=13n to=15n
meas tran tp_lo min v(tp) from=13n to=15n
meas tran tn_hi max v(tn) from=13n to=15n
meas tran tn_lo min v(tn) from=13n to=15n
let amp_v = (tp_hi - tp_lo + tn_hi - tn_lo)/4

* The halves of the frequency window must agree within 0.02 %, or the
* run gives no frequency and no amplitude.
let f_first = 20/(t_middle - t_first)
let f_second = 20/(t_last - t_middle)
if abs(f_second/f_first - 1) > 2e-4
  echo "osc1: not settled ($&f_first and $&f_second Hz)"
  let f_ghz = 0
  let amp_v = 0
end

* start-up to 90 % of the settled differential peak
let dpeak = 1.8*amp_v
meas tran t90 when vdiff=$&dpeak rise=1
let t90_ns = t90*1e9

echo "f_ghz = $&f_ghz"
echo "amp_v = $&amp_v"
echo "t90_ns = $&t90_ns"
.endc
.end
