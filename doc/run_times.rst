.. ------------------------------------------------------------------
.. run_times.rst  bench run times per corner
.. ------------------------------------------------------------------

==================
sacvco bench times
==================

1 Run times
===========

Every bench runs ngspice on one thread. The times below are those of the
CI run of 2026-12-23 on commit 7ce9514 (`.ci/run` on a clean clone, the
core, bank and varactor simulated from their extracted layouts), taken from
the run folders' file times. That run started nine single-thread runs at
once on the 8-core machine, so an elapsed time may be up to about 12 %
above the run's CPU time.

The table gives each bench's time at each corner against the budget of the
architecture, and the cold runs at high supply (-20 C, 2.75 V and 1.32 V)
that the rows vce_peak_cold_high and vce_peak_cold_high_whole add.

=============  ========  ========  ========  ===========  ===========  ==================
Bench          typical   slow      fast      typ., cold   fast, cold   Budget a corner
=============  ========  ========  ========  ===========  ===========  ==================
tune           14.1 min  14.6 min  14.9 min  15.4 min     17.1 min     10 CPU-min
startup        13.0 min  12.2 min  15.1 min  11.8 min     12.9 min     20 CPU-min
pnoise         39.4 min  40.8 min  42.0 min  not run      not run      20 CPU-min, 60 min
osc1           20 s      16 s      25 s      not run      not run      none
=============  ========  ========  ========  ===========  ===========  ==================

The prescaler bench runs eight mismatch samples at the typical corner, 3.1
to 3.5 min each, and four supply-split runs, 2.7 to 3.3 min each, about
37 CPU-min in all (budget 2 CPU-min a sample). osc1 runs eight mismatch
samples of 13 to 17 s, and the buffer eight of 2 to 3 s. The drawn blocks'
own configurations (vco_core, cap_bank, varactor) take about 10 s each,
DRC included.

Three benches are over the architecture's budget. tune (14 to 17 min
against 10) and pnoise (39 to 42 min against 20) took 5.1 and 17.0 min at
the typical corner in the CI run on commit 6f964e8, before the extracted
netlists of the core, bank and varactor replaced their schematics; how
much of the growth each change since then made was not measured. The
prescaler's samples (3.1 to 3.5 min against 2) also take 2.8 to 3.0 min
each when eight of them run alone on the eight cores (`signoff sim
signoff/sacvco.toml prescaler --corner typical` of 2026-12-23 on commit
69bfbaf), so they are over their budget; why they grew from the 2.0 min
of the run on commit 6f964e8 was not examined. pnoise stays under its
time-out of 60 minutes with about 30 % to spare, and it sets the CI's
length: the tune, startup and prescaler runs finish while the three
pnoise runs go on.

The whole CI took 44.5 minutes on 8 cores (20:15 to 20:59 UTC), under the
60 minutes of the architecture and over its aim of 30: tcltest, the
layouts and the drawn blocks' configurations take about a minute, the
sacvco configuration 42 min (its benches) and its planted fault 29 s.
