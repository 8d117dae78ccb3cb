* startup  whole sacvco from a 1 ns supply ramp, counter in d_cosim
* ------------------------------------------------------------------
* startup.sp  whole-circuit start-up, division and count bench
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice
.include $ROOT/circuit/cml_div2.spice
.include $ROOT/circuit/prescaler.spice
.include $ROOT/circuit/sacvco.spice
.include $ROOT/benches/supply_feed.spice
.include $ROOT/build/probes/startup.save

* ------------------------------------------------------------------
* supplies, reference and controls
* ------------------------------------------------------------------
* Band 7 (code 0111) with vtune at half the logic supply runs near
* 12.7 GHz at the typical corner. The transient starts from rest on the
* ramps, vcc and vdd through the package and board feed.
.param vtune_level = {vdd_logic/2}

Vcc     vccs    0  dc {vdd} pwl(0 0 1n {vdd})
Xfcc    vccs    vcc  supply_feed
Vdd     vdds    0  dc {vdd_logic} pwl(0 0 1n {vdd_logic})
Xfdd    vdds    vdd  supply_feed
* The reference arrives through the capacitance of its routing and of the
* reference source's output, 0.2 pF on the pin. It ramps with vcc, or
* iref_delay later, the case of a reference that starts after the supply.
.param iref_delay = 0
Iref    vcc     iref  dc 100u pwl(0 0 {iref_delay + 1f} 0 {iref_delay + 1n} 100u)
Ciref   iref    0     0.2p
Vtune   vtune_source 0 dc {vtune_level} pwl(0 0 1n {vtune_level})
Rtune   vtune_source vtune 1k

* band code 0111 from kit cells on the logic supply
Xlow    band_low  vdd 0 sg13g2_tielo
Xhigh   band_high vdd 0 sg13g2_tiehi
Xbuf3   b3 band_low  vdd 0 sg13g2_buf_1
Xbuf2   b2 band_high vdd 0 sg13g2_buf_1
Xbuf1   b1 band_high vdd 0 sg13g2_buf_1
Xbuf0   b0 band_high vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------
* macro and its loads
* ------------------------------------------------------------------
Xdut vcc vdd 0 iref vtune vhold b3 b2 b1 b0 outp outn div_out sacvco

* 100 ohm differential receiver off chip
Rload   outp outn 100

* input of the PLL's hold buffer on vhold
Chold   vhold 0 50f

* ------------------------------------------------------------------
* start-up noise
* ------------------------------------------------------------------
* Independent seeded noise on each side of the tank, sized as in the
* one-band bench: sigma = inoise / (sqrt(4 ts) sinc(f0 ts)) for samples
* held for ts = 20 ps. A .noise run of this circuit gave 8.2 uA at 5 ps
* at the typical corner in band 7 (12.7 GHz), which is 4.54 uA at
* 20 ps. It is typed in, because the counter's co-simulation reports
* mismatched ports in an .ac or .noise run, which voids the run. The
* density moves by some 20 % over the corners, which moves t90 by far
* less than its margin.
Inp     0       xdut.tp dc 0    trrandom(2 20p 0 4.54u 0)
Inn     0       xdut.tn dc 0    trrandom(2 20p 0 4.54u 0)

* Seeded white noise across every latch output, at the density of the
* prescaler bench but held for 20 ps (sigma over sqrt(20)), so that no
* symmetric latch node is left to settle by itself. The hold keeps 95 %
* of the density up to the first stage's 6.4 GHz. Samples of 1 ps
* doubled the run time of the whole circuit.
Imaster1 xdut.xpre.xstage1.mp xdut.xpre.xstage1.mn dc 0 trrandom(2 20p 0 2.69u 0)
Islave1  xdut.xpre.q1p        xdut.xpre.q1n        dc 0 trrandom(2 20p 0 2.69u 0)
Imaster2 xdut.xpre.xstage2.mp xdut.xpre.xstage2.mn dc 0 trrandom(2 20p 0 2.24u 0)
Islave2  xdut.xpre.q2p        xdut.xpre.q2n        dc 0 trrandom(2 20p 0 2.24u 0)
Imaster3 xdut.xpre.xstage3.mp xdut.xpre.xstage3.mn dc 0 trrandom(2 20p 0 1.57u 0)
Islave3  xdut.xpre.q3p        xdut.xpre.q3n        dc 0 trrandom(2 20p 0 1.57u 0)
Imaster4 xdut.xpre.xstage4.mp xdut.xpre.xstage4.mn dc 0 trrandom(2 20p 0 1.25u 0)
Islave4  xdut.xpre.q4p        xdut.xpre.q4n        dc 0 trrandom(2 20p 0 1.25u 0)
Imaster5 xdut.xpre.xstage5.mp xdut.xpre.xstage5.mn dc 0 trrandom(2 20p 0 1.25u 0)
Islave5  xdut.xpre.q5p        xdut.xpre.q5n        dc 0 trrandom(2 20p 0 1.25u 0)
Imaster6 xdut.xpre.xstage6.mp xdut.xpre.xstage6.mn dc 0 trrandom(2 20p 0 1.25u 0)
Islave6  xdut.divp            xdut.divn            dc 0 trrandom(2 20p 0 1.25u 0)

