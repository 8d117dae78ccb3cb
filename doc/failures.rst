.. ------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ------------------------------------------------------------------

=======================
sacvco design failures
=======================

Each note gives what failed, its cause and the fix. All runs are schematic
runs at the typical corner unless a corner is named.

1 Oscillator
============

**No start-up from rest.** The one-band bench reached 1.8 mV after 15 ns.
The operating point was correct (1.2 mA a side, emitter at vcc - 0.97 V,
loop gain about 1.5). The tail bias node carried a 0.6 pF filter MIM and a
0.15 pF leg-select MIM, charged only by the 100 uA reference through a
degenerated diode of about 6.7 kohm, so the tails stayed off for about
10 ns. Both MIMs were removed, the tail devices went from Nx=4 to Nx=2 and
the base bypass from 1.35 pF to 0.15 pF. The bases share one node, so the
bypass carries common mode only.

**Amplitude 0.26 to 0.39 V at 1 mA a side.** The form A = 2 I R (1 - n)
overstates the fundamental by about 1.7 times, because with a loaded
emitter the collector fundamental is only about 1.06 times the DC current.
The main tail leg went to about 1.5 mA and the feedback was made stiffer
(series capacitance about 0.18 pF, n about 0.29).

**1.64 V across an off tail leg.** The extra leg's npn13G2 held the core
emitter voltage plus swing when off. The extra legs are sg13_hv_nmos.

**Start-up margin 1.33 to 1.45 in the low bands.** With gm close to
omega (Cf1 + Cf2) the negative conductance is capped near omega Cs / 2.
The series capacitance, n and the current were raised.

**Coverage 12.6 to 14.9 GHz.** The tank had too little capacitance and too
little bank range. The bank unit MIM went from 2.7 to 3.6 um and its switch
from 12 to 21 um, and the coil halves from 0.3 to 0.24 nH at the same Q.

**Frequency flat or falling with vtune above 0.6 V.** The varactor's C-V
step sat near 0.3 V of vtune. The gate bias went from 0.65 to 0.75 of vdd
(0.83 of vdd gave 1.36 V of sg13_lv stress) and the coupling MIM from 6.3
to 5.5 um.

**Output swing of 158 mVpp in the tune bench.** The buffer tail carried
1.6 mA instead of 5.5 mA during the measuring windows. vbn drives about
2 pF of hv gate in the loads, and one 100 uA diode unit charged it for some
18 ns after the supply ramp, so the operating point looked right and only
the transient showed it. vbn is now made by eight repeated diode units fed
from a doubled reference leg. Four units from one leg still took about
8 ns at the slow corner. The same starved tails drifted the converter's
delay by 80 ps across the count window, which read as a divide ratio of
63.71 in the whole circuit, and 64.00 after the fix.

**Tail Vce 1.585 V at the fast corner.** The replica held the core emitter
at vcc - 1.0 V, so the tail's collector rose with vcc. The replica current
is now set by a resistor to ground, which puts the core emitter at about
0.84 (vcc - Vbe), and the tail peaks at 1.43 V.

**Band overlap of -11.9 % at the slow corner.** This was a start-up fault,
not a tuning one. Bit 3's level node (eight units on one divider) took
about 5 ns to settle after the ramp, so its switches stayed open, the core
started near 13 GHz, collapsed as bit 3 closed and started again, and the
first measuring window was not settled. The level dividers are scaled by
bit weight and settle in under 2 ns. The overlap at slow is now 29 %.

**Varactor C-V step moving with the logic supply.** The step sat at vtune
0.4, 0.57 and 0.7 V at the slow, typical and fast corners, because the
gate bias was a fixed share of vdd. A threshold-tracking diode now sets
the gate bias, and the step sits at 0.47 to 0.67 V. Its first pull-up of
10 kohm took 8 ns to charge the gate node and a 0.1 pF bypass let vtune
steps kick it. 2.5 kohm and 0.5 pF fixed both.

**sg13_lv stress of 1.34 V at the fast corner.** At the fast corner the
logic supply is 1.32 V, equal to the limit, and about 20 mV of tank ripple
coupled onto the bank drivers' gates and band nodes takes them over it.
Three attempts (larger varactor gate area with a lower bias, bank drivers
scaled by bit weight, a MIM bypass on the gate nodes) brought the figure
from 1.436 V to 1.342 V. The row is still missed and stays pending.

**sg13_lv stress at the fast corner, fourth attempt.** Each switch gate
was fed through its own 5 kohm rppd, so that the gate follows the switch
nodes at the carrier and the gate line behind it stays at DC. The drivers
then saw no ripple, but the on switch gate rode some 23 mV of common-mode
ripple above the 1.32 V line and the switch itself peaked at 1.343 V. A
gate-line divider to 0.93 of the logic supply with a MIM on the line took
the switch under the limit, and the peak moved to the first driver
inverter at 1.321 V, where a vtune step kicked the band input (1 kohm from
the bench) by 1.4 mV through the tail's leg-select gates. Drivers built
of hv devices removed every lv gate from the band inputs (1.25 V at the
fast corner), but at 1.08 V and -20 C the hv inverters left the switch
gates too low and band 0 did not start at the slow corner. An hv input
stage followed by lv stages peaked at 1.321 V on the lv stages, whose
inputs sit at a rail too. The divider also cost on-state Q when cold
(start-up margin of band 0 at the slow corner 1.385 at 0.97 against
1.434 without it). The bank keeps lv drivers, a divider to 0.985 with a
MIM on each gate line, and a 5 kohm rppd into each switch gate. With the
logic supply equal to the limit, any lv inverter on vdd sits at exactly
1.32 V, so the row stays missed by the millivolts of ripple on its rails.

