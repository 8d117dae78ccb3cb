.. ------------------------------------------------------------------
.. run_times.rst  bench run times per corner
.. ------------------------------------------------------------------

==================
sacvco bench times
==================

1 Run times
===========

Every bench runs ngspice, Icarus or the OpenROAD flow on one thread. The
times below are those of the CI run of 2026-12-24 on commit 65dc852
(`.ci/run` on a clean clone with an empty HOME, the core, bank and
varactor simulated from their extracted layouts), taken from each run
folder's command file and its latest file. signoff ran up to eight
single-thread runs at once on the 8-core machine, so an elapsed time can
be above the run's CPU time.

The table gives each bench's time at each corner against the budget of the
architecture, and the cold runs at high supply (-20 C, 2.75 V and 1.32 V)
that the rows vce_peak_cold_high and vce_peak_cold_high_whole add.

=============  ========  ========  ========  ===========  ===========  ==================
Bench          typical   slow      fast      typ., cold   fast, cold   Budget a corner
=============  ========  ========  ========  ===========  ===========  ==================
tune           13.8 min  14.2 min  14.6 min  15.0 min     16.4 min     10 CPU-min
startup        12.2 min  11.0 min  13.3 min  11.2 min     12.2 min     20 CPU-min
pnoise         38.0 min  39.8 min  41.0 min  not run      not run      20 CPU-min, 60 min
model          3.9 min   3.8 min   4.3 min   not run      not run      12 CPU-min
osc1           19 s      19 s      18 s      not run      not run      none
logic          4 s       none      none      not run      not run      seconds
flow           7.3 min   none      none      not run      not run      5 CPU-min
=============  ========  ========  ========  ===========  ===========  ==================

The prescaler bench runs eight mismatch samples at the typical corner, 2.7
to 3.3 min each, and four supply-split runs, 2.4 to 3.2 min each (budget
2 CPU-min a sample). osc1 runs eight mismatch samples of 16 to 19 s, and
the buffer eight of under 6 s. The drawn blocks' own configurations
(vco_core, cap_bank, varactor) take 9 to 14 s each, DRC included.

Four benches are over the architecture's budget: tune, pnoise, the
prescaler's samples and the flow. The flow took 5.5 min alone on one core
(`signoff sim signoff/sacvco.toml flow` of 2026-12-24), most of it in
detailed routing. pnoise gained its pushing run, some 7 CPU-min a
corner, with the low-frequency term, and took 46 to 50 min in the CI run
on commit 80873ec with 30 ns of settling before the injections, and 54 to
57 min in a rerun of that commit, 3 min from its time-out. With 12 ns of
settling it takes 38 to 41 min, a third under its time-out of 60 minutes
(design failures, "The phase-noise runs came within 3 min of their
time-out"). The model bench took 6.6 to 7.8 min a corner with the buffer
and prescaler devices on the tank, and 3.9 to 4.3 min with their
capacitance in their place (design failures, "The bank fault's rerun took
CI past 60 minutes").

2 Whole CI
==========

The whole CI of commit 65dc852 took 50.4 min on 8 cores (07:23 to 08:14
UTC), under the 60 minutes of the architecture and over its aim of 30.
The build, tcltest and the drawn blocks' configurations take about a
minute, and the unit tests run beside the sign-off. The sacvco
configuration's benches took 41.1 min, set by the three pnoise runs, and
its planted faults 8.7 min after them: a planted fault reruns its row at
each corner once every bench has ended, so the bank fault's three model
runs follow the longest pnoise run. The build folder came to 136 MB,
which signoff copies with the project for each fault.

Earlier whole runs: commit 80873ec took 59.1 min (benches 49.7 min,
faults 8.8 min), and a rerun of commit 695f1b0, whose benches equal those
of 80873ec, 68.4 min (benches 57.1 min, faults 10.5 min) on the same
machine. The same benches thus moved by 15 to 17 % between runs, and the
margin of 9.6 min to 60 minutes takes a pnoise run 23 % slower than in
this run. The CI run of commit 0327fa5, whose benches equal those of
65dc852, took 54.8 min, with the pnoise runs at 39.8 to 45.3 min and a
margin of 5.2 min. What would bring the CI nearer its aim, none of it built: a
pnoise bench nearer its 20 CPU-min (fewer search runs, an ISF schedule
taken from a short reference run, the pushing windows of the smallest
sources dropped) and a model bench that fits its table runs in less
simulated time.
