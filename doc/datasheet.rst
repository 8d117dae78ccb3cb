.. ------------------------------------------------------------------
.. datasheet.rst  sacvco 13 GHz LC VCO macro datasheet
.. ------------------------------------------------------------------

=================================
sacvco 13 GHz LC VCO, IHP SG13G2
=================================

1 Description
=============

sacvco is a 13 GHz LC VCO hard macro on IHP SG13G2 for the clock multiplier
of an optical-link transceiver. A balanced Colpitts core of two npn13G2
halves in antiphase drives a center-tapped tank coil, with cap_cmim
feedback from each collector to its emitter and from each emitter to
ground. A 4-bit binary MIM bank sets the coarse band and an AC-coupled
sg13_lv MOS varactor the fine tune. An emitter-follower buffer drives a
100 ohm differential load. A CML divide-by-64 prescaler and a CML-to-CMOS
converter feed the calibration logic sacvco_cal, which counts prescaler
edges over a window of reference cycles at start-up and selects the band
nearest a target count by a successive-approximation search. The
block decap decouples vcc at the tap feed, the bias and the base bypass
and vdd at the bank drivers and the converter, each branch an rppd in
series with cap_cmim, so that the package feed sees a resistance.
Until the reference current has brought the tail's base line up, a
detector in the bias holds the core safe: it clamps the core's base line
so that the emitters sit near vcc/2, bleeds the emitters, and holds the
gate of a cascode between the bias mirror and its pmos diode two diode
drops above ground. A MIM from vcc to the reference node kicks that
node up during the supply ramp, so that the reference diode conducts
from the end of the ramp. With the reference through 0.2 pF, with the supply
or 10 ns after it, the core, the tail and the mirror then stand under
1.5 V at the fast corner (1.440 V, and 1.432 V with the reference 10 ns
late, startup bench, CI run of commit d042747); the output buffer does
not, at the typical and slow corners
(design failures, section 9; listed).

The core, the bank and the varactor are drawn and every bench simulates
them from their extracted layouts. The tail, bias, buffer, prescaler,
converter and decoupling are schematics with estimated wire loads, the coil is a lumped
model and sacvco_cal is placed and routed by the kit's OpenROAD flow.
Phase noise is an estimate from the impulse sensitivity function and
.noise densities, because ngspice has no periodic noise analysis.

2 Block diagram and ports
=========================

2.1 Block diagram
-----------------

The signal path is shown below.

::

                 vcc --8 ohm-- tank_coil (2 x 0.215 nH, k 0.5, Q 12)
                                   |
     band[3:0] -- cap_bank [drawn] +- tp/tn -- vco_core [drawn] (Q1/Q2, Cf1, Cf2)
     vtune/vhold varactor [drawn] -+               |
                                   |           vco_tail (legs on band3, band2)
                                   |               |
                                   |           bias <- iref
              +--------------------+-------------+
              |                                  |
         out_buffer -- outp/outn         prescaler (/64) -- cml2cmos -- div_out
         (EF + pair)   100 ohm           (EF + 6 CML /2)    (1.2 V)      |
                                                                     sacvco_cal
                                                   clk_ref, target -->  | --> band[3:0]

     decap: vcc 20 ohm + 81 pF (tap feed, bias, base bypass), vdd 50 ohm + 54 pF
            (bank drivers), vdd 100 ohm + 27 pF (converter); rppd + cap_cmim

2.2 Analog macro
----------------

The macro sacvco has the ports below, in SPICE order.

=======================  =========  ===========  =============================================
Port                     Direction  Domain       Function
=======================  =========  ===========  =============================================
vcc                      supply     2.5 V        Analog supply
vdd                      supply     1.2 V        Logic supply, converter and bank drivers
gnd                      ground                  Common ground and substrate
iref                     input                   100 uA reference current pushed in
vtune                    input      0 to vdd     Fine tune, frequency rises with voltage
vhold                    output     analog       Level at which vtune is held while busy
band3 band2 band1 band0  input      1.2 V CMOS   Coarse band, code 0 is the lowest frequency
outp outn                output     CML          Differential output into 100 ohm
div_out                  output     1.2 V CMOS   Prescaler output at f/64
=======================  =========  ===========  =============================================

