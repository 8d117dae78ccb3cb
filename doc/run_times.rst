.. ------------------------------------------------------------------
.. run_times.rst  bench run times per corner
.. ------------------------------------------------------------------

==================
sacvco bench times
==================

1 Whole CI on two cores
=======================

The run of record is `taskset -c 0,1 bash .ci/run` on a clean clone of
commit d042747 beside the shared folder, with an empty HOME and a reduced
environment (PATH, HOME, PDK_ROOT, PDK, FLOW_HOME, PYTHON_EXE, CI), under
`/usr/bin/time -v`, on 2026-12-25 from 20:34:53 to 22:04:29 UTC. It
passed (SIGNOFF OPEN for sacvco and cap_bank with every failure on the
pending list, SIGNOFF PASS for varactor and vco_core, no failure off the
list, the planted faults caught, 3 of 3 in 799 s).

===============================  ===============  ===================
Figure                           This run         Limit or budget
===============================  ===============  ===================
Wall time                        89 min 36 s      under 100 min
CPU time, user and system        166.7 CPU-min    about 170 CPU-min
Largest resident set             606 MiB
===============================  ===============  ===================

The commits after d042747 change only the documents, the README, the
pending list's text and comments in the bias schematic and the
Makefile, none of which changes a simulated line or a build step, so the
run stands for them.
No other job ran on the machine while it ran.

The earlier two-core runs, the same way on 2026-12-25: of commit 52755d7
(before the reference detector), 81 min 31 s and 151.2 CPU-min, passed;
of commit ac38900 (the reference detector), 83 min 28 s and
155.5 CPU-min, failed on vco_core's core_gneg_ms at the fast corner,
2.790 mS against 2.91, which was off the pending list (design failures,
section 9, "vco_core bench's off state with the emitter bleed"). Against
the run of ac38900, this run's tune took 54.0 min instead of 50.2 and
startup 34.3 min instead of 31.0 on the same settings.

The later two-core run of commit 3bd7a22 (the merged-netlist note in
the datasheet and the build's comment, no simulated line changed), the
same way on 2026-12-25 from 22:10:58 to 23:34:40 UTC, passed in
83 min 42 s and 155.7 CPU-min, with every row's figure equal to those of
the run of d042747 (the datasheet's row tables regenerated from it
compare equal) and the planted faults caught (3 of 3, 764 s). Beside it,
outside its two cores, a signoff sim of tune at the slow corner with
Magic's netlists of the bank and varactor ran on cores 4 to 7 until
23:02, and one ngspice run of its band 15 on cores 4 and 5 until 23:11.
In it tune took 51.2 min, startup 31.7, pnoise 18.7 and model 21.2.

2 Bench times
=============

signoff ran at most two jobs at once on the two cores. The table gives
each run's elapsed time, from its run folder's oldest file to its latest
file. The tcltest suite ran beside the sign-off at its start and shared
the two cores with the first tune runs; their CPU times were not read.

The cold runs at high supply (-20 C, 2.75 V and 1.32 V) are those of the
rows vce_peak_cold_high and vce_peak_cold_high_whole, and the model's
supply splits (vdd 1.08 V at the fast corner, 1.32 V at the slow corner)
those of its reach rows. startup also runs the fast corner with the
reference 10 ns late (row vce_peak_late_reference), 5.1 min, counted in
its total. Budgets are those of the plan's section 16.

=============  ========  ========  ========  ===========  ===========  =========  ===============
Bench          typical   slow      fast      cold or      cold or      Total      Budget
                                             split, typ.  split, fast
=============  ========  ========  ========  ===========  ===========  =========  ===============
tune           10.1 min  11.6 min  10.3 min  10.9 min     11.0 min     54.0 min   40 (8 a run)
startup        5.0 min   5.6 min   5.4 min   6.4 min      6.9 min      34.3 min   30 (6 a run)
pnoise         6.3 min   6.7 min   7.0 min   not run      not run      19.9 min   36 (12 a run)
model          4.9 min   4.0 min   4.8 min   4.9 min      4.1 min      22.7 min   20 (4 a run)
=============  ========  ========  ========  ===========  ===========  =========  ===============

The model's split columns are the slow corner with vdd 1.32 V and the
fast corner with vdd 1.08 V. The other benches took the times below, as
elapsed time summed over their run folders.

================================================  ==========  ================
Bench                                             Time        Budget
================================================  ==========  ================
prescaler: 8 samples, 4 supply splits, 2 ends     6.7 min     18 (1.5 a run)
osc1: 3 corners and 8 samples                     5.2 min
buffer: 8 samples                                 0.4 min
step: 3 corners                                   1.5 min
logic                                             seconds
osc1, buffer, logic and step together             7.1 min     6
flow (elapsed, its OpenROAD runs outside the      6.0 min     6
clone's folder)
planted faults (elapsed, two at once)             13.3 min    15
================================================  ==========  ================

The benches other than the planted faults account for 151 of the
167 CPU-minutes; the planted faults, the build, the tcltest suite and the
drawn blocks' configurations take the rest.

3 Where the budget is missed
============================

tune is 14.0 min over its 40, 10.1 to 11.6 min a run. Each run starts
sixteen bands from noise and reads three settled vtune windows in each,
at the 0.9 ps trap step that every frequency needs (design failures,
"Trap at 1 ps not converged at the top of the range"), and now takes a
band as settled only after two calm blocks. startup is 4.3 min over its
30 with its sixth run, the late reference, and runs of 50 ns. The model
bench is 2.7 min over its 20 with the two supply splits, 4.0 to 4.9 min
a run. osc1, the buffer, the logic and the step bench take 7.1 min
against 6. The whole stays under the plan's 170 CPU-min, and the
two-core run under 100 minutes with 10 minutes to spare. Levers that
keep every figure and are not built: tune's start-ups driven by noise
for fewer nanoseconds, as pnoise's now are, and the two cold runs read
at the bands that carry the Vce peak rather than at all sixteen.
