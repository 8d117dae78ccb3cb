* tune: every band from rest, vtune at mid, vdd_logic - 0.1 V and 0.1 V
* ------------------------------------------------------------------
* tune.sp  coarse and fine tuning testbench
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice
.include $ROOT/benches/tune_dut.spice
.include $ROOT/benches/supply_feed.spice
.include $ROOT/build/probes/tune.save

* A 0.9 ps step holds the frequency within 0.05 % of a run at half the
* step up to the top of the range (the step bench). KLU took a quarter
* off a transient (band 15, typical corner, 9.1 against 12.0 CPU-s for
* 6 ns) with the same waveforms to 1e-8 V, so the transients use it. The
* small-signal runs stay on Sparse: ngspice runs no noise analysis with
* KLU, and at fast process, 85 C and low supplies the tank-loss operating
* points of bands 4 and 7 failed with it and converged on Sparse.
.options method=trap reltol=1e-4
.save v(tp) v(tn) v(outp) v(outn) v(vdd) v(vcc)
+ v(xdut.xosc.ep) v(xdut.xosc.en) v(xdut.xosc.xtail.tep) v(xdut.xosc.xtail.ten)
+ inoise_spectrum onoise_spectrum inoise_total onoise_total

* ------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------

Xdut    tp tn outp outn vcc vdd 0 iref vtune vhold band3 band2 band1 band0 vbn  tune_dut

* 100 ohm differential receiver
Rload   outp    outn    100

* ------------------------------------------------------------------
* supplies, reference and controls
* ------------------------------------------------------------------
* Every source ramps from 0 in 1 ns, vcc and vdd through the package
* and board feed. The dc values serve the operating point of the
* small-signal runs. The band levels are set per band.

Vcc     vccs    0       dc {vdd}        pwl(0 0 1n {vdd})
Xfcc    vccs    vcc                     supply_feed
Vdd     vdds    0       dc {vdd_logic}  pwl(0 0 1n {vdd_logic})
Xfdd    vdds    vdd                     supply_feed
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

* vtune steps are set per band once the tank has settled
Vtn     vtunes  0       dc 0.1  pwl(0 0 1n 0.1)
Rtn     vtunes  vtune   1k

* ------------------------------------------------------------------
* start-up noise and small-signal probes
* ------------------------------------------------------------------
* Independent seeded noise on each side, a piecewise-linear current
* through seeded Gaussian samples that the control section draws per
* band. The deviation is set from a .noise run at the operating point:
* inoise is the noise at the differential output referred to one side's
* current source, so each of two independent sources carries inoise^2/2.
* Samples ts apart, joined linearly, have a one-sided density of
* 2 sigma^2 ts sinc^4(f ts), hence sigma = inoise / (sqrt(4 ts)
* sinc^2(f0 ts)). Samples of 20 ps keep 0.54 to 0.72 of the density at
* 11 to 15 GHz, which the deviation makes up, with a quarter of the
* breakpoints of 5 ps samples. The noise ends once the tank has grown
* past 10 mV, so that the rest of the run carries no breakpoints.

Inp     0       tp      dc 0    ac 0    pwl(0 0 1n 0)
Inn     0       tn      dc 0    ac 0    pwl(0 0 1n 0)

* 1 A differential or 1 A common-mode, selected by acmag
Iacd    tn      tp      dc 0    ac 1
Iacp    0       tp      dc 0    ac 0
Iacn    0       tn      dc 0    ac 0

.control
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set cmbands = ( 0 7 15 )

* ------------------------------------------------------------------ results
setplot const
let noise_step = 20e-12
let f_vtune = vector(48)*0
let amp_vtune = vector(48)*0
let swing_vtune = vector(48)*0
let t90_band = vector(16)*0
let margin_band = vector(16)*0
let sigma_band = vector(16)*0
let vce_band = vector(16)*0
let lv_band = vector(16)*0
let tail_band = vector(16)*0
let settled_band = vector(16)*0
let cm_min = 1e9
let missing = 0