A bank bit at 0 switches its capacitor in, so the frequency rises with the
band code. vtune must be held within 10 mV of vhold while busy is high, so
that the chosen band can reach its target with vtune anywhere from 0.1 V
to vdd - 0.1 V. vhold has an output resistance of 2.2 to 2.5 kohm over
the three corners (operating points of the varactor on the circuits of
commit 52755d7, 1 uA drawn and pushed in) and may be loaded by at most
1 uA, which moves it by under 2.5 mV.

2.3 Calibration logic
---------------------

sacvco_cal has the ports below. It runs on vdd.

============  =========  ========  ==========================================
Port          Direction  Clock     Function
============  =========  ========  ==========================================
clk_ref       input      (clock)   Reference clock, 156.25 MHz
rst_n         input      async     Reset, asserted low
start         input      clk_ref   Starts a search while idle
div_clk       input      (clock)   div_out of the macro
target[11:0]  input      clk_ref   Wanted count, f x 1.024e-7 for f in Hz
band[3:0]     output     clk_ref   Band code to the macro
count[11:0]   output     clk_ref   Last count read back
busy          output     clk_ref   Search in progress
done          output     clk_ref   Search finished, band holds the result
============  =========  ========  ==========================================

3 Operating conditions
======================

The macro is specified over the conditions below. The three corners of the
table in section 4 tie process, supplies and temperature together.

==================  ==================  ============================================
Quantity            Range               Note
==================  ==================  ============================================
vcc                 2.25 to 2.75 V      Analog supply
vdd                 1.08 to 1.32 V      Logic supply
Temperature         -20 to 85 C
iref                100 uA              Pushed in; benches: with vcc, and 10 ns after
vtune               0.1 to vdd - 0.1 V  Range over which coverage is judged
Output load         100 ohm             Differential, between outp and outn
clk_ref             156.25 MHz          Calibration window of 1024 cycles
==================  ==================  ============================================

The corners are these.

========  =======  ======  ======  ======  ======================
Corner    Process  vcc     vdd     Temp    Resistors, MIM, HBT
========  =======  ======  ======  ======  ======================
typical   tt       2.5 V   1.2 V   27 C    typical
slow      ss       2.25 V  1.08 V  -20 C   wcs
fast      ff       2.75 V  1.32 V  85 C    bcs
========  =======  ======  ======  ======  ======================

4 Characteristics
=================

The tables below give every row at each corner with its limit, the margin
at the worst corner (negative where the row is missed) and the source of
its figures. They are generated from the sign-off values of the CI run of
2026-12-25 on commit d042747, pinned to two cores, and included here. Source (1) means that the core, the bank and the varactor
are simulated from their extracted layouts (capacitance only, with the
fingers of each bank and varactor transistor merged into one instance, as
their schematics write them; section 10) and the
tail, bias, coil, buffer and prescaler from their schematics with
estimated wire loads. A missed row is listed in the pending list with its
reason and best figure.

.. include:: datasheet_rows.rst

The four planted faults are caught in the same run. Cf1 and Cf2 exchanged
in the core take the one-band amplitude to 0.195 to 0.252 V
(one_band_amplitude_low). One Cf2 drawn at another size fails the core's
LVS. Bank bit 3 drawn and written with four units instead of eight takes
the calibration error to 6.32 band steps at the fast corner
(model_calibration). A search that keeps a bit when the count is above
the target fails the logic bench.

5 Phase noise
=============

The phase noise at 1 MHz offset is an estimate. ngspice has no periodic
noise analysis, so the estimator builds the impulse sensitivity function
(ISF) of the tank node tp from charge injections at tp at 32 phases,
(k + 0.5) of a 32nd of a period, ten periods apart in one settled
transient, each read against an undisturbed run with the same start-up
noise. Two more injections check the result: half the charge at tp, and
the full charge at tn half a period later. A short reference run gives
the period, the amplitude and the node capacitance from which the
injections are planned. Each device's white-noise density from .noise is
weighted by its noise-modulating function, and the devices that carry
95 % of the .noise output are named in the log. Every transient runs at
trap with a 1 ps maximum step through the supply feed, with seeded
start-up noise for its first 5 ns.
Sources shared by both halves give nothing in the differential .noise, so
their densities at 1 MHz are multiplied by the measured pushing and added
as a frequency-modulation term (section 6). Each figure below is
normalised to 13 GHz and comes from the CI run of 2026-12-25 on commit
52755d7, pinned to two cores.

