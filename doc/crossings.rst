.. ------------------------------------------------------------------
.. crossings.rst  blocks at the crossings of the operating range
.. ------------------------------------------------------------------

==================
sacvco crossings
==================

1 Corners
=========

The locked corners tie slow process to cold and low supplies and fast
process to hot and high supplies. The crossings below pair them the other
ways that the operating range allows. Each block's shortest bench was run
once at each of them by `make crossings` (crossings/sacvco_crossings.toml,
kept outside signoff/ because CI runs every configuration there). The
crossings were run twice, both times with the core, bank and varactor
simulated from their extracted layouts and the other blocks from their
schematics. The second run, on 2026-12-23 on the tree of commit 7ce9514
(21:16 to 21:34 UTC on 8 cores), stands; section 4 keeps the first, on the
tree of commit dae8f13, before the varactor's coupling MIMs grew from 6 to
6.3 um (design failures, "Varactor span after extraction") and before the
tank coil lost its K element (design failures, "ngspice heap crash in the
tune loop").

The table lists the crossings.

==================  =======  ========  =======  ==========  =====  ========
Crossing            Process  Passives  HBT      vcc, vdd    Temp   Case
==================  =======  ========  =======  ==========  =====  ========
slow                ss       wcs       wcs      2.25, 1.08  -20    (a)
slow_hot            ss       wcs       wcs      2.25, 1.08  85     (c)
fast_low            ff       bcs       bcs      2.25, 1.08  85     (b)
typical_cold_high   tt       typical   typical  2.75, 1.32  -20    (d)
fast_cold           ff       bcs       bcs      2.75, 1.32  -20    (d)
slow_fast_passives  ss       bcs       wcs      2.25, 1.08  -20    (e)
fast_slow_passives  ff       wcs       bcs      2.75, 1.32  85     (e)
==================  =======  ========  =======  ==========  =====  ========

2 Results
=========

The first table gives the tune bench's figures at each crossing in the run
on commit 7ce9514. Frequencies are in GHz, overlap in %, swing in mVpp,
voltages in V.

==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======
Crossing            f low   f high  Overlap  Swing  Vce    lv     A min  A max  Margin  t90 ns
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======
slow                11.17   13.84   38.7     436.5  1.343  1.218  0.345  0.464  1.298   12.5
slow_hot            11.22   13.77   20.3     0.5    1.240  1.138  0.000  0.381  1.112   15.9
fast_low            12.20   14.83   44.9     471.4  1.290  1.145  0.424  0.509  1.435   9.0
typical_cold_high   11.64   14.36   42.9     521.3  1.453  1.354  0.448  0.533  1.543   7.0
fast_cold           12.21   14.92   45.7     543.0  1.475  1.358  0.491  0.609  1.682   6.1
slow_fast_passives  12.15   14.72   44.5     428.4  1.387  1.221  0.414  0.495  1.446   9.0
fast_slow_passives  11.19   13.97   39.9     516.2  1.330  1.327  0.387  0.484  1.346   10.3
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======

The second table gives the one-band oscillator's amplitude (band 7, mid
vtune), the prescaler's divide ratio with the converter, and the output
buffer's swing into 100 ohm.

==================  ============  ===========  ============
Crossing            One band, V   Prescaler    Buffer, mVpp
==================  ============  ===========  ============
slow                0.405         64.04        506.5
slow_hot            0.292         64.03        491.7
fast_low            0.489         64.03        503.9
typical_cold_high   0.510         64.02        544.3
fast_cold           0.582         64.03        542.5
slow_fast_passives  0.471         64.04        464.8
fast_slow_passives  0.443         64.03        566.9
==================  ============  ===========  ============

The prescaler, the converter and the buffer work at every crossing, and
coverage holds at every crossing, the tightest end being 13.77 GHz at
slow_hot against 13.6 GHz.

3 Failures
==========

**slow_hot.** The lowest bands still do not start within the run. The
small-signal margin of bands 0 to 4 is 1.11 to 1.20; after the 22 ns
transient band 0 has grown to 1 mV at mid vtune and band 2 to 9 mV, so the
bench finds a swing of 0.5 mVpp and a smallest amplitude of 0.2 mV, and the
overlap that those bands give is 20.3 %. The one-band oscillator reaches
0.292 V in band 7. Hot silicon gives less gm for the same tail current and
more on-resistance in the bank switches, and the low supply leaves the
tank at about 190 ohm a side in band 0. More current in bands 0 to 3 is
held back by the core's Vce when cold (1.475 V at fast_cold). A tail
current that rises with temperature would serve both, and is not built.
The case stays listed as crossing-slow_hot in signoff/pending. The tune
bench of that run gave the bands that did not start a start-up time all
the same, so the table's 15.9 ns is that of band 3; with the bench of
commit 38c308b, which counts a band under 0.1 V as not started, `signoff
sim crossings/sacvco_crossings.toml tune --corner slow_hot` of 2026-12-23
reads bands 0 to 4 as not started and the worst start-up time as 1000 ns,
its other figures unchanged.

