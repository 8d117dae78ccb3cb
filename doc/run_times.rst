.. ------------------------------------------------------------------
.. run_times.rst  bench run times per corner
.. ------------------------------------------------------------------

==================
sacvco bench times
==================

1 Run times
===========

Every bench runs ngspice, Icarus or the OpenROAD flow on one thread. The
times below are those of the CI run of 2026-12-24 on commit 80873ec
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
tune           12.8 min  12.8 min  13.1 min  16.7 min     17.9 min     10 CPU-min
startup        10.7 min  10.4 min  12.3 min  12.8 min     14.3 min     20 CPU-min
pnoise         46.3 min  48.2 min  49.6 min  not run      not run      20 CPU-min, 60 min
model          3.9 min   3.9 min   4.3 min   not run      not run      12 CPU-min
osc1           18 s      18 s      24 s      not run      not run      none
logic          3 s       none      none      not run      not run      seconds
flow           7.6 min   none      none      not run      not run      5 CPU-min
=============  ========  ========  ========  ===========  ===========  ==================

The prescaler bench runs eight mismatch samples at the typical corner, 2.5
to 3.1 min each, and four supply-split runs, 2.6 to 3.3 min each (budget
2 CPU-min a sample). osc1 runs eight mismatch samples of 18 to 24 s, and
the buffer eight of under 6 s. The drawn blocks' own configurations
(vco_core, cap_bank, varactor) take about 10 s each, DRC included.

Four benches are over the architecture's budget: tune, pnoise, the
prescaler's samples and the flow. The flow took 5.5 min alone on one core
(`signoff sim signoff/sacvco.toml flow` of 2026-12-24), most of it in
detailed routing. pnoise gained its pushing run, some 7 CPU-min a
corner, with the low-frequency term, and took 42 to 45 min in the CI run
on commit be7fc7a and 46 to 50 min in this one, under its time-out of 60
minutes with some 17 % to spare at the fast corner. The model bench took
6.6 to 7.8 min a corner with the buffer and prescaler devices on the tank,
and 3.9 to 4.3 min with their capacitance in their place (design
failures, "The bank fault's rerun took CI past 60 minutes").

2 Whole CI
==========

The whole CI of commit 80873ec took 59.1 min on 8 cores (03:34 to 04:33
UTC), just under the 60 minutes of the architecture and far over its aim
of 30. The build, tcltest and the drawn blocks' configurations take about
a minute, and the unit tests run beside the sign-off. The sacvco
configuration's benches took 49.7 min, set by the three pnoise runs, and
its planted faults 8.8 min after them: a planted fault reruns its row at
each corner in turn once every bench has ended, so the bank fault's three
model runs follow the longest pnoise run. The CI run on commit be7fc7a,
with the slower model bench, took 61.3 min (benches 45.2 min, faults
15.6 min).

The margin to 60 minutes is under a minute, and the pnoise runs' times
moved by some 10 % between the two runs. What would bring the CI well
under 60 minutes, none of it built: a pnoise bench nearer its 20 CPU-min
(fewer search runs, a shorter undisturbed run, the pushing windows of the
smallest sources dropped) and a model bench that fits its table runs in
less simulated time.