The estimate at each corner is given below, in the band and at the vtune
nearest 13 GHz that the bench finds at that corner.

========  ====  =========  ========  ========  =============  ========
Corner    Band  vtune      Carrier   ISF part  Low-frequency  Estimate
                (V)        (GHz)     (dBc/Hz)  (dBc/Hz)       (dBc/Hz)
========  ====  =========  ========  ========  =============  ========
typical   8     0.649      13.016    -102.87   -111.21        -102.27
slow      11    0.490      12.999    -103.39   -108.58        -102.24
fast      5     0.531      12.983    -104.63   -107.08        -102.68
========  ====  =========  ========  ========  =============  ========

The two core transistors' shot noise gives 71 to 81 % of the ISF part
(fast to slow), the coil's loss resistance 9.8 to 13.8 % and the 87 rppd
resistors 4.3 to 5.5 %. The low-frequency term is led by the varactor's
gate bias vg and by vtune's 1 kohm source; at the fast corner, where the
tail current pushes most, the tail reference vbt comes between them
(section 6). The ISF at tp is
shown below at the three corners.

.. image:: plots/isf_corners.png

6 Pushing
=========

The pnoise bench steps the shared sources one after another in one
transient. Each stays on once stepped, and each window's increment of the
frequency shift is read over its last 1.5 ns against an undisturbed run
with the same start-up noise. The bench feeds vcc and vdd from ideal
sources through the supply feed (0.5 ohm and 1 nH) and steps each ideal
source by 5 mV. A supply's density is then that of the feed's resistance
and of the circuit's own noise currents in it; the noise of the supplies
themselves is not part of the estimate. A supply with a noise density S
(V^2/Hz) at offset fm adds K^2 S / (2 fm^2) to the phase noise, with K
the pushing in Hz/V. The first table gives the pushing at each corner, in
the band and at the vtune of section 5, with each source's density at
1 MHz, from the CI run named there.

=====================  ==============  ==============  ==============  ====================
Source                 Typical         Slow            Fast            Density at 1 MHz
=====================  ==============  ==============  ==============  ====================
Tail current (MHz/mA)  2.61            3.43            32.87           pushing only
vtune (MHz/V)          568.7           823.5           640.7           3.7 to 4.4 nV/rtHz
vcc (MHz/V)            -103.7          -147.8          -117.5          0.11 to 0.13 nV/rtHz
vdd (MHz/V)            -26.6           -23.6           -11.3           0.08 to 0.10 nV/rtHz
vbt, tail reference    12.5            12.5            225.0           15 to 18 nV/rtHz
vbc, MOS tail gate     5.7             8.8             170.0           11 to 13 nV/rtHz
vb, core base          -11.3           -10.9           -8.8            6.6 to 6.7 nV/rtHz
vg, varactor gate      -504.6          -737.7          -575.8          5.8 to 6.6 nV/rtHz
=====================  ==============  ==============  ==============  ====================

The levels that these densities give at 1 MHz are below.

=====================  ========  ========  ========
Source (dBc/Hz)        Typical   Slow      Fast
=====================  ========  ========  ========
vtune                  -115.72   -113.24   -113.91
vg                     -113.14   -110.41   -111.40
vbt                    -136.55   -135.79   -112.37
vbc                    -146.35   -143.38   -116.05
vb                     -145.59   -145.73   -147.69
vcc                    -161.60   -159.01   -159.53
vdd                    -175.32   -177.10   -181.98
Sum                    -111.21   -108.58   -107.08
=====================  ========  ========  ========

The logic supply pushes 0.02 to 0.05 of the vtune gain. The node rows are
in MHz/V. A supply noise of 10 nV/rtHz at 1 MHz on vcc would add
-123 to -120 dBc/Hz.

7 Calibration
=============

7.1 Search
----------

