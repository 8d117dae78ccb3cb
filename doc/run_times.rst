.. ------------------------------------------------------------------
.. run_times.rst  bench run times per corner
.. ------------------------------------------------------------------

==================
sacvco bench times
==================

1 Whole CI on two cores
=======================

The run of record is `taskset -c 0,1 bash .ci/run` on a clean clone of
commit ded0537 with an empty HOME and a reduced environment (PATH, HOME,
PDK_ROOT, PDK, FLOW_HOME, PYTHON_EXE, CI), under `/usr/bin/time -v`, on
2026-12-24 from 23:54:54 to 01:20:51 UTC. It passed (SIGNOFF OPEN for
sacvco and cap_bank with every failure on the pending list, SIGNOFF PASS
for varactor and vco_core, no failure off the list).

===============================  ===============  ===================
Figure                           This run         Limit or budget
===============================  ===============  ===================
Wall time                        85 min 56 s      under 100 min
CPU time, user and system        158.1 CPU-min    about 170 CPU-min
Largest resident set             606 MiB
===============================  ===============  ===================

The commits after ded0537 change only the documents, the README, the
pending list's text and the plot script, which CI does not run, so the
run stands for them. While it ran, the machine's other six cores carried
`make crossings` (23:55 to 00:14), a `make sim` trial on a fresh clone
(00:36 to 00:42) and five single-bench reruns (00:38 to 01:02); the CI's
processes were held to cores 0 and 1 throughout.

2 Bench times
=============

signoff ran at most two jobs at once on the two cores. The table gives
each run's elapsed time, from its run folder's command file to its latest
file. A sampler read the CPU time of every process under the clone every
3 s from 00:24 on; where it saw a run, its CPU time is within 2 % of the
elapsed time below (startup typical 299.7 s of CPU in 303 s, tune's cold
typical run 641.5 s in 646 s). The tcltest suite ran beside the sign-off
at its start, so the first tune runs' elapsed times are above their CPU
times.

The cold runs at high supply (-20 C, 2.75 V and 1.32 V) are those of the
rows vce_peak_cold_high and vce_peak_cold_high_whole. Budgets are those of
the plan's section 16.

=============  ========  ========  ========  ===========  ===========  =========  ===============
Bench          typical   slow      fast      typ., cold   fast, cold   Total      Budget
=============  ========  ========  ========  ===========  ===========  =========  ===============
tune           9.6 min   10.7 min  10.1 min  10.8 min     10.8 min     52.0 min   40 (8 a run)
startup        5.0 min   5.0 min   5.6 min   7.3 min      7.4 min      30.4 min   30 (6 a run)
pnoise         6.2 min   7.0 min   7.0 min   not run      not run      20.1 min   36 (12 a run)
model          4.9 min   4.6 min   4.9 min   not run      not run      14.4 min   12 (4 a run)
=============  ========  ========  ========  ===========  ===========  =========  ===============

The model bench's ngspice and Icarus processes took 12.7 CPU-min of its
14.4 min; the rest is its Tcl reading the waveforms. The other benches
took the times below, as CPU time from the sampler.

================================================  ==========  ================
Bench                                             CPU         Budget
================================================  ==========  ================
prescaler: 8 samples, 4 supply splits, 2 ends     8.5 min     18 (1.5 a run)
osc1: 3 corners and 8 samples                     5.2 min
buffer: 8 samples                                 17 s
step: 3 corners                                   1.4 min
logic                                             about 4 s
osc1, buffer, logic and step together             6.9 min     6
flow (elapsed, its OpenROAD runs outside the      7.1 min     6
clone's folder)
planted faults (elapsed, two at once)             14.6 min    15
================================================  ==========  ================

The benches account for 139 of the 158 CPU-minutes; the rest is the
planted faults' part beyond the sampler's view, the build, the tcltest
suite and the drawn blocks' configurations.

3 Where the budget is missed
============================

tune is 12 CPU-min over its 40. Its three locked runs took 7.7 to 8.8 min
and its cold runs 8.6 to 8.9 min in `signoff sim` runs of commit 1832d5d,
each alone on a core, against 10.1 to 10.8 min here. Each run starts
sixteen bands from noise and reads three settled vtune windows in each,
at the 0.9 ps trap step that every frequency needs (design failures,
"Trap at 1 ps not converged at the top of the range"). The model bench, at the same step, is 2.4 min over
its 12 in elapsed time (0.7 min in its simulators' CPU time); osc1, the
buffer and the logic take 5.5 min of their 6, and 6.9 min with the step
bench, which the plan does not name; the flow is 1.1 min over, most of it
in detailed routing. The whole stays
under the plan's 170 CPU-min, and the two-core run under 100 minutes with
14 minutes to spare. Levers that keep every figure and are not built:
tune's start-ups driven by noise for fewer nanoseconds, as pnoise's now
are, and the two cold runs read at the bands that carry the Vce peak
rather than at all sixteen.
