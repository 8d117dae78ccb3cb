* tune: every band from rest, vtune stepped from 0.1 V to vdd_logic - 0.1 V
* ------------------------------------------------------------------
* tune.sp  coarse and fine tuning testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice
.include $ROOT/circuit/cml_div2.spice
.include $ROOT/benches/tune_dut.spice
.include $ROOT/build/probes/tune.save

.options method=gear reltol=1e-4
.save v(tp) v(tn) v(outp) v(outn) v(vdd) v(vcc)
+ inoise_spectrum onoise_spectrum inoise_total onoise_total

* ------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------

Xdut    tp tn outp outn vcc vdd 0 iref vtune band3 band2 band1 band0 vbn  tune_dut

* 100 ohm differential receiver
Rload   outp    outn    100

* ------------------------------------------------------------------
* supplies, reference and controls
* ------------------------------------------------------------------
* Every source ramps from 0 in 1 ns. The dc values serve the operating
* point of the small-signal runs. The band levels are set per band.

Vcc     vccs    0       dc {vdd}        pwl(0 0 1n {vdd})
Rcc     vccs    vcc     0.1
Vdd     vdds    0       dc {vdd_logic}  pwl(0 0 1n {vdd_logic})
Rdd     vdds    vdd     0.1
Iref    vcc     iref    dc 100u         pwl(0 0 1n 100u)

* Stands in for the oscillator's own bias while the core is off in the
* tank-loss run, so that the loads keep their currents. Open otherwise.
Ivbn    vcc     vbn     dc 0

Vb3     b3s     0       dc 0    pwl(0 0 1n 0)
Vb2     b2s     0       dc 0    pwl(0 0 1n 0)
Vb1     b1s     0       dc 0    pwl(0 0 1n 0)
Vb0     b0s     0       dc 0    pwl(0 0 1n 0)
Rb3     b3s     band3   1k
Rb2     b2s     band2   1k
Rb1     b1s     band1   1k
Rb0     b0s     band0   1k

* vtune steps                   low                mid                        high
Vtn     vtunes  0       dc 0.1  pwl(0 0 1n 0.1 16.0n 0.1 16.2n {vdd_logic/2}
+                               19.0n {vdd_logic/2} 19.2n {vdd_logic-0.1})
Rtn     vtunes  vtune   1k

* ------------------------------------------------------------------
* start-up noise and small-signal probes
* ------------------------------------------------------------------
* Independent seeded noise on each side. The deviation is set per band
* from a .noise run at the operating point: inoise is the noise at the
* differential output referred to one side's current source, so each of
* two independent sources carries inoise^2/2, and a sample held for ts
* has a one-sided density of 2 sigma^2 ts. Hence
* sigma = inoise / sqrt(4 ts), with ts = 5 ps (flat within 2 % to f0).

Inp     0       tp      dc 0    ac 0    trrandom(2 5p 0 1u 0)
Inn     0       tn      dc 0    ac 0    trrandom(2 5p 0 1u 0)

* 1 A differential or 1 A common-mode, selected by acmag
Iacd    tn      tp      dc 0    ac 1
Iacp    0       tp      dc 0    ac 0
Iacn    0       tn      dc 0    ac 0

.control
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set cmbands = ( 0 7 15 )

* ------------------------------------------------------------------ results
* Windows of 2 ns follow the start-up and each vtune step. The first
* opens at 14 ns, because the lowest bands at the slow corner take some
* 12 ns to settle from rest.
setplot const
compose window_start values 14.0e-9 17.0e-9 20.0e-9
compose window_stop values 16.0e-9 19.0e-9 22.0e-9
* The run ends half a noise sample after the last window. Ending on the
* 5 ps grid of the noise samples stopped the slow corner with 'timestep
* too small' at the stop time.
let tstop = 22.0025e-9
let f_vtune = vector(48)*0
let amp_vtune = vector(48)*0
let swing_vtune = vector(48)*0
let t90_band = vector(16)*0
let margin_band = vector(16)*0
let sigma_band = vector(16)*0
let vce_band = vector(16)*0
let lv_band = vector(16)*0
let cm_min = 1e9
let missing = 0

op
let vlogic = v(vdd)
setplot const
let vlogic = op1.vlogic
destroy op1