* ------------------------------------------------------------------
* counter in Icarus, enable driven directly from 12 to 32 ns
* ------------------------------------------------------------------
Venable enable_source 0 pwl(0 0 12n 0 12.08n {vdd_logic} 32n {vdd_logic} 32.08n 0)
Vreset  reset_source  0 pwl(0 0 2n 0 2.08n {vdd_logic})
Xr2  enable_source enable   0  rppd w=5u l=1u b=0
Xc2  enable   0  cparasitic c=5f
Xr3  reset_source  rst_n    0  rppd w=5u l=1u b=0
Xc3  rst_n    0  cparasitic c=5f

Abridge [div_out rst_n enable] [clock_digital reset_digital enable_digital] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+ rise_delay=1p fall_delay=1p

Acounter [clock_digital reset_digital enable_digital]
+ [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] counter_model
.model counter_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cal_counter_cosim.vvp"]

Aoutput [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ t_rise=20p t_fall=20p

* The divide ratio is a ratio of two periods of one run, which the
* integration's frequency error leaves alone, so the run keeps the
* project's 1 ps step. The run stays on Sparse: with KLU it stopped with
* 'timestep too small' at vcc 25.2 ns into the slow corner at -20 C and
* 2.75 V (startup deck of commit 1832d5d), and with Sparse the same deck
* ran on.
.options method=trap reltol=1e-4

.control
save v(vcc) v(vdd) i(vcc) i(vdd) v(div_out) v(enable) v(xdut.tp) v(xdut.tn)
+ v(xdut.xosc.vb) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(outp) v(outn)
tran 1p 50n 0 1p

* tank amplitude and start-up time
let tank = v(xdut.tp) - v(xdut.tn)
meas tran amp_final max tank from=40n to=45n
let t90_level = 0.9 * amp_final
meas tran t90 when tank=$&t90_level rise=1
let t90_ns = t90 * 1e9
* A tank that settles under 0.1 V a side, a quarter of the amplitude
* window's floor, has not started: its noise alone crosses 90 % of so
* small a peak at once, so the start-up time counts as not found.
if amp_final < 0.2
  echo "startup: the tank did not start ($&amp_final V differential peak)"
  let t90_ns = 1000
end
echo "t90_ns = $&t90_ns"

* The count window opens at 12 ns, and the count is judged only once the
* tank has started.
let count_lead_ns = 12 - t90_ns
echo "count_lead_ns = $&count_lead_ns"

* division ratio over four output periods
meas tran logic_final avg v(vdd) from=35n to=45n
let logic_half = logic_final / 2
* The ratio is read from 14 ns, or from 2 ns after t90 where the tank
* starts later, as it does when the reference current arrives late.
let div_from = t90 + 2e-9
if div_from < 14e-9
  let div_from = 14e-9
end
meas tran div_first when v(div_out)=$&logic_half rise=1 from=$&div_from
meas tran div_last when v(div_out)=$&logic_half rise=5 from=$&div_from
meas tran core_first when tank=0 rise=1 from=$&div_first
meas tran core_last when tank=0 rise=257 from=$&div_first
let divide_ratio = ((div_last - div_first) / 4) / ((core_last - core_first) / 256)
echo "divide_ratio = $&divide_ratio"

* power of both supplies at the macro's pins over the last 10 ns
let supply_power = -(v(vcc) * i(vcc) + v(vdd) * i(vdd))
meas tran power_avg avg supply_power from=35n to=45n
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"

* base drop below vcc within 10 mV of its final value
let base_drop = v(vcc) - v(xdut.xosc.vb)
meas tran base_final avg base_drop from=35n to=45n
* A comparison vector gives ngspice's when-measure a wrong time, so the
* distance itself is crossed.
let base_error = abs(base_drop - base_final)
meas tran base_settle when base_error=0.01 cross=last
let base_settle_ns = base_settle * 1e9
echo "base_settle_ns = $&base_settle_ns"

* waveform files for the count-error measurement and the plots
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt tank v(div_out)
wrdata counter.txt v(div_out) v(enable) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)

* device stress, measured last because sourcing starts a new circuit
source $ROOT/build/probes/startup.meas
echo "vce_peak_v = $&vce_peak_v"
echo "vce_worst: $vce_worst"
echo "lv_peak_v = $&lv_peak_v"
echo "lv_worst: $lv_worst"
.endc

.end