sacvco_cal counts div_out over 1024 cycles of clk_ref, so a target count
is f x 1.024e-7 (1331 at 13 GHz, about 16 counts a band step). It sets
each band bit from bit 3 down, waits 16 reference cycles, counts, and
keeps the bit when the count is at or below the target. The enable
crosses into the div_clk domain through a two-stage synchroniser, and the
count is read 8 reference cycles after the enable has fallen. Every count
is stored with its code. The result C then lies at or below the target
and C + 1 above it, and the nearer of the two is chosen, C on a tie. A
successive-approximation search has always counted C + 1 unless C = 15,
and C unless C = 0, so a fifth window is needed only at C = 0, where it
counts band 0. A target below band 0 ends at band 0 and one above band 15
at band 15. After reset band is 8, count 0, and busy and done are low.

The search takes the reference cycles below.

============================================  =================
Step                                          Reference cycles
============================================  =================
Settling after a band change                  16
Counting window                               1024
Read-back after the enable falls              8
Decision                                      1
Comparison and choice, at the end             2
Four windows, no fifth                        4197 (26.9 us)
Five windows, result band 0                   5247 (33.6 us)
============================================  =================

While busy is high vtune must be held within 10 mV of vhold. Two copies
of a varactor pair device, diode-connected from the pair's gate bias at
about 10 uA each, set vhold one pair threshold below that bias, where the
pair's large-signal C-V step is centred. vhold therefore follows the
middle of every band's fine-tune span as vcc, process and temperature
move it, and the logic supply, which moves only the ends of the vtune
range, does not move it. At vhold a band's gain is under 1 GHz/V, so
10 mV moves its hold frequency by under 10 MHz, half of what the least
reach past a tie in section 7.2 (35.4 MHz) leaves above the 15 MHz of one
count and the target's rounding. The search in the model for a target of
12.91 GHz at the typical corner is shown below.

.. image:: plots/calibration_search.png

7.2 Accuracy in the model
-------------------------

