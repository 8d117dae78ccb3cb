.. ------------------------------------------------------------------
.. design_review.rst  plan review findings and where they stand
.. ------------------------------------------------------------------

=====================
sacvco design review
=====================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through
it by hand, and a second reading of the plan later added three cases. Each
finding below changed the plan. No limit of the specification was eased.
Severity is blocker (a binding row fails as planned), major (a row fails or
passes falsely in a case that the plan allows) or minor.

The table gives each finding with the run or test that covers it and where
it stands now, from the CI run of 2026-12-24 on commit ded0537 (`.ci/run` on
a clean clone with an empty HOME, pinned to two cores), with the core, bank
and varactor simulated from their extracted layouts, at trap with a 0.9 ps
maximum step and fed through the supply model. "Listed" means that the row is on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - A tail of 2.5 mA a side gives a core amplitude near 1.4 V, which
       saturates the core and takes Vce past 1.5 V at the fast corner.
     - blocker
     - About 1.0 mA a side, a second tail leg switched by band3 where one
       current leaves the amplitude window.
     - tune prints the amplitude of every band, rows amplitude_low and
       amplitude_high. Unmet, 0.346 V at the slow corner to 0.543 V at the
       fast corner, listed. The tail now steps with band3 and band2 (finding
       16).
   * - 2
     - A base bias from base current alone moves the base drop from 0.14 V
       to 0.44 V over the corners and settles in 15 to 250 ns.
     - blocker
     - Bases on one node held by about 100 uA through rppd with a replica
       npn13G2, MIM bypass to vcc.
     - startup prints base_settle_ns (row base_settling, 5 ns) and t90_ns.
       Met, 1.41 to 1.53 ns.
   * - 3
     - With Cf2 to ground each half is also a Colpitts oscillator in common
       mode, resonating near twice the carrier with a loop gain above 1.
     - blocker
     - About 8 ohm of rppd from the coil's center tap to vcc with no
       capacitor on the tap, and independent start-up noise on each side.
     - tune's .ac common-mode conductance, 5 to 40 GHz, bands 0, 7 and 15
       (row common_mode), through the supply feed and the decoupling
       (finding 23). Met, 51.6 mS or more.
   * - 4
     - The MIM corners move the whole range by about 5 %, so band 0 lands
       above 12.4 GHz at the fast corner.
     - blocker
     - Range of 11.7 to 14.3 GHz or wider at the typical corner.
     - tune at the three corners (rows coverage_low, coverage_high).
       Met, band 0 reaches 12.259 GHz at the fast corner and band 15
       13.916 GHz at the slow corner.
   * - 5
     - At the slow corner the bank step grows against the varactor span and
       the charge pump reaches only 0.98 V, leaving about 1 % overlap.
     - blocker
     - Step over span 0.55 or less at the typical corner, coverage and
       overlap judged over vtune 0.1 V to vdd - 0.1 V.
     - tune at the slow corner (row band_overlap). Met, 38.7 %.
   * - 6
     - Core Vce peaks where Vbe does, which is the cold corner, and the
       buffer's off side reaches 1.7 V there, while the locked row is judged
       at the fast corner only.
     - major
     - Replica bias, amplitude 0.45 V or less cold, shared load resistor in
       the buffer.
     - rows vce_peak_oscillator and vce_peak_whole at every corner, and
       vce_peak_cold_high (finding 17). Met, 1.402 V in tune and 1.366 V
       in the whole circuit at the fast corner, 1.472 V cold at high
       supply.
   * - 7
     - A count error measured as a signed difference passes a stuck counter,
       and bridge latency gives a false count of one.
     - major
     - Absolute difference, enable driven directly, counter read after its
       measured latency.
     - tcltest of the count-error measurement on synthetic waveforms.
       Met, count_advance 0 at the three corners. The measurement's tests
       pass.
   * - 8
     - The fifth calibration window counts the wrong code when bit 0 is
       rejected, and a result of 15 wraps to 0.
     - major
     - Every count stored with its code, the fifth window counts the code
       without a count, none at 15, ties to the lower code.
     - logic bench cases with the typical and fast tables (row
       logic_bench). Met, no failure. A bit-by-bit search has always
       counted C + 1 unless C = 15, and C unless C = 0, so the fifth window
       runs only at C = 0, where it counts band 0. The bench derives the
       windows it expects on its own and checks the codes visited.
   * - 9
     - The 1 ns supply ramp lifts an AC-coupled sg13_lv node with a slow
       bias path past 1.32 V.
     - major
     - Bias time constant of every AC-coupled sg13_lv node 0.15 ns or less.
     - startup prints lv_peak_v over the whole run (row lv_peak_whole).
       Unmet at the fast corner (1.325 V), listed. The bank switch nodes
       have a time constant of about 0.25 ns, above the 0.15 ns of the fix.
   * - 10
     - A band that cannot start from rest still sustains a preset
       amplitude, so a bench that starts from an amplitude passes it.
     - major
     - Every oscillator run starts from rest with seeded noise, series
       feedback capacitance of at least 0.12 pF.
     - tune from rest in every band, rows startup_margin and
       startup_time_bands. Every band starts from rest at the three
       corners (worst noise-driven t90 9.4 ns, band 0 at the slow
       corner). The margin is 1.297 at the slow corner (1.430 typical,
       1.498 fast), unmet and listed.
   * - 11
     - The phase-noise estimator with 26 nodes and 32 separate runs takes
       about 104 CPU-minutes a corner, past the run limit.
     - major
     - Injections in sequence in one transient per node, only the nodes
       that carry 95 % of the noise, one half, minutes = 60.
     - tcltest of the sequential ISF on a synthetic sinusoid, each bench
       timed (bench times). 6.2 to 7.0 min a corner in the two-core CI
       run, with the pushing run, under the 12 CPU-min a corner of the
       plan's section 16 (finding 30).
   * - 12
     - No vtune level is set for calibration. With vtune resting at 0.1 V
       the search can pick a band whose fine-tune range starts above the
       target, so the loop never locks.
     - major
     - vtune held at vdd/2 while busy is high, and the chosen band must
       reach each target with vtune between 0.1 V and vdd - 0.1 V.
     - model bench, which holds vtune at the hold level while busy is high
       (vhold since finding 32) and counts the targets that the chosen
       band cannot reach over vtune 0.1 V to vdd - 0.1 V (project row
       model_unreached). Met, none at the three corners, and none of the
       121 grid targets of finding 31.
   * - 13
     - The converter's input follows vcc while its supply follows vdd. No
       corner moves them apart, and at vcc 2.75 V with vdd 1.08 V the
       divider output stops and calibration ends at band 15.
     - major
     - Converter pair widened and its loads resized, so that it switches with
       an input common mode of 0.70 to 0.87 V on either logic supply.
     - rows prescaler_supply_split_high and prescaler_supply_split_low,
       -20 and 85 C. Met, 64.009 to 64.017 at both splits, cold and hot.
   * - 14
     - The sg13_lv stress was reported by one run in an unnamed band. In a
       band with the switches off, a switch node biased at vdd peaks past
       1.32 V at the fast corner.
     - major
     - Bank switch nodes biased at half the logic supply, tune reports
       lv_peak_v over every band and vtune step, startup names its band and
       vtune.
     - rows lv_peak_tuning and lv_peak_whole. Met at the typical and slow
       corners. 1.3265 V at the fast corner on a bank driver, unmet and
       listed (finding 18).