**Amplitude window over bands and corners.** The tail current now steps
with band3 and band2. The first version mirrored its stepped legs from
vbn, which carries some 2 pF of load gates and settles in about 5 ns at
the slow corner, so the low bands were still growing in the first window
(0.29 V). A line of its own (vbc) with a 2 um leg-select pmos was still
slow, because vbc sits near 1 V and the pmos had little gate drive when
cold. At 20 um the legs settle, and each group of four bands is centred
near 0.45 V at the typical corner. The window is still missed (0.363 to
0.56 V on the schematic), because at one band the tank resistance moves
by 1.2 to 1.25 between the slow and fast corners with the MIM corner,
against a window of 1.25, and a group adds 1.08 over its bands and 1.05
over vtune. Only a current that follows the MIM corner, which the
amplitude loop of later work gives, can hold it.

**Band range lost to the drawn bank.** The first drawn bank put 3.8 fF
between the two switch nodes of each unit from the interleaved Metal1
strips of its seven fingers, which counts twice in differential mode and
adds to every off unit. The typical range fell from 11.53 to 14.18 GHz on
the schematic to 11.36 to 13.19 GHz, a ratio of 1.161 against the 1.20
that coverage at both corners needs. The switch drain strips are now
contacted on the upper half of the finger and the source strips on the
lower half, which leaves 1.1 fF between the nodes and brings the unit
step from 4.61 back to 5.27 fF.

**Varactor span after extraction.** The drawn gate nodes carry some 6 fF
of wiring, which took the span from 1.30 to 1.12 unit steps at the slow
corner. The coupling MIMs went from 5.5 to 6 um, and the extracted span
was 1.34 to 1.44 unit steps against the bank unit of that time. After the
bank unit grew to 3.78 um, the CI run of commit c47fc39 measured 1.217
unit steps at the slow corner, under the 1.25 that a 20 % band overlap
needs. The coupling MIMs went to 6.3 um, and `signoff run` of the
varactor's own configuration measured 1.341 (slow), 1.398 (typical) and
1.455 (fast), extracted.

**Varactor Q limit.** The first limit (Q of 20) came from a loss budget
that left out the plan's allowance of about 3 dB of phase noise for the
small bias resistors. The 0.15 ns ramp rule holds the varactor's gate
bias resistors at 1.1 kohm, and they set its Q near 6. The limit now
follows that allowance (Q of 4).

**Varactor sg13_lv stress cold at high supply.** At -20 C with vcc at
2.75 V and vdd at 1.32 V the varactor pair's largest terminal voltage is
1.354 V at typical process and 1.358 V at fast process (tune runs of the
CI of commit 7ce9514 and `make crossings` on it), against the 1.32 V of
the sg13_lv rows; with 6.0 um coupling MIMs it was 1.347 and 1.349 V. The
gate sits one threshold above vmid, and both rise cold at the high logic
supply, while the core amplitude is largest there (up to 0.53 and
0.61 V) and reaches the gate through the coupling MIM. No fix is built:
the amplitude loop that the amplitude window needs would cap the swing.
The case is listed as crossing-cold_high_varactor.

**ngspice heap crash in the tune loop.** ngspice 45 stopped with a
corrupted heap in the sixteen-band transient loop, first when the probe
file was sourced inside the loop, later when plots were destroyed one by
one. The loop now measures each band inline and runs `destroy all` after
it. A crash was still seen once at the slow corner on a five-band variant,
and did not repeat. The CI run of commit c47fc39 then crashed at the
typical corner ('corrupted double-linked list'), and a later run at
-20 C and 2.75 V stopped with a segmentation fault in band 2. Valgrind
on the tune deck cut to two bands and 1 ns found the cause: at each new
analysis ngspice-45 writes through a pointer, held by the coupled
inductors of the tank coil's K element, into a block that it freed
after the previous one (56 invalid reads and writes). The coil is now
written as its T equivalent (L(1+k) a side and -kL to the tap), whose
differential and common-mode impedances agree to seven digits from
6.5 to 26 GHz, and the same cut deck gives no valgrind error. The CI
run of commit 7ce9514 ran every bench at every corner without a crash,
and the crossing with fast transistors and slow passives, whose band 1
had found no operating point at time zero with the K element, ran all
sixteen bands in `make crossings` on the same commit.