The model bench runs every band on the oscillator (the extracted core,
bank and varactor, fed through the supply model and the decoupling) with
the buffer and prescaler inputs as 14 fF a side, at trap with a 0.9 ps
maximum step, the step at which the step bench holds the frequency to
0.05 %. Each band starts at vhold, read from an operating point of the same
circuit, steps to 0.1 V and then to vdd - 0.1 V, and each level is read
over 12 cycles whose two halves must agree. The bench writes the table of
the real-number model and calibrates in Icarus with sacvco_cal eight
targets evenly spaced from 12.4 to 13.6 GHz (the specification's row) and
a grid of 121 targets every 10 MHz over the same range (the project's
rows). The error is the distance of the chosen band at vhold from the
target, in local band steps, and a target is out of reach when the chosen
band cannot reach it with vtune from 0.1 V to vdd - 0.1 V. The model is
then compared with fresh transistor runs at vtune 0.35 V and 0.85 V in
bands 2, 7 and 12, which the table never used. Figures are from the CI run
of 2026-12-25 on commit 52755d7, pinned to two cores.

The calibration results at each corner are these, and at the two supply
splits that the project's reach rows add: vcc 2.75 V with vdd 1.08 V at
the fast corner's process and temperature, and vcc 2.25 V with vdd 1.32 V
at the slow corner's. The reach past a tie is how far, with vtune from
0.1 V to vdd - 0.1 V, the lower band of two adjacent bands reaches above
their tie at vhold and the upper band below it, the least over all pairs.

==================================  ========  ========  ========  ==========  ==========  =====
Figure                              Typical   Slow      Fast      Fast,       Slow,       Limit
                                                                  vdd 1.08 V  vdd 1.32 V
==================================  ========  ========  ========  ==========  ==========  =====
Worst error, eight targets (steps)  0.405     0.451     0.464     0.424       0.447       1.0
Targets out of vtune reach          0         0         0         0           0           0
Worst error, grid of 121 (steps)    0.518     0.496     0.536     0.510       0.524       1.0
Grid targets out of vtune reach     0         0         0         0           0           0
Model against transistors (%)       0.558     0.460     0.605     0.377       0.450       1.0
vhold (V)                           0.533     0.460     0.614     0.614       0.460
Reach past a tie, up/down (MHz)     46/56     35/56     61/55     59/57       37/52
Bands chosen, eight targets         4 to 12   8 to 14   0 to 9    0 to 9      8 to 14
Longest search (us)                 26.9      26.9      33.6      33.6        26.9
==================================  ========  ========  ========  ==========  ==========  =====

At the fast corner the bands chosen are 0, 1, 3, 4, 5, 6, 8 and 9, and the
12.4 GHz target ends at band 0 after a fifth window. At the slow corner the
targets of 13.086 and 13.257 GHz both end in band 12, which reaches the
second at vtune 0.723 V.

The other ends of the supply ranges were run once outside CI, with
`signoff sim` of the model bench on the circuits of commit 52755d7: vcc
2.75 V with vdd 1.08 V and 1.32 V at the slow corner's process and
temperature, all four pairs of 2.25 V and 2.75 V with 1.08 V and 1.32 V at
the typical corner's, and vcc 2.25 V with both vdd at the fast corner's.
No target of the eight or of the grid was out of reach in any of them.
vhold was 0.552, 0.486 to 0.580 and 0.518 V, the worst grid error 0.548
steps and the least reach past a tie 39.0 MHz upward (slow process,
vcc 2.75 V, vdd 1.08 V, bands 0 and 1).


7.3 Logic and implementation
----------------------------

The logic bench runs sacvco_cal around the model with the typical and
fast tables in Icarus. It covers bit 0 kept, bit 0 rejected with and
without C counted, a target below band 0, a result of 15, a near tie and
a reset in the middle of a search, and checks the band, the codes
visited, busy and done against an expectation derived from the table. A
target within 1.5 counts of a tie accepts either band. The reset test
fails on any unknown output after reset.

The stock OpenROAD flow for ihp-sg13g2 places and routes sacvco_cal with
clk_ref at 156.25 MHz and div_clk at 235 MHz (the fast corner's highest
frequency over 64), the two clocks in asynchronous groups and rst_n as a
false path. Each corner is timed in its own session with a 5 % derate.
The results, from the CI run of section 7.2 on the routed layout, are these.

================================  ========================================
Figure                            Value
================================  ========================================
Routing DRC and antenna errors    0
Worst slack                       +0.072 ns, hold at fast, div_clk reset
                                  synchroniser
Setup slack, slow                 +0.429 ns, result to upper_nearer
Hold slack, slow                  +0.237 ns
Setup slack, fast                 +3.120 ns, counter bit 0 to bit 11
Cells, area                       1791 cells, 24712 um2 of standard cells
================================  ========================================

8 Crossings and mismatch
========================

Eight fixed-seed mismatch samples run at the typical corner for the
one-band oscillator, the output buffer and the prescaler. The rows
one_band_amplitude_mismatch, one_band_frequency_spread,
buffer_swing_mismatch and prescaler_mismatch in section 4 give their
results, all met.

The crossings of process, supply and temperature that the locked corners
do not tie together are run outside CI and recorded in the sacvco
crossings document, sections 2 and 3 (`make crossings` on the tree of
commit ded0537, whose circuits equal 3bc2ec3). Three cases are unmet and
listed. At slow process, 85 C and low supplies band 0 does not start and
bands 1, 2 and 4 start late, because the tail current does not rise with
temperature. At -20 C with vcc 2.75 V and vdd 1.32 V the varactor pair's
sg13_lv stress reaches 1.320 V (typical process, over the limit by
0.2 mV) and 1.311 V (fast) in signoff sim runs of tune on the circuits of
commit 52755d7, and in the whole circuit a converter device on vdd
exceeds 1.32 V (row
vce_peak_cold_high_whole; 1.330 V at typical and 1.327 V at fast process
on xcnv.xmn2 in the CI run of section 4).

9 Layout
========

The core, the bank and the varactor are drawn by Magic Tcl scripts from
the kit's device generators. Sizes and areas are those of the layouts that
the CI run of commit 52755d7 built. Each is mirror-symmetric about its vertical
axis, except for the wiring at the heads of the varactor's hold string, has
no DRC error and matches its schematic in LVS. The coil, tail,
bias, buffer, prescaler, converter and decoupling are not drawn. The
decoupling's 30 units of four 30 x 30 um MIMs hold some 108,000 um2 of
MIM, which will set much of the macro's area; drawn under the supply
rails it costs no extra routing.

==========  ==============  ==========  ==========================================
Block       Size (um)       Area (um2)  Content
==========  ==============  ==========  ==========================================
vco_core    57.6 x 49.5     2851        Q1, Q2 npn13G2, Cf1, Cf2, base bypass
cap_bank    49.2 x 194.1    9545        15 unit cells and 2 dummies, drivers, dividers
varactor    44.4 x 102.3    4546        MOS pair, coupling MIMs, gate bias, hold replicas
==========  ==============  ==========  ==========================================

.. image:: plots/vco_core_layout.png

.. image:: plots/cap_bank_layout.png

.. image:: plots/varactor_layout.png

10 Limits of the simulation
===========================

The figures hold within these limits.

- Phase noise is an estimate from the ISF and .noise, not a periodic noise
  analysis, and its densities are those of the operating point.
- The tank coil is a lumped model with Q of 12 at 13 GHz, written as a
  T-equivalent with no K element. Magic extracts no inductance and no
  resistance, so the drawn blocks carry their extracted capacitance only.
- The bank and varactor transistors are simulated as one instance each
  with their finger count, as in the schematics, and couplings under
  0.1 fF go to ground at both nets. The kit's MOS model divides the gate
  fringe capacitance by the finger count, so the netlist that Magic
  writes, one device per finger, gives each open bank switch several
  times the fringe capacitance of the merged instance and lowers the upper
  bands; with it coverage_high fails at the slow corner, so that the
  13.6 GHz target ends out of vtune reach after calibration. Band 15 at
  vdd - 0.1 V there reads 13.561 GHz with Magic's netlists of the bank and
  varactor (tune's deck at the slow corner run for band 15 alone on the
  circuits of commit d042747) against 13.914 GHz merged (CI run of commit
  d042747). The two netlists come closer in the lowest bands, where every
  switch is closed: band 0 there reads 11.229 and 11.414 GHz at the two
  vtune ends with Magic's netlists (signoff sim of tune at the slow
  corner, which reached band 8 before its 30-minute limit) against 11.237
  and 11.445 GHz merged.