op
let vlogic = v(vdd)
setplot const
let vlogic = op1.vlogic
destroy op1
let vmid = vlogic/2
let vhigh = vlogic - 0.1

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
  let hold = pi*noise_from*noise_step
  let margin_band[index] = {$lossplot}.margin
  let sigma_band[index] = {$noiseplot}.inoise_spectrum[0]/sqrt(4*noise_step)/(sin(hold)/hold)^2
  let r = {$lossplot}.r_side
  let m = margin_band[index]
  let sigma_ua = sigma_band[index]*1e6
  echo "margin_band$code = $&m"
  echo "tank_r_ohm_band$code = $&r"
  echo "noise_sigma_ua_band$code = $&sigma_ua"
  destroy all
end

* ------------------------------------------------------------------ transient
* Each band starts from rest at mid vtune, which the varactor's gate
* bias reaches during the start-up. The run pauses every 0.5 ns from
* 4 ns, and once the tank amplitude has moved by less than 0.5 % over
* the last 0.5 ns it reads 20 cycles at mid, steps to vdd_logic - 0.1 V
* in 0.2 ns, waits 0.6 ns for the gate bias to settle, reads again, and
* steps down to 0.1 V, where it waits 1.6 ns. Each window lasts 21.2
* periods at mid (22 at 0.1 V), which holds 21 rising crossings. The
* step up from 0.1 V kicks the gate bias through the varactor's C-V
* step, which then recovers over some 3 ns (band 15, typical corner,
* one-band tune decks at trap 1 ps, 2026-12-24), so that order is
* avoided. Each window must show the same frequency within 0.02 % and
* the same amplitude within 1 % in its two halves, or it gives no
* frequency. A band whose amplitude has not settled by 24 ns, 4 ns past
* the start-up row's limit, has not started.
*
* Each transient is measured and probed at once, and then every plot
* but const is destroyed, so that only one plot of saved nodes is alive.
* With all sixteen kept, ngspice-45 lost saved vectors in the later
* plots. The probe measures are included between two control sections
* rather than sourced, because sourcing loads a circuit of its own and
* corrupted ngspice's vector names within a few bands. A reset ends the
* paused transient before the next band.
compose window_slot values 1 2 0
compose window_cycles values 21.2 21.2 22
compose window_settle values 0 0.8e-9 1.8e-9
option klu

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
  alter @vtn[pwl] = [ 0 0 1n $&vmid ]

  * noise samples to 24 ns, times at the even and values at the odd
  * places of each source's list
  let corner = vector(2402)
  let odd = corner - 2*floor(corner/2)
  let noise_p = odd*sgauss(corner)*sigma_band[index] + (1 - odd)*floor(corner/2)*noise_step
  let noise_n = odd*sgauss(corner)*sigma_band[index] + (1 - odd)*floor(corner/2)*noise_step
  alter @inp[pwl] = noise_p
  alter @inn[pwl] = noise_n

  * start-up until the amplitude has settled
  let check = 4e-9
  let t_settled = -1
  let amp_before = 1e-9
  let calm = 0
  let noise_on = 1
  stop when time > $&check
  tran 0.9p 40n 0 0.9p
  set tranplot = $curplot
  while check < 24e-9
    setplot $tranplot
    let vdiff = v(tp)-v(tn)
    let block = check - 0.5e-9
    meas tran block_hi max vdiff from=$&block to=$&check
    meas tran block_lo min vdiff from=$&block to=$&check
    let amp_now = (block_hi - block_lo)/4
    setplot const
    let amp_now = {$tranplot}.amp_now

    * Once the tank has passed 10 mV, some thirty times the 0.1 mV rms
    * of its own thermal noise, the noise ends at the next sample.
    if noise_on = 1 & amp_now > 0.01
      let last = 2*floor(check/noise_step) + 3
      let cut_p = noise_p[0,$&last]
      let cut_n = noise_n[0,$&last]
      let cut_p[last] = 0
      let cut_n[last] = 0
      alter @inp[pwl] = cut_p
      alter @inn[pwl] = cut_n
      let noise_on = 0
      echo "tune: band $code noise ends at $&check s, tank at $&amp_now V"
    end

    * Settled once two blocks in a row move by under 0.5 %, so that the
    * flat top of an overshoot is not taken for the settled tank.
    if amp_now > 0.1
      if abs(amp_now/amp_before - 1) < 5e-3
        let calm = calm + 1
      else
        let calm = 0
      end
      if calm >= 2
        let t_settled = check
        break
      end
    end
    let amp_before = amp_now
    let check = check + 0.5e-9
    delete all
    stop when time > $&check
    resume
  end
  delete all

  setplot const
  let window_start = vector(3)*0
  let window_stop = vector(3)*0
  if t_settled > 0
    * windows from the period of the last five cycles
    setplot $tranplot
    let period_from = t_settled - 0.6e-9
    meas tran rise_first when vdiff=0 rise=1 td=$&period_from
    meas tran rise_sixth when vdiff=0 rise=6 td=$&period_from
    let period = (rise_sixth - rise_first)/5
    setplot const
    let period = {$tranplot}.period
    let step = 0
    let edge = t_settled
    while step < 3
      let window_start[step] = edge + window_settle[step]
      let window_stop[step] = window_start[step] + window_cycles[step]*period
      let edge = window_stop[step]
      let step = step + 1
    end
    let up_from = window_stop[0]
    let up_to = up_from + 0.2e-9
    let down_from = window_stop[1]
    let down_to = down_from + 0.2e-9
    let t_end = window_stop[2]
    alter @vtn[pwl] = [ 0 0 1n $&vmid $&up_from $&vmid $&up_to $&vhigh $&down_from $&vhigh $&down_to 0.1 ]
    stop when time > $&t_end
    resume
    delete all
  else
    echo "tune: band $code did not settle by 24 ns"
    let t_end = check
  end

  * the three windows
  setplot const
  let tail_min = 1e9
  let step = 0
  while step < 3
    setplot const
    let slot = 3*index + window_slot[step]
    let from = window_start[step]
    let to = window_stop[step]
    setplot $tranplot
    let vdiff = v(tp)-v(tn)
    let vout = v(outp)-v(outn)
    let tail_p = v(xdut.xosc.ep)-v(xdut.xosc.xtail.tep)
    let tail_n = v(xdut.xosc.en)-v(xdut.xosc.xtail.ten)
    let frequency = 0
    let amplitude = 0
    let swing = 0
    let tail = -1
    if to > 0
      let t_first = -1
      let t_middle = -1
      let t_last = -1
      meas tran t_first when vdiff=0 rise=1 td=$&from
      meas tran t_middle when vdiff=0 rise=11 td=$&from
      meas tran t_last when vdiff=0 rise=21 td=$&from
      if t_first > 0 & t_last > t_middle & t_last <= to
        meas tran tp_hi max v(tp) from=$&t_first to=$&t_last
        meas tran tp_lo min v(tp) from=$&t_first to=$&t_last
        meas tran tn_hi max v(tn) from=$&t_first to=$&t_last
        meas tran tn_lo min v(tn) from=$&t_first to=$&t_last
        meas tran first_hi max vdiff from=$&t_first to=$&t_middle
        meas tran first_lo min vdiff from=$&t_first to=$&t_middle
        meas tran second_hi max vdiff from=$&t_middle to=$&t_last
        meas tran second_lo min vdiff from=$&t_middle to=$&t_last
        meas tran out_hi max vout from=$&t_first to=$&t_last
        meas tran out_lo min vout from=$&t_first to=$&t_last
        meas tran tail_p_lo min tail_p from=$&t_first to=$&t_last
        meas tran tail_n_lo min tail_n from=$&t_first to=$&t_last
        let f_first = 10/(t_middle - t_first)
        let f_second = 10/(t_last - t_middle)
        let a_first = first_hi - first_lo
        let a_second = second_hi - second_lo
        let amplitude = (tp_hi - tp_lo + tn_hi - tn_lo)/4
        let swing = (out_hi - out_lo)*1e3
        let tail = tail_p_lo
        if tail_n_lo < tail_p_lo
          let tail = tail_n_lo
        end
        let f_moved = 100*(f_second/f_first - 1)
        let a_moved = 100*(a_second/a_first - 1)
        echo "tune: band $code window $&step halves $&f_moved % apart in frequency, $&a_moved % in amplitude"
        if abs(f_moved) <= 0.02 & abs(a_moved) <= 1
          let frequency = 20/(t_last - t_first)
        else
          echo "tune: band $code window $&step not settled ($&f_first and $&f_second Hz, $&a_first and $&a_second V)"
        end
      end
    end
    setplot const
    let f_vtune[slot] = {$tranplot}.frequency/1e9
    if f_vtune[slot] = 0
      let missing = missing + 1
    end
    let amp_vtune[slot] = {$tranplot}.amplitude
    let swing_vtune[slot] = {$tranplot}.swing
    let tail_window = {$tranplot}.tail
    if tail_window < tail_min
      let tail_min = tail_window
    end
    let step = step + 1
  end
  let tail_band[index] = tail_min
  let settled_band[index] = t_settled*1e9

  * start-up to 90 % of the settled peak at mid vtune
  setplot const
  let dpeak = 1.8*amp_vtune[3*index + 1]
  setplot $tranplot
  let t90 = -1
  meas tran t90 when vdiff=$&dpeak rise=1
  setplot const
  let t90_band[index] = {$tranplot}.t90*1e9
  * A band that settles under 0.1 V, a quarter of the amplitude window's
  * floor, has not started: its noise alone crosses 90 % of so small a
  * peak at once, so its start-up time counts as not found.
  if amp_vtune[3*index + 1] < 0.1
    let t90_band[index] = -1
  end

  * stress probes, npn13G2 over the windows and their steps, sg13_lv
  * over the whole run
  setplot $tranplot
  let probe_from = t_settled
  let probe_to = t_end
  if t_settled < 0
    let probe_from = 1e-12
  end