* ------------------------------------------------------------------ small signal
* The small-signal runs come first for every band, because an operating
* point that starts from the end of an oscillating transient may not
* converge.
foreach code $bands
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

  * Start-up margin is the core's negative conductance over the tank's
  * loss, both differential and from .ac at the oscillation frequency
  * with vtune at 0.1 V. The loss run turns the core off at its
  * reference and biases the loads from Ivbn.
  ac lin 281 9g 16g
  set acplot = $curplot
  let ydiff = 1/(v(tp)-v(tn))
  let gdiff = real(ydiff)
  let bdiff = imag(ydiff)
  let f0 = -1
  meas ac f0 when bdiff=0 cross=1
  meas ac g_on find gdiff at=f0

  alter iref dc = 0
  alter ivbn dc = 100u
  ac lin 281 9g 16g
  set lossplot = $curplot
  let gdiff = real(1/(v(tp)-v(tn)))
  let f0 = {$acplot}.f0
  meas ac g_off find gdiff at=$&f0
  let margin = (g_off - {$acplot}.g_on)/g_off
  let r_side = 0.5/g_off
  alter iref dc = 100u
  alter ivbn dc = 0

  * net real part of the admittance into both collectors together
  foreach cmcode $cmbands
    if $code = $cmcode
      alter @iacd[acmag] = 0
      alter @iacp[acmag] = 0.5
      alter @iacn[acmag] = 0.5
      ac dec 40 5g 40g
      set cmplot = $curplot
      let gcm = real(1/v(tp))*1e3
      meas ac gcm_min min gcm
      echo "cm_conductance_ms_band$code = $&gcm_min"
      setplot const
      let gcm_band = {$cmplot}.gcm_min
      if gcm_band < cm_min
        let cm_min = gcm_band
      end
      alter @iacd[acmag] = 1
      alter @iacp[acmag] = 0
      alter @iacn[acmag] = 0
    end
  end

  * start-up noise, sized at the oscillation frequency
  setplot const
  let noise_from = {$acplot}.f0
  let noise_to = noise_from*1.001
  noise v(tp,tn) inp lin 2 $&noise_from $&noise_to
  setplot previous
  set noiseplot = $curplot

  setplot const
  let margin_band[index] = {$lossplot}.margin
  let sigma_band[index] = {$noiseplot}.inoise_spectrum[0]/sqrt(4*5e-12)
  let r = {$lossplot}.r_side
  let m = margin_band[index]
  let sigma_ua = sigma_band[index]*1e6
  echo "margin_band$code = $&m"
  echo "tank_r_ohm_band$code = $&r"
  echo "noise_sigma_ua_band$code = $&sigma_ua"
end

* ------------------------------------------------------------------ transient
* Each transient is measured and probed at once, and then every plot
* but const is destroyed, so that only one plot of saved nodes is alive.
* With all sixteen kept, ngspice-45 lost saved vectors in the later
* plots, and destroying the transient alone crashed it at slow. The probe measures
* are included between two control sections rather than sourced,
* because sourcing loads a circuit of its own and corrupted ngspice's
* vector names within a few bands.
foreach code $bands
  setplot const
  let index = $code
  let level3 = vlogic*floor(index/8)
  let level2 = vlogic*(floor(index/4) - 2*floor(index/8))
  let level1 = vlogic*(floor(index/2) - 2*floor(index/4))
  let level0 = vlogic*(index - 2*floor(index/2))
  alter @vb3[pwl] = [ 0 0 1n $&level3 ]
  alter @vb2[pwl] = [ 0 0 1n $&level2 ]
  alter @vb1[pwl] = [ 0 0 1n $&level1 ]
  alter @vb0[pwl] = [ 0 0 1n $&level0 ]
  let sigma = sigma_band[index]
  alter @inp[trrandom] = [ 2 5p 0 $&sigma 0 ]
  alter @inn[trrandom] = [ 2 5p 0 $&sigma 0 ]

  tran 2p $&tstop 0 2p
  set tranplot = $curplot
  let vdiff = v(tp)-v(tn)
  let vout = v(outp)-v(outn)
  setplot const
  let step = 0
  while step < 3
    setplot const
    let slot = 3*index + step
    let from = window_start[step]
    let to = window_stop[step]
    setplot $tranplot
    let t_first = -1
    let t_last = -1
    meas tran t_first when vdiff=0 rise=1 td=$&from
    meas tran t_last when vdiff=0 rise=21 td=$&from
    meas tran tp_hi max v(tp) from=$&from to=$&to
    meas tran tp_lo min v(tp) from=$&from to=$&to
    meas tran tn_hi max v(tn) from=$&from to=$&to
    meas tran tn_lo min v(tn) from=$&from to=$&to
    meas tran out_hi max vout from=$&from to=$&to
    meas tran out_lo min vout from=$&from to=$&to
    let frequency = 0
    if t_first > 0
      if t_last > t_first
        if t_last < to
          let frequency = 20/(t_last - t_first)
        end
      end
    end
    let amplitude = (tp_hi - tp_lo + tn_hi - tn_lo)/4
    let swing = (out_hi - out_lo)*1e3
    setplot const
    let f_vtune[slot] = {$tranplot}.frequency/1e9
    if f_vtune[slot] = 0
      let missing = missing + 1
    end
    let amp_vtune[slot] = {$tranplot}.amplitude
    let swing_vtune[slot] = {$tranplot}.swing
    let step = step + 1
  end

  * start-up to 90 % of the first settled peak
  setplot const
  let dpeak = 1.8*amp_vtune[3*index]
  setplot $tranplot
  let t90 = -1
  meas tran t90 when vdiff=$&dpeak rise=1
  setplot const
  let t90_band[index] = {$tranplot}.t90*1e9
  * A band that settles under 0.1 V, a quarter of the amplitude window's
  * floor, has not started: its noise alone crosses 90 % of so small a
  * peak at once, so its start-up time counts as not found.
  if amp_vtune[3*index] < 0.1
    let t90_band[index] = -1
  end

  * stress probes
  setplot $tranplot