- The macro as a whole is not drawn. Its top-level wiring is an estimated
  6 fF a side on the tank, and the undrawn blocks carry estimated wire
  loads.
- Devices are silent in a transient, so every start-up is driven by seeded
  noise sized from .noise, for the first few ns of a run only.
- The supplies reach the macro through a model of the package feed, 1 nH
  and 0.5 ohm from an ideal source; no bench models the bond wires'
  mutual coupling or the supply's own noise. The reference current comes
  from an ideal source, through 0.2 pF on its pin in the startup bench
  (ramped with vcc, and 10 ns after it in one run) and with no
  capacitance in the others.
- Frequencies are read at trap with a 0.9 ps maximum step, where halving
  the step moves the highest frequency by under 0.05 % (step bench). The
  phase-noise bench runs at 1 ps and reads no row's frequency, only its
  carrier near 13 GHz; at 1 ps band 15 at vdd_logic - 0.1 V moved by
  0.048 to 0.057 % when the step was halved (step bench of commit
  4ffd5b7 run at 1 ps, design failures, section 8), and since the error
  goes as the square of the frequency, that scales to some 0.043 % at
  13 GHz, not run.
- Calibration over five windows (34 us) runs only in the model. The whole
  circuit runs 50 ns with the counter in d_cosim, counting from 12 to
  32 ns.
- The OpenROAD flow uses one extraction rule set for both corners, so only
  the 5 % derate separates their wire delays.

11 Curves
=========

The tuning of the sixteen bands at the three corners and the start-up of
the whole circuit at the typical corner are shown below, from the CI run
of section 4.

.. image:: plots/tune_corners.png

.. image:: plots/startup_typical.png

The plots are generated files. scripts/plots.tcl makes them with gnuplot
from the run folders that `make signoff` leaves, here those of the CI run
of 2026-12-25 on commit d042747, and the pictures of the
drawn blocks come from scripts/layout_png.py (`make plots`). The row
tables of section 4 come from scripts/datasheet_rows.tcl (`make
datasheet`).