**fast_cold and typical_cold_high.** The peak Vce is 1.475 V and 1.453 V,
under 1.5 V, and the rows vce_peak_cold_high and vce_peak_cold_high_whole
hold both cases at every CI run. The sg13_lv peak is 1.358 V at fast_cold
and 1.354 V at typical_cold_high, on the varactor pair in the worst bands
(1.347 and 1.349 V in the first run, with 6.0 um coupling MIMs). The
pair's gate sits one threshold above vmid, which is highest cold at the
1.32 V logic supply, and takes the tank swing, largest there, through the
coupling MIM (design failures, "Varactor sg13_lv stress cold at high
supply"). No fix is built; the case is listed as
crossing-cold_high_varactor. The amplitude window is missed as at the
locked corners.

Since the varactor's gate bias moved from vdd to vcc (design failures,
"Varactor gate bias pushed by the logic supply"), tune at -20 C with vcc
2.75 V and vdd 1.32 V, which the CI runs for the row vce_peak_cold_high,
gives 1.347 V at typical and 1.346 V at fast process (CI run of commit
be7fc7a), still on the varactor pair. The crossings were not run again.
The whole-circuit run at the same condition (row vce_peak_cold_high_whole)
puts 1.330 V at typical and 1.327 V at fast process on the converter's
sg13_lv device xcnv.xmn2, in the CI runs of commits b08f157 and be7fc7a.
The converter runs on vdd, which is at its 1.32 V limit there. No fix is
built, and the case is listed as crossing-cold_high_converter.

**fast_slow_passives.** Every band ran. The sg13_lv peak is 1.327 V, the
smallest amplitude 0.387 V and the margin 1.346, the causes of the listed
rows lv_peak_tuning (a bank driver, as at the fast corner), amplitude_low
and startup_margin. In the first run
band 1 found no operating point at time zero; the second run differs from
the first in the coil, now written without the K element whose setup
corrupted ngspice's heap, and in the varactor's coupling MIMs, and band 1
started there with a margin of 1.38. The row crossing-fast_slow_passives
has left signoff/pending.

The amplitude window and the start-up margin are missed at most crossings,
as at the locked corners, and stay listed under their rows.

4 First run
===========

The first run was made on 2026-12-23 on the tree of commit dae8f13, with
6.0 um varactor coupling MIMs and the tank coil's K element. Its tune
figures are these, in the units of section 2.

==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======
Crossing            f low   f high  Overlap  Swing  Vce    lv     A min  A max  Margin  t90 ns
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======
slow                11.19   13.85   33.1     437.8  1.345  1.212  0.348  0.469  1.307   12.3
slow_hot            11.21   13.78   4.1      0.7    1.242  1.134  0.000  0.386  1.118   15.9
fast_low            12.23   14.84   39.1     473.1  1.293  1.138  0.429  0.514  1.446   9.1
typical_cold_high   11.66   14.37   36.8     522.9  1.455  1.347  0.452  0.538  1.556   6.9
fast_cold           12.23   14.93   40.2     544.7  1.477  1.349  0.495  0.614  1.698   6.0
slow_fast_passives  12.17   14.73   38.5     430.3  1.387  1.214  0.418  0.500  1.457   8.8
fast_slow_passives  11.21   13.97   none     none   1.332  1.327  none   0.489  1.356   none
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======

Its one-band, prescaler and buffer figures are these.

==================  ============  ===========  ============
Crossing            One band, V   Prescaler    Buffer, mVpp
==================  ============  ===========  ============
slow                0.408         64.04        506.5
slow_hot            0.300         64.03        491.7
fast_low            0.494         64.03        503.9
typical_cold_high   0.514         64.02        544.3
fast_cold           0.585         64.03        542.5
slow_fast_passives  0.475         64.04        464.8
fast_slow_passives  0.447         64.03        566.9
==================  ============  ===========  ============

In that run band 1 of fast_slow_passives found no operating point at time
zero, so its overlap, swing and start-up were not measured (the other
fifteen bands ran, band 0 from 11.21 GHz with a margin of 1.36), and
slow_hot's lowest bands barely started (overlap 4.1 %, swing 0.7 mVpp).