**Varactor gate bias pushed by the logic supply.** The pnoise bench's
pushing run (`signoff sim signoff/sacvco.toml pnoise --corner typical` on
the tree of commit b08f157 with the estimator's low-frequency term added)
gave -183 MHz/V from vdd against a vtune gain of 316 MHz/V in band 8, a
ratio of 0.58, so noise on the logic supply tuned the oscillator almost as
vtune does. The varactor's gate bias vg came from vdd, and in an operating
point it followed vdd at 0.54 V/V. The gate bias is now taken from vcc
through rppd of 30 um and 21 um in place of 9.5 um and 5.4 um, which holds
vg within 17 mV of its former level at the three corners, because vcc over
vdd is the same at each of them. The drawn varactor grew from 2942 to
4546 um2 with the longer resistors.

2 Output side
=============

**Converter stuck low at vcc 2.75 V, vdd 1.08 V, 85 C.** The divider still
toggled. The converter's input common mode follows vcc (0.87 V there), and
its narrow pmos diode loads held the nmos pair's drains at 0.34 V, so the
pair sat in triode and its output never crossed the inverter threshold.
The pair went to 16 um (ng=8), the loads to 8 um and the tail to one unit.

**Buffer pair Vce 1.55 V at typical and 1.62 V cold.** At each input
crossing the tail capacitance carried most of the tail current, so both
collectors rose together toward a shared node that rose too. A MIM was put
on the shared load node, the shared resistor went from 40 to 90 ohm, the
tail from 8 to 6 mA, the coupling MIM from 4.5 to 2.8 um and the base drop
from 0.19 to 0.05 V.

3 Benches and measurements
==========================

**No divide ratio in one mismatch sample.** The first output edge came at
6.4 ns, so two output periods did not fit in 15 ns. The prescaler bench now
takes one period of each polarity after 11 ns and runs to 20.5 ns.

**Prescaler ratio up to 64.13 early in the run.** The shared vbn line still
settles after the drive starts, and the converter's falling-edge delay
grows with it. The ratio is taken after 11 ns.

**Base settling not found.** ngspice's when-measure on a comparison vector
returned a wrong time. The startup bench crosses the distance from the
final base drop at 10 mV instead.

**Count error of 1 with a correct counter.** A div_out edge fell on the
enable ramp, 4 ps after 25 ns and below the enable threshold, and was
counted as inside a window fixed at 25 ns. The window is now taken from
the enable waveform at half the logic supply.

**Counter not read.** The counter registers the window's last edge two
div_out periods after enable falls, which a 50 ns run did not reach. The
startup bench runs to 60 ns.

**Phase-noise estimate too low by about 60 dB.** The .noise run had its
supply sources at 0 V, so every transistor was off. The sources carry DC
values, and the estimator fails when the operating point differs from the
transient mean by more than 0.1 V.

**False half-charge ratio of 0.34.** The start-up noise differed between
the estimator's runs. Each transient now starts with the same seed.

**Phase-noise estimate not measured at the slow corner.** ngspice stopped
the injection run at 40.945 ns with 'timestep too small' in the bias
transistor xqns1. An injection pulse corner fell 0.1 fs after a time point.
The estimator now puts every pulse corner on a 0.1 ps grid and keeps the
pulse's charge, and the same run completes.

**One-band and phase-noise benches loaded too heavily.** Their tank loads
were MIMs of 3.6 um and 3.1 um a side, some 36 fF, sized for the first
buffer and prescaler inputs. The measured inputs are 4.6 fF and 3.3 fF a
side with 6 fF of wiring, so the benches ran low in frequency and
amplitude. The loads are now 14 fF a side, and the one-band amplitude at
the typical corner rose from 0.497 V to 0.522 V, above its 0.50 V row.

**Prescaler bench driven above the smallest core swing.** It drove the
prescaler at the 0.40 V target, while the tune bench finds 0.377 V in band
0 at the slow corner. The drive went to 0.37 V. With the core, bank and
varactor extracted, the CI run of commit 7ce9514 found 0.345 V in band 0
at the slow corner, again under the drive, and the drive is now 0.33 V.

**Phase-noise estimate lost its search result.** The band search's
result was kept in a variable that the injection step later reused for
its crossings, and the estimate stopped while printing. The variable was
renamed, and a test now runs the search end to end on an ideal
oscillator with a band code and vtune.

**First window of the tune bench not settled.** On the extracted
netlists the lowest bands at the slow corner take some 10 ns to start,
so the window at 9 ns read band 1 above band 2 and the overlap as -100 %.
The windows now open at 14, 17 and 20 ns, after the slow corner's band 0
reached 90 % at 12 ns with the larger bank units.

**Tune run stopped at its stop time.** At the slow corner one band ended
with 'timestep too small' in a bias transistor exactly at 22 ns, which is
also a breakpoint of the 5 ps noise samples. The run now ends half a
sample later.

**Whole-circuit run voided by the co-simulation.** The startup bench sized
its tank noise from an .ac and a .noise run, as the one-band bench does.
In those runs the counter's co-simulation reports mismatched port counts,
which voids the run, and its twelve 1 ps latch noise sources doubled its
time, so that it ran past 30 minutes. The tank noise is now the deviation
that the .noise run gave at the typical corner, typed into the bench, and
the latch noise is held for 5 ps at the same density.

**Phase-noise bench away from 13 GHz.** Band 7 at mid vtune ran at
12.42 GHz at the typical corner after the tank changed. With the lighter
loads band 10 ran at 13.20 GHz, and the bench used band 9, one step
lower. Band 9 was still not the band nearest 13 GHz at the slow and fast
corners (band 12 and band 6 there), so the estimator now finds the band
and vtune nearest 13 GHz at its own corner by a short search.

**Start-up time found for a band that never started.** At the crossing of
slow process, 85 C and low supplies (`make crossings` on commit 7ce9514)
band 0 settled at 0.2 mV, yet the tune bench gave it a start-up time of
0.058 ns: 90 % of so small a peak is crossed by the seeded noise at once,
and the row startup_time_bands takes the largest time over the bands, so
a band that never starts could pass it. A band that settles under 0.1 V
now counts as not started, which the bench reports as 1000 ns. Rerun at
that crossing, the bench reads bands 0 to 4 as not started.

4 Calibration logic and planted faults
======================================

**The band choice missed a reference period at the slow corner.** In the
first flow run on sacvco_cal the last state looked up the counts of the
result and of the code above it among the five stored windows, took both
distances to the target and set the band in one 6.4 ns cycle, with a setup
slack of -0.382 ns at the slow corner (result[0] to band[3]). A state
between them now stores whether both counts are known, which one is
nearer and the code of a fifth window, and the choice follows a cycle
later. The slow setup slack became +0.429 ns and a search takes one
reference cycle more.

**Bank fault shorted the tank to ground.** The first patch for the bank
bit fault turned four of bit 3's places in the unit row into dummies. The
tank buses run through every place between the end dummies, so the
dummies' grounded plates joined tp and tn to gnd and LVS of cap_bank
failed. The patch now draws a shorter row with four bit 3 places, which
LVS matches to the patched schematic.

**The flow stopped at the floorplan in CI.** Run by `make -j2 test`, the
flow bench's make of the OpenROAD flow inherited the calling make's job
server, ran its steps out of order and stopped with no rule for
2_1_floorplan.sdc (CI run of commit be7fc7a). Run alone it had passed. The
flow script now clears MAKEFLAGS and the other variables of a calling make
before it starts the flow.

**The bank fault's rerun took CI past 60 minutes.** A planted fault reruns
its row at each corner in turn after every bench has ended, so the model
bench's 6.6 to 7.8 min a corner made the fault phase 15.6 min and the CI
61 min (CI run of commit be7fc7a). The model bench's oscillator now
carries the buffer and prescaler inputs as their 14 fF a side of input and
wiring capacitance, as the phase-noise bench does, and its last vtune step
is held 2.8 ns instead of 4 ns. The bench took 3.6 to 3.7 min a corner in
`signoff sim` runs on the changed tree, and the lumped loads moved the
frequency by 0.09 % (band 7, typical).


5 Continuous integration
========================

**CI of commit 695f1b0 failed with no failed item in its log.** The
project's CI of the commit submitted with the real-number model exited
with 2 after 58 min. The part of its log on record ends with the vco_core
configuration, which passed, and the pending list, so the failed item is
not known. A fresh clone of the same commit passed here (CI run of
2026-12-24, 05:36 to 06:45 UTC), in 68.4 min: sacvco's benches took 57.1
min and its planted faults 10.5 min. A run without the faults' 10.5 min
would have taken 57.9 min, which fits a faults check that ended within
seconds. signoff copies the whole project for each of the three faults at
once, 878 MB with the run folders, 603 MB of it the phase-noise bench's
run folders, almost all of that waveforms. The cause is not established. The sign-off output now ends
with every failed item that no pending row holds, and the phase-noise
bench and the startup bench's count script delete their waveforms once
they have printed their figures. The build folder then came to 136 MB at
the end of the CI run of commit 65dc852, which passed.

**The phase-noise runs came within 3 min of their time-out.** In the same
rerun the three pnoise runs took 54.3 to 57.1 min against the bench's 60
min (46.3 to 49.6 min in the CI run of commit 80873ec), and the CI took
68.4 min, over the architecture's 60. Every run after the band search ran
30 ns of settling, the script's default, although the amplitude is within
1 % of its final value at 10 ns at every corner, as the check before the
pushing windows shows. The bench now settles for 12 ns before the injections,
which shortens the reference, sequence and check runs by 18 ns each. In
`signoff sim` runs of 2026-12-24 at each corner (three at once) the bench
took 38.1, 39.8 and 41.8 min (typical, slow, fast), and the estimates
moved by 0.02 dB or less: -102.29, -101.77 and -102.64 dBc/Hz. A larger
time step did not help: with half as many steps a period the reference
run took the same 4.9 min, which suggests that the error control, not
the step limit, sets the steps. The CI run of commit 65dc852 took 50.4
min, with the pnoise runs at 38.0 to 41.0 min, and that of commit 0327fa5
54.8 min, with the pnoise runs at 39.8 to 45.3 min.


6 Calibration reach
===================

**A target near a tie could end in a band that cannot reach it.** The
calibration held vtune at vdd/2 while it counted. The varactor's C-V step
follows its gate bias, which is taken from vcc, so the middle of each
band's span lies near 0.47 V at the slow corner, 0.55 V at typical and
0.65 V at fast (vtune sweeps of bands 0, 7, 8 and 15 in 50 mV steps with
the model bench's deck, trap at 1 ps, extracted core, bank and varactor,
commit d911d6c). At the slow corner, band 8 rose 197 MHz from 0.1 V to
0.54 V and only 77 MHz above it, against half a band step of some 85 MHz,
so a target just above the tie between two bands could be counted into
the lower band and lie beyond its range. No fixed hold voltage keeps both
bands of a pair in reach at the three corners: at the best one, 0.54 V,
the lower band falls some 10 MHz short at slow and the upper one 14 MHz
short at fast (from the shape of those sweeps and the bench's tables). vtune was then held at 0.45 vdd during calibration, which follows
the gate bias as long as vcc and vdd keep one ratio, as at the corners, and the
model bench prints how far each band reaches past the tie. Two project
rows calibrate 121 targets every 10 MHz from 12.4 to 13.6 GHz on the
model at each corner.

**Trap at 1 ps made the model bench too slow.** Moved from gear at 2 ps
to trap at 1 ps with the supply feed, the bench took 4.7 to 5.5 min a
corner (signoff sim runs on commit d911d6c). A run that steps vtune into
the steep middle of the tuning curve leaves the varactor's gate bias
recovering for some 3 ns, and the step down from vdd - 0.1 V to 0.1 V
left 3 MHz of drift 3 ns later at fast. Each band run now starts at the
hold level from the operating point, steps down to 0.1 V and then up to
vdd - 0.1 V, and measures 12 cycles rather than 20, which takes a run
from 11.05 ns to 8.75 ns.

**Hold at 0.45 vdd off the span with the supplies apart.** vcc and vdd
move independently, and the hold followed vdd while the C-V step follows
the varactor's gate bias from vcc. At the fast corner with vdd 1.08 V the
hold sat near the bottom of every band's span and at the slow corner with
vdd 1.32 V near its top: 2 and 1 of the eight targets and 28 and 29 of
the 121 grid targets were out of vtune reach, the worst reach past a tie
-49.5 and -46.3 MHz (signoff sim runs of the model bench on the tree of
commit 4f2c748). vtune sweeps of bands 0, 8 and 15 in 59 mV steps (model
bench deck, trap at 0.9 ps) put the middle of every span at 0.470, 0.551
and 0.646 V at the slow, typical and fast corners, within 4 mV from band
to band, moving 0.2 V per volt of vcc and not with vdd. The varactor now
gives the hold level as an output, vhold, from two copies of a pair
device diode-connected from the gate bias. At 0.25 uA/um they sat 47 to
52 mV above the middle of the span, at 1 uA/um 2 to 21 mV below it; at about
0.5 uA/um (10 uA each through 25 kohm of rppd) operating points put them
within 9 mV of the middle over the three process corners at vcc 2.25
and 2.75 V. The model bench holds vtune at vhold and has reach rows at
both splits. The replicas' 21 uA lower the gate bias by some 20 mV, which
also took the pair's sg13_lv stress at -20 C and 2.75 V from 1.345 to
1.320 V at typical process.

7 Phase-noise run time, prescaler and layout builds
===================================================

**Bank fault's build failed inside the kit's PCell library.** Two builds
that ran the npn13G2 PCell at once (signoff builds its fault copies side
by side, with TMPDIR=/tmp) stopped with a FileNotFoundError naming a
preprocessed kit module, such as /tmp/bondpad_code_pre.py. The library
writes each module's preprocessed copy to one fixed name in the
temporary folder and removes it after use, so one build removed the
other's copy. Six PCell runs started at once with TMPDIR=/tmp failed in
five cases. Every layout run now gets a fresh TMPDIR under the build
folder of its own checkout. Two copies of the checkout built `make
layout` side by side with TMPDIR=/tmp: with the old rule 2 of 24 builds
failed, with the new rule none of 16, and six PCell runs at once, each
with a folder of its own, all passed.

**Start-up noise made every picosecond a breakpoint.** A 14 ns band-search
run of the phase-noise fragment from rest took 82 s with trrandom noise
held for 1 ps (trap, 1 ps step, typical corner) and 26 s with the same
density drawn every 10 ps for the first 5 ns only. The oscillation grows
from the noise left in the tank, so the noise need not run longer. The
estimator now writes the start-up noise itself as seeded piecewise-linear
sources from the fragment's density, and every run carries noise for its
first 5 ns only. With the changes of this section the bench took 342,
341 and 367 s on one thread at the typical, slow and fast corners (signoff
sim of 2026-12-24, trap at 1 ps), against 38 to 41 min at gear in the CI
run of commit 65dc852, and estimated -102.15, -102.22 and -102.69 dBc/Hz
against -102.29, -101.77 and -102.64 dBc/Hz there.

**Logic-supply pushing read from the varactor's recovery.** In the first
pushing run on the supply feed, each source was switched off at the end
of its window, and the varactor gate's turn-off transient, some 3.5 MHz
decaying over several ns, fell into the vdd window that followed, which
read -34.6 MHz/V. The sources now stay on once stepped, each window reads
its own increment, and vdd goes first: -24.2 MHz/V with 10 ns windows
(typical).

**Short pushing windows read the bias sources up to 2.2 times off.**
With windows of 3 to 6 ns read over their second half, vb read -24.5
MHz/V against -10.9 MHz/V with 10 ns windows, because vdd's step, which
settles with a time constant near 1.5 ns, was still moving. The windows
(8, 8, 5, 6, 5, 7, 5 and 6 ns) come from the 10 ns runs at the three
corners and are read over their last 1.5 ns. Each pushing then reads
within 3.5 % of the 10 ns windows. With vb's window at 5 ns, vb read
7 to 15 % high, because of a slow remainder of its own.

**A note from ngspice inside a figure.** ngspice wrote "Note: vcc: dc
value used for op" to stderr in the middle of the line that printed the
tank's node capacitance, and the estimator found no figure. Each run's
stderr now goes to a file of its own, which the estimator searches for
errors as it does the log.

**Ideal test tanks scattered under trap.** The estimator's ideal test
oscillators limited with tanh(v/0.1 V) at a 2 V swing. Under trap at
1 ps their ISF alternated from slot to slot, and a supply-pushing test
missed its known answer by 4 %. Their limiter now works over 0.5 V, and
the same test is within 0.4 %.

**A pushing window's crossings could not be paired.** A staircase of
pushing steps accumulates phase, and a run with 10 ns windows at the fast
corner was 0.27 of a period ahead of the undisturbed run by its last
window, past the quarter period within which the estimator paired
crossings. Only the slope of the delays gives the frequency shift, so the
crossings are now paired with a constant offset of whole periods, and a
pair that moves by a quarter period within one cycle fails.

**Prescaler runs of 2.4 to 3.3 min.** The prescaler bench held its twelve
latch noise sources for 1 ps, so every picosecond was a breakpoint. The
noise is now held for 5 ps at the same density (sigma over sqrt(5)) and
the run ends two output periods after the 11 ns of settling. A run takes
26 to 41 s (schematic, signoff sim of 2026-12-24 at the three corners),
and the same deck with the 1 ps hold 170 s at the typical corner.

8 Oscillator benches, time step and supply
==========================================

**Frequencies read 0.6 to 1.1 % low.** tune, osc1 and startup ran gear
at a 2 ps step, whose numerical dispersion lowers a frequency as the
square of omega times the step. The benches moved to trap. A one-band
bench (step) now runs band 15 at vdd_logic - 0.1 V, the highest
frequency, at a step and at half of it, and a row holds the change to
0.05 % at every corner.

**Trap at 1 ps not converged at the top of the range.** Halving the
1 ps step moved band 15 at vdd_logic - 0.1 V by 0.048, 0.052 and
0.057 % (slow, typical and fast corners, extracted core, step bench of
commit 4ffd5b7 run at 1 ps), against the 0.05 % that a frequency must
hold. At the fast corner 1, 0.5 and 0.25 ps read 14.9974, 15.0060 and
15.0082 GHz, as trap's frequency error of (omega h)^2/12 predicts, so
halving any step takes three quarters of its error off. tune, osc1 and
step run at 0.9 ps, where halving moves the frequency by 0.039, 0.043
and 0.046 % (step bench, signoff sim of commit 1832d5d). startup reads only a ratio of
two periods of one run and keeps 1 ps.

**Mid-vtune window read before the varactor bias settled.** Stepping
vtune up from 0.1 V drives the varactor through its C-V step, and the
charge that the gates take lifts their shared bias by some 60 mV, which
recovers with a time constant of about 1.2 ns. Band 15 at the typical
corner (one-band tune deck, trap 1 ps) still rose by 0.03 % an ns at mid
vtune 2.5 ns after the step, and the old window 0.8 ns after it read
0.08 % apart in its two halves. tune now starts each band at mid vtune,
so that the bias settles with the start-up, steps up to vdd_logic - 0.1 V
(settled within 0.6 ns) and then down to 0.1 V (within 1.6 ns), and
gives no frequency for a window whose halves differ by more than 0.02 %
or whose amplitudes differ by more than 1 %. In the signoff sim runs of
commit 1832d5d (three corners and the cold runs at 2.75 V) the halves
differed by at most 0.010 % in frequency and 0.48 % in amplitude.

**Supply ramp through the package feed.** With 1 nH and 0.5 ohm of feed
and no decoupling vcc overshot by 81 mV and still rang 3 ns after the
ramp (one-band tune deck, band 15, typical corner). A bare 1.35 pF MIM on
vcc raised the overshoot to 300 mV, and a bare 2.7 pF on vdd took the
fast corner's logic supply to 1.377 V. The decoupling is therefore
rppd in series with MIM, 20 ohm and 81 pF on vcc and 50 ohm and 54 pF on
vdd, and the first vdd branch, 100 ohm and 13.5 pF, still let vdd reach
1.3266 V at the fast corner and the bank drivers 1.3285 V, over their
settled 1.3265 V.

**Core bias npn13G2 over 1.5 V during the ramp.** At the fast corner the
bias's xqns1 reaches 1.558 V of Vce near the end of the 1 ns ramp with
the ideal source, while its base line has not yet risen (band 4,
one-band tune deck, probes from time 0). With the feed and the
decoupling it reaches 1.541 V, because the rail rises more slowly. No
row covered it then, because the Vce probes opened after the start-up;
section 9 mends it.

**Common mode with the supply inductance.** With the feed and the
decoupling removed (by hand, on a copy of tune's common-mode .ac, bands
0, 7 and 15) the tank's common mode resonates near 3.5 GHz, below the
5 to 40 GHz of the row, and stays at +30 to +31 mS at the typical and
fast corners, so no resonance with negative conductance was pulled
into the range. With the decoupling the row reads +52 to +56 mS.

**startup stopped under KLU.** At the slow corner with -20 C and 2.75 V
(a case that no row runs) the whole circuit stopped at 25.2 ns with
'timestep too small' at vcc (startup deck of commit 1832d5d, trap 1 ps,
KLU). Nothing in the waveforms before it stood out, and the same deck
with Sparse ran on, so startup stays on Sparse. tune keeps KLU for its transients.

**tune's tank-loss operating points failed under KLU.** At the crossing
of fast process, 85 C and 2.25 V with 1.08 V (make crossings on commit
cdd5f2c) the operating points of the tank-loss runs of bands 4 and 7,
with the core's reference off, failed after gmin and source stepping, and
the bench read their start-up margins as 0. Run alone each converged, and
the same sequence of small-signal runs on Sparse converged in every band
(margin 1.519 in band 4 and 1.640 in band 7). tune's small-signal runs
are now on Sparse and only its transients on KLU; the crossing then gave
every figure (signoff sim of commit bdf59fc).

**Start-up time of a tank that never starts.** startup took t90 at the
first crossing of 90 % of the final peak, which a dead tank's noise
crosses at once. On a copy with the core's tail legs removed (typical
corner, startup deck of commit 1832d5d) the tank settled at a 1.26 mV
differential peak and the bare measure gave t90 = 0.240 ns. A tank
under 0.2 V differential, 0.1 V a side, now reads as not started and
gives 1000 ns.

**tune and startup over their run-time budgets.** tune took 14 to
16 CPU-min a run at gear 2 ps and would have taken some 38 at trap
1 ps, startup 11 to 13. Without changing a row: the first divider stage
in tune stands as its measured input load (12 fF a side), KLU solves
tune's transients, the start-up noise is sampled every 20 ps with its
density at the carrier kept and ends once the tank passes 10 mV, tune
pauses each band once it has settled and schedules its windows from
there rather than from the slowest band, and startup's count window
moved from 25 to 45 ns to 12 to 32 ns, with the run ending at 45 ns.
In signoff sim runs, one single-thread run at a time on each of three
cores, tune took 7.8, 8.8 and 7.7 min (typical, slow, fast) and 8.9 and
8.6 min cold at 2.75 V (typical, fast), 41.8 min for its five runs
against a budget of 40 (commit 1832d5d), and startup 4.7, 4.9 and
4.7 min and 5.2 and 5.4 min cold, against 6 a run (commit e457de6). tune stays over its budget
by some 5 %: the settled windows, the vtune steps between them and the
start-up of the slow corner's low bands, up to 11.5 ns, take the rest.

**tune over its budget in the two-core CI.** In the CI run pinned to two
cores (commit ded0537) tune's five runs took 52.0 min against 40, 9.6 to
10.8 min a run where the signoff sim runs of commit 1832d5d had taken
7.7 to 8.9 alone on a core. The cause of the difference is not
established: the first two runs shared the cores with the tcltest suite,
and the cold runs ran while other jobs loaded the machine's other cores.
No fix is built; the whole CI stays at 158.1 CPU-min, under the plan's
170, and tune's overshoot is listed as runtime-tune.

**Datasheet ISF plot no longer read the estimator.** `make plots` stopped
with "has no ISF line" on the CI run of commit ded0537: the estimator now
prints its ISF as 'ISF at tp, phases (k + 0.5)/32, ...', at the middle of
each slot, and scripts/plots.tcl still looked for the older line with
phases k/32. The script now reads the new line, checks that it has as
many values as phases, places each value at (k + 0.5)/32 of a period and
deletes its data file when it fails.

9 Reference current at power-up
===============================

**Every npn13G2 between vcc and ground overstressed until the reference
arrives.** With the reference current through 0.2 pF on its pin, ramped
with vcc, the startup bench with its probes open from the start of the
ramp read 2.578 V at the fast corner on the mirror's xqns1, and 2.580 V
with the reference 10 ns after the supply (signoff sim runs of commit
01c3524). The core's base line came from vcc alone, so the core
emitters, which are the tail legs' collectors, rose with vcc while the
tail, fed from the reference, carried nothing; the mirror's collectors
hung from the pmos diode to vcc with their base line low. Only an ideal
reference rising exactly with vcc hid it.

The fix holds the stack in a safe state until the reference is there. A
detector, an hv nmos on vbt against a vcc/2 divider, drives noref high
while vbt is low. While noref is high an hv pmos from the base line to a
vcc divider on a diode clamps vb so that the core emitters sit near
1.37 V at 2.75 V, inside the window of 1.25 to 1.5 V that the core and
the tail legs allow with the tail off; switched bleeds of some 0.13 mA
on the core emitters set the core's Vbe within about 0.1 V of its
running value, so that the emitters move little when the tail current
comes; and an hv nmos cascode between the mirror and the pmos diode
holds the mirror's collectors low. noref falls once the tail carries
some 40 % of its current at the fast corner, where the tail legs' own
degeneration drop takes up the rise of the emitters. Three attempts came first, each run in a one-band deck of the
oscillator at the fast corner and at -20 C with 2.75 V:

- The clamp released by a pmos mirror of the pmos diode, which also
  gated the cascode: at the slow corner the cascode starved the mirror
  and the mirror starved the release, and the tank did not start in
  14 ns.
- Released by a pmos on the detector's output, which had to follow vcc
  through the ramp and so carried 120 fF: it fell some 1.5 ns behind
  the tail current, the tank started on a clamped base line, and the
  core reached 1.52 to 1.64 V in band 15 and at -20 C.
- The detector as an npn13G2 with a resistor load: it saturated at the
  slow corner, drew its base current from vbt and held the tail at
  two thirds of its current.

With the mend the fast corner reads 1.456 V on a tail leg, xqtp, and
1.456 V with the late reference (CI run of commit ac38900); the start-up
time, the vco_core bench's off state, the buffer and the base line's
settling are taken up in the notes below.

**vco_core bench's off state with the emitter bleed.** The bench takes
the core's negative conductance as its admittance with the reference less
that with the reference removed. With the detector, removing the
reference switches the emitter bleeds on, so the off state was a core
carrying the bleed current, and its negative conductance was subtracted
with it: 2.790 mS at the fast corner against the row's 2.91 (CI run of
commit ac38900). It was taken for a loss of the bleed at 13 GHz, and the
bleed was moved and narrowed on figures read with that same off state
(2.82 mS at typical with the resistor at the emitter, 3.05 and 3.09 mS
with 2 um and 1 um switches). With the switches' gates on an ideal source
at noref's running level, 0.326 V, the fast corner read 2.933 mS, as
without the bleed. The off runs now hold noref at ground, which leaves
the core with no current: 2.933, 3.195 and 3.374 mS at the fast,
typical and slow corners with the bleed, against 2.933, 3.195 and
3.375 mS without it (signoff sim of vco_core). The arrangement with the
resistor at the emitter was not run again.

