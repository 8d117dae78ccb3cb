.. ------------------------------------------------------------------
.. run_times.rst  bench run times per corner
.. ------------------------------------------------------------------

==================
sacvco bench times
==================

1 Whole CI on two cores
=======================

The run of record is `taskset -c 0,1 bash .ci/run` on a clean clone of
commit 52755d7 beside the shared folder, with an empty HOME and a reduced
environment (PATH, HOME, PDK_ROOT, PDK, FLOW_HOME, PYTHON_EXE, CI), under
`/usr/bin/time -v`, on 2026-12-25 from 10:35:58 to 11:57:29 UTC. It
passed (SIGNOFF OPEN for sacvco and cap_bank with every failure on the
pending list, SIGNOFF PASS for varactor and vco_core, no failure off the
list).

===============================  ===============  ===================
Figure                           This run         Limit or budget
===============================  ===============  ===================
Wall time                        81 min 31 s      under 100 min
CPU time, user and system        151.2 CPU-min    about 170 CPU-min
Largest resident set             606 MiB
===============================  ===============  ===================

The commits after 52755d7 change only the documents, the README, the
pending list's text and the datasheet row script, which CI does not run,
so the run stands for them. No other job ran on the machine while it ran.

The later two-core run of commit ac38900 (the reference detector),
the same way on 2026-12-25 from 16:08:56, took 83 min 28 s and
155.5 CPU-min and failed: vco_core's core_gneg_ms at the fast corner,
2.790 mS against 2.91, was off the pending list (design failures,
section 9, "vco_core bench's off state with the emitter bleed"); sacvco and cap_bank
ended SIGNOFF OPEN with every other failure listed, varactor SIGNOFF
PASS, and the planted faults were caught (3 of 3, 740 s). In it tune took
50.2 min, startup 31.0 min for its six runs (the reference 10 ns late
added one, and the run is 50 ns long), pnoise 19.0, model 22.3,
prescaler 6.7, osc1 4.6, step 1.2 and buffer 0.3 min, summed elapsed
time over their run folders. The tables below are those of the run of
commit 52755d7.

2 Bench times
=============

signoff ran at most two jobs at once on the two cores. The table gives
each run's elapsed time, from its run folder's command file to its latest
file. The tcltest suite ran beside the sign-off at its start, so the
first tune runs' elapsed times are above their CPU times.

The cold runs at high supply (-20 C, 2.75 V and 1.32 V) are those of the
rows vce_peak_cold_high and vce_peak_cold_high_whole, and the model's
supply splits (vdd 1.08 V at the fast corner, 1.32 V at the slow corner)
those of its reach rows. Budgets are those of the plan's section 16.

=============  ========  ========  ========  ===========  ===========  =========  ===============
Bench          typical   slow      fast      cold or      cold or      Total      Budget
                                             split, typ.  split, fast
=============  ========  ========  ========  ===========  ===========  =========  ===============
tune           8.6 min   9.4 min   7.8 min   9.4 min      9.5 min      44.7 min   40 (8 a run)
startup        5.2 min   5.3 min   4.2 min   5.8 min      6.3 min      26.8 min   30 (6 a run)
pnoise         6.0 min   6.7 min   7.0 min   not run      not run      19.7 min   36 (12 a run)
model          4.8 min   4.6 min   4.6 min   4.6 min      4.5 min      23.1 min   20 (4 a run)
=============  ========  ========  ========  ===========  ===========  =========  ===============

The model's split columns are the slow corner with vdd 1.32 V and the
fast corner with vdd 1.08 V. The other benches took the times below, as
elapsed time summed over their run folders.

================================================  ==========  ================
Bench                                             Time        Budget
================================================  ==========  ================
prescaler: 8 samples, 4 supply splits, 2 ends     8.1 min     18 (1.5 a run)
osc1: 3 corners and 8 samples                     4.8 min
buffer: 8 samples                                 0.5 min
step: 3 corners                                   1.3 min
logic                                             seconds
osc1, buffer, logic and step together             6.6 min     6
flow (elapsed, its OpenROAD runs outside the      7.0 min     6
clone's folder)
planted faults (elapsed, two at once)             12.4 min    15
================================================  ==========  ================

The benches other than the planted faults account for 136 of the
151 CPU-minutes; the planted faults, the build, the tcltest suite and the
drawn blocks' configurations take the rest.

3 Where the budget is missed
============================

tune is 4.7 min over its 40, 7.8 to 9.5 min a run. Each run starts
sixteen bands from noise and reads three settled vtune windows in each,
at the 0.9 ps trap step that every frequency needs (design failures,
"Trap at 1 ps not converged at the top of the range"). The model bench
is 3.1 min over its 20 with the two supply splits, 4.5 to 4.8 min a run,
of which its 19 ngspice runs, one at a time, take 4.3 to 4.6 min and the
waveforms, table and Icarus 13 to 17 s. osc1, the
buffer, the logic and the step bench take 6.6 min against 6, and the
flow is 1 min over, most of it in detailed routing. The whole stays under
the plan's 170 CPU-min, and the two-core run under 100 minutes with
18 minutes to spare. Levers that keep every figure and are not built:
tune's start-ups driven by noise for fewer nanoseconds, as pnoise's now
are, and the two cold runs read at the bands that carry the Vce peak
rather than at all sixteen.