2 Review of the first circuit
=============================

The whole circuit as first-cut schematics was reviewed after it landed, by
reading its netlists, benches and the waveforms and logs of a full CI run.
Each finding below is a case that the benches of that circuit did not show
or showed too kindly. Each fix was run as recorded in the design failures. The status is that
of the CI run of section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 15
     - Coverage top with 0.7 % of margin (13.694 GHz at the slow corner on
       the schematic), while drawing the bank's buses adds some 10 fF a side.
     - blocker
     - Range moved up and measured on the extracted core, bank and varactor.
       The drawn bank first took the range to a ratio of 1.16, and its
       switch contacts were moved to cut the drain-source coupling
       (design failures, "Band range lost to the drawn bank").
     - tune on the extracted netlists at the three corners (rows
       coverage_low, coverage_high). Met, 12.259 GHz at the fast corner and
       13.916 GHz at the slow corner: 141 MHz (1.2 local band steps) and
       316 MHz (1.4 band steps) to spare, at converged frequencies
       (finding 22).
   * - 16
     - Amplitude window missed, 0.377 to 0.582 V, because the amplitude
       follows the tank resistance over the bands and the MIM corners.
     - major
     - Tail current stepped by band3 and band2 with hv MOS legs mirrored from
       a bias line of their own, sized from the measured amplitudes.
     - rows amplitude_low, amplitude_high, startup_margin. Unmet, 0.346 V at
       the slow corner to 0.543 V at the fast corner, after three recorded
       attempts, listed. At one band the tank resistance moves 1.2 to 1.25
       times with the MIM corner, which a current set by the band code cannot
       follow.
   * - 17
     - Core Vce worst cold at high supply, a case that no corner runs.
     - major
     - Project rows at -20 C, 2.75 V and 1.32 V at the typical and fast
       corners, in tune and startup.
     - rows vce_peak_cold_high and vce_peak_cold_high_whole. Met, 1.472 V in
       tune and 1.452 V in the whole circuit, both at the fast corner. In
       the same runs the varactor's sg13_lv stress reaches 1.337 to
       1.345 V and a converter device's 1.326 to 1.330 V, listed
       (crossing-cold_high_varactor, crossing-cold_high_converter). With
       the hold replicas of finding 32 the pair reads 1.311 to 1.320 V
       (signoff sim runs of tune with its probes kept to the varactor,
       circuits of commit 52755d7).
   * - 18
     - Bank drivers over 1.32 V at the fast corner (1.342 V), the tank's
       common-mode ripple reaching them through the switch gates.
     - major
     - A 5 kohm rppd into each switch gate, the gate line divided to 0.985 of
       the logic supply and held by a MIM. The on-state Q is the cap_bank
       row bank_q_min.
     - rows lv_peak_tuning, lv_peak_whole, cap_bank:bank_q_min. The drivers
       see DC, but every lv inverter on the 1.32 V supply sits at the limit,
       1.3265 V at the fast corner, listed. Bank Q 27.2 at the slow corner
       (37.3 typical, 41.9 fast) against 40, listed.
   * - 19
     - The whole-circuit start-up was kicked by some 2 mV of asymmetry in the
       ramp, which a symmetric extracted netlist may lack.
     - major
     - Seeded tank and latch noise in the startup bench, and the worst
       noise-driven t90 over the sixteen bands of tune as a row.
     - rows startup_time and startup_time_bands. Met, 6.20 ns in the whole
       circuit and 9.4 ns over the bands (band 0), both at the slow corner.
       A band that settles under 0.1 V counts as not started (design
       failures, "Start-up time found for a band that never started").
   * - 20
     - The phase-noise bench ran band 9 at every corner, while 13 GHz at mid
       vtune sits in other bands at the slow and fast corners.
     - major
     - The estimator finds the band and vtune nearest 13 GHz at its own
       corner and prints them with its five largest contributors and the
       rppd share.
     - row phase_noise at the three corners. Met, -102.30, -102.19 and
       -102.65 dBc/Hz (estimates, low-frequency term included) at the
       typical, slow and fast corners, in bands 8, 11 and 5. The two core
       transistors' shot noise gives 71 to 81 % of the ISF part and the 85
       rppd resistors 4.3 to 5.5 %. Tests of the search on a
       synthetic oscillator, end to end on an ideal banded oscillator, and of
       the contributor shares.
   * - 21
     - Sources shared by both halves and low-frequency sources are missing
       from the estimate, which reads a differential .noise at the carrier.
     - major
     - Pushing figures and a frequency-modulation term in the estimate.
     - pnoise prints the pushing of the tail current, vtune, vcc and vdd
       and of the shared bias nodes, and adds their frequency-modulation
       term to the estimate on a line of its own. Tested with a known
       sensitivity and density (tcltest). The tail reference's term is
       9.6 dB under the total at the fast corner, where the tail current
       pushes most (33 MHz/mA), and 35 dB under at the typical corner;
       filtering it would gain 0.5 dB at the fast corner, so it is not
       filtered. The logic supply
       pushed 0.58 of the vtune gain through the varactor's gate bias,
       which now comes from vcc (design failures, "Varactor gate bias
       pushed by the logic supply").

3 Review of the built specification
===================================

The specification as built, with the core, bank and varactor drawn, was
reviewed after it landed: a clean-clone CI run, its run folders and
waveforms, the netlists, benches, layout scripts, model and logic, and
calibration targets of the review's own choosing through the model and
logic. The findings are numbered 22 to 31 here; the review numbers them
19 to 28 in the same order. Each fix is recorded in the design failures,
sections 6 to 8. The status is that of the CI run of 2026-12-24 on commit ded0537, pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME), unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 22
     - Frequencies read 0.6 to 1.1 % low: tune, osc1, the model bench and
       the crossings ran gear at 2 ps, whose numerical dispersion lowers a
       frequency as its square.
     - blocker
     - Trap at a 0.9 ps maximum step in tune, osc1, step and the model
       bench (KLU for their transients), trap at 1 ps in pnoise, whose
       band search reads a frequency at 1 ps; startup keeps 1 ps, as it
       reads only a ratio of two periods of one run (design failures,
       "Trap at 1 ps not converged at the top of the range").
     - Project row step_convergence on the step bench, band 15 at
       vdd_logic - 0.1 V, the highest frequency. Met: halving the step moves the frequency by 0.0425 % at the typical corner, 0.0388 % at the slow corner and 0.0458 % at the fast corner (15.0229 against 15.0298 GHz). Every frequency
       row, the model table and the crossings were rerun at the new step.
       Coverage keeps 141 MHz at the fast corner's low end (12.259 GHz, 1.2 local band steps) and 316 MHz at the slow corner's high end (13.916 GHz, 1.4 band steps), both more than half a band step, so the range was not re-centred.
   * - 23
     - The tank's centre tap, the base bypass and the bias return to vcc
       and the macro held no decoupling; the benches held vcc with an
       ideal source, so a common mode pulled down by supply inductance
       would not show.
     - blocker
     - The block decap (circuit/decap.spice): rppd in series with
       cap_cmim, 20 ohm and 81 pF on vcc in three branches at the tap
       feed, the bias and the base bypass, 50 ohm and 54 pF on vdd at the
       bank drivers and 100 ohm and 27 pF at the converter, sized in its
       comments from the supply-loop resonances. Every bench that runs
       the oscillator feeds vcc and vdd through 1 nH and 0.5 ohm (design
       failures, "Supply ramp through the package feed").
     - common_mode in tune, 5 to 40 GHz, through the feed and the
       decoupling. Met, 51.6 mS at the slow corner, 53.5 mS typical and 55.7 mS fast. With the feed and no decoupling (a copy by hand)
       the common mode resonates near 3.5 GHz, below the row's range,
       at +30 mS (design failures, "Common mode with the supply
       inductance").
   * - 24
     - tune read mid and high vtune 0.8 ns after each step while the
       varactor gate bias recovers over some 3 ns.
     - minor
     - tune starts each band at mid vtune, steps up and then down, and
       gives no frequency for a window whose halves differ by more than
       0.02 % or whose amplitudes differ by more than 1 % (design
       failures, "Mid-vtune window read before the varactor bias
       settled").
     - tune. In the CI run the halves differed by at most 0.010 % in
       frequency and 0.48 % in amplitude, and no window was refused.
   * - 25
     - startup's start-up time had no did-not-start guard.
     - major
     - A tank under 0.1 V a side reads as not started and gives 1000 ns
       (design failures, "Start-up time of a tank that never starts").
     - Shown once on a copy with the core's tail legs removed (typical
       corner, startup deck of commit 1832d5d): a 1.26 mV differential
       peak, t90 0.240 ns by the bare measure, 1000 ns with the guard.
       Row startup_time: met, 6.20 ns at the slow corner (5.53 ns typical, 5.07 ns fast).
   * - 26
     - osc1 counted its 6 fF of wiring twice (20 fF a side).
     - minor
     - 14 fF a side, the buffer and prescaler inputs and the wiring once.
     - Rows one_band_amplitude_low and one_band_amplitude_high. 0.462, 0.402 and 0.510 V at the typical, slow and fast corners, at 12.817, 12.343 and 13.357 GHz; one_band_amplitude_high is unmet at the fast corner and listed, as the amplitude window of finding 16.
   * - 27
     - The prescaler ran only at 14.3 GHz, below the converged top of the
       range and above its bottom.
     - major
     - Project rows at 15.3 GHz with 0.40 V of drive at the fast corner
       and at 11.0 GHz with 0.32 V at the slow corner, beyond the range's
       converged ends (15.02 GHz in band 15 at fast and -20 C, 11.24 GHz
       in band 0 at slow) with each corner's smallest swing less some
       margin.
     - Rows prescaler_highest_frequency and prescaler_lowest_frequency.
       Met, 64.0245 at 15.3 GHz (fast) and 64.0154 at 11.0 GHz (slow).
   * - 28
     - No probe read the tail's smallest Vce (about 0.34 V at slow by
       hand, against the budget of 0.35 V).
     - minor
     - A probe on the tail legs' Vce over tune's settled windows.
     - Row tail_vce. Met, 0.472 V at the slow corner (0.772 V typical, 1.087 V fast). The supply ramp is covered by the
       Vce rows from time 0 (finding 33).
   * - 29
     - The datasheet gave the bank 16 unit cells (the layout has 15 and 2
       dummies), and the README no longer opened with its table of
       results; `make sim` printed nothing for 17 min.
     - minor
     - The count corrected; the README opens with what the IP is, its
       block diagram and its results, each naming its run; `make sim`
       runs one typical startup run and says so at its start.
     - Reading. `make sim` took 5 min 56 s on a fresh clone with an empty HOME, the build included (2026-12-25, tree of commit ded0537); its first line says that it runs the whole circuit once at the typical corner, about 5 CPU-min.
   * - 30
     - CI took 330 to 410 CPU-minutes, pnoise timed out at every corner,
       and the bank fault's build failed in the kit's PCell library,
       which writes every preprocessed module to one shared temporary
       path.
     - blocker
     - A fresh TMPDIR under the build folder for every layout run (design
       failures, "Bank fault's build failed inside the kit's PCell
       library"); pnoise at trap 1 ps with start-up noise for 5 ns only
       and a short reference run; tune and startup with settled windows
       and an earlier count window; prescaler samples two output periods
       after settling (design failures, sections 7 and 8).
     - The two-core CI run: 85 min 56 s of wall time and 158.1 CPU-minutes in all, under 100 minutes and near the plan's 170. tune is over its budget, 52 CPU-minutes against 40 (bench times). Every row, corner and fault ran; the three faults were caught in 876 s, the bank fault's build among them.
   * - 31
     - The calibration held vtune at vdd/2, about which the slow corner's
       tuning curve is lopsided, so a target just above a tie could end
       beyond the lower band's vtune range.
     - major
     - vtune held at 0.45 vdd_logic while busy is high, which followed the
       varactor's gate bias at the corners (design failures, "A target
       near a tie could end in a band that cannot reach it"); now vhold,
       finding 32.
     - Project rows model_grid_calibration and model_grid_unreached over
       121 targets every 10 MHz from 12.4 to 13.6 GHz. Met: the worst error is 0.516, 0.518 and 0.538 local band steps at the typical, slow and fast corners, and no target is out of reach. At the hold level a band reaches 29 to 88 MHz past a tie upward and 28 to 64 MHz downward. The locked row over eight targets gives 0.463, 0.531 and 0.488 steps.
   * - 32
     - With the supplies apart, the hold at 0.45 vdd left targets out of vtune reach.
     - major
     - vtune held at vhold, from replicas of the varactor pair.
     - Split reach rows: met, 0 of 121 (CI run of 52755d7).
   * - 33
     - Reference through 0.2 pF or 10 ns late: tail off, emitters followed vcc; 2.58 V on the mirror.
     - blocker
     - Reference detector (base clamp, emitter bleed, mirror cascode); start-up kick on the reference node.
     - Met: 1.440 V, 1.432 V late (CI run of d042747).
   * - 34
     - The datasheet implied Magic's per-finger netlist; the benches merge bank and varactor fingers, which the kit's model gives less fringe capacitance.
     - minor
     - Datasheet sections 4 and 10 name the merged netlist; equivalence claim withdrawn.
     - Documents only.