**Start-up slowed by the mirror's cascode.** With the cascode's gate
pulled up through 54 kohm the mirror, and with it vbn and vbc, came
about 2 ns after vbt, and t90 rose to 14.7 ns at the fast corner (count
window at 12 ns). With 8 kohm t90 was 9.4 to 10.8 ns, but vbn still
waited for the detector, and in tune band 15 at the slow corner had not
settled in its first window (amplitude 1.9 % apart in its two halves).
With the cascode's gate resting at half vcc instead, the mirror
saturated at the slow corner and drew its base current from vbt, and
band 15 was 5.2 % apart. The gate now rests on two diodes, some 1.45 V
hot and 1.85 V cold, so that the mirror conducts as soon as vbt rises
and its collectors stay under about 1.1 V at 2.75 V.

**tune took an overshoot's top for the settled tank.** With the
detector the tank of band 15 at the slow corner rises faster and
overshoots a little (t90 3.3 ns against 4.0 ns). tune declared a band
settled when one 0.5 ns block moved by under 0.5 %, which the flat top
of the overshoot met at 4.5 ns; its first window then read the amplitude
2.3 % apart in its halves and gave no frequency, so that the coverage
rows had no value at the slow corner. A band is now settled once two
blocks in a row move by under 0.5 %; band 15 then settles later and
every window holds (signoff sim of tune at the slow corner).