.endc
.include $ROOT/build/probes/tune.meas
.control
  setplot const
  let vce_band[index] = {$tranplot}.vce_peak_v
  let lv_band[index] = {$tranplot}.lv_peak_v
  destroy all

  let f1 = f_vtune[3*index]
  let f2 = f_vtune[3*index + 1]
  let f3 = f_vtune[3*index + 2]
  let a1 = amp_vtune[3*index]
  let a2 = amp_vtune[3*index + 1]
  let a3 = amp_vtune[3*index + 2]
  let s1 = swing_vtune[3*index]
  let t90 = t90_band[index]
  let vce = vce_band[index]
  let lv = lv_band[index]
  echo "f_low_ghz_band$code = $&f1"
  echo "f_mid_ghz_band$code = $&f2"
  echo "f_high_ghz_band$code = $&f3"
  echo "amp_low_v_band$code = $&a1"
  echo "amp_mid_v_band$code = $&a2"
  echo "amp_high_v_band$code = $&a3"
  echo "swing_low_mvpp_band$code = $&s1"
  echo "t90_ns_band$code = $&t90"
  echo "vce_peak_v_band$code = $&vce"
  echo "lv_peak_v_band$code = $&lv"
  echo "vce_worst_band$code: $vce_worst"
  echo "lv_worst_band$code: $lv_worst"
end

* ------------------------------------------------------------------ summary
setplot const
let f_low_ghz = f_vtune[0]
let f_high_ghz = f_vtune[47]
let amp_min_v = vecmin(amp_vtune)
let amp_max_v = vecmax(amp_vtune)
let swing_min_mvpp = vecmin(swing_vtune)
let margin_min = vecmin(margin_band)
let vce_peak_v = vecmax(vce_band)
let lv_peak_v = vecmax(lv_band)
let cm_conductance_ms = cm_min

* A band whose start-up time was not found, or that did not start, reads
* as 1000 ns.
let t90_max_ns = vecmax(t90_band)
if vecmin(t90_band) <= 0
  echo "tune: a band without a start-up time"
  let t90_max_ns = 1000
end

* Overlap of band k's top with band k+1's bottom, as a share of the
* smaller fine-tune span. A negative value is a gap. Frequency must
* rise with vtune and with the band code.
let overlap_min_pct = 1e9
let order_errors = 0
let k = 0
while k < 16
  if f_vtune[3*k + 1] <= f_vtune[3*k]
    let order_errors = order_errors + 1
  end
  if f_vtune[3*k + 2] <= f_vtune[3*k + 1]
    let order_errors = order_errors + 1
  end
  if k < 15
    let span_lower = f_vtune[3*k + 2] - f_vtune[3*k]
    let span_upper = f_vtune[3*k + 5] - f_vtune[3*k + 3]
    let span = span_lower
    if span_upper < span_lower
      let span = span_upper
    end
    if f_vtune[3*k + 3] <= f_vtune[3*k]
      let order_errors = order_errors + 1
    end
    let overlap = 100*(f_vtune[3*k + 2] - f_vtune[3*k + 3])/span
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
  end
  let k = k + 1
end

* A window without 20 settled cycles, or a frequency out of order,
* leaves no valid overlap.
if missing > 0
  echo "tune: $&missing windows without 20 settled cycles"
  let overlap_min_pct = -100
end
if order_errors > 0
  echo "tune: $&order_errors frequencies out of order"
  let overlap_min_pct = -100
end

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "swing_min_mvpp = $&swing_min_mvpp"
echo "cm_conductance_ms = $&cm_conductance_ms"
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
echo "amp_min_v = $&amp_min_v"
echo "amp_max_v = $&amp_max_v"
echo "margin_min = $&margin_min"
echo "t90_max_ns = $&t90_max_ns"
.endc
.end