.endc
.include $ROOT/build/probes/tune.meas
.control
  setplot const
  let vce_band[index] = {$tranplot}.vce_peak_v
  let lv_band[index] = {$tranplot}.lv_peak_v
  destroy all
  reset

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
  let tail = tail_band[index]
  let settle = settled_band[index]
  echo "f_low_ghz_band$code = $&f1"
  echo "f_mid_ghz_band$code = $&f2"
  echo "f_high_ghz_band$code = $&f3"
  echo "amp_low_v_band$code = $&a1"
  echo "amp_mid_v_band$code = $&a2"
  echo "amp_high_v_band$code = $&a3"
  echo "swing_low_mvpp_band$code = $&s1"
  echo "t90_ns_band$code = $&t90"
  echo "settled_ns_band$code = $&settle"
  echo "vce_peak_v_band$code = $&vce"
  echo "lv_peak_v_band$code = $&lv"
  echo "tail_vce_min_v_band$code = $&tail"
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
let tail_vce_min_v = vecmin(tail_band)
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
* leaves no valid overlap and no coverage.
if missing > 0
  echo "tune: $&missing windows without 20 settled cycles"
  let overlap_min_pct = -100
  let f_low_ghz = 1000
  let f_high_ghz = 0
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
echo "tail_vce_min_v = $&tail_vce_min_v"
echo "amp_min_v = $&amp_min_v"
echo "amp_max_v = $&amp_max_v"
echo "margin_min = $&margin_min"
echo "t90_max_ns = $&t90_max_ns"
.endc
.end