**Output buffer over 1.5 V while its bias arrives.** Read from the start
of the ramp, the buffer's pair reaches 1.673 V at the slow corner and
1.525 V at the typical corner with the reference through 0.2 pF (CI run
of commit ac38900), and 1.675 V at the slow corner on the bias before
the detector (a 14 ns cut of the startup deck). Its
bases sit 50 mV below vcc, so with a partial tail current the pair's
emitters are two nearly full Vbe below vcc while the collectors have
not yet dropped by the load. Earlier runs did not see it, because their
probes opened after the start-up. Not mended here; listed under the rows
vce_peak_whole and vce_peak_cold_high_whole.

**Base line settling behind the reference.** base_settling, 10 mV from
the start of the ramp, read 1.4 to 1.5 ns with an ideal reference and
5.41, 5.74 and 6.60 ns at the slow, typical and fast corners with the
detector (CI run of commit ac38900), against 5 ns. The base line now
waits for the reference, and the reference current alone took some 2 ns
to charge the pin's 0.2 pF up to the reference diode's Vbe before any
tail current flowed; the detector then released the clamp gradually as
vbt crept to its final value, and the base line followed it. A first
attempt, a second detector transistor in series with one on the
released side of the detector's inverter, so that the release would
snap, changed nothing (6.57 ns at fast in a one-band deck of the
oscillator); the likely cause, not read from its waveforms, is that the
inverter's output rises only once noref is nearly down. The fix
is a start-up kick, a 10 by 10 um MIM from vcc to the reference node,
which couples the node up towards one Vbe during the 1 ns ramp: 4.10,
3.51 and 3.29 ns at the fast, typical and slow corners (signoff sim of
startup), and t90 fell from 8.4 to 10.2 ns to 6.5 to 9.8 ns. With a
6 or 8 um MIM the fast corner read 5.87 and 5.12 ns (one-band deck). With
no capacitance on the pin the diode takes the excess: the tail legs
read 1.378 V at fast in the one-band deck.
