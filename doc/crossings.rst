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
kept outside signoff/ because CI runs every configuration there). The run
was made on 2026-12-23 on the tree of commit dae8f13, with the core, bank
and varactor simulated from their extracted layouts and the other blocks
from their schematics. After this run the varactor's coupling MIMs grew
from 6 to 6.3 um (see the design failures, "Varactor span after
extraction"); the crossings have not been run again on that varactor.

The table lists the crossings.

==================  =======  ========  ======  ========  =====  ========
Crossing            Process  Passives  HBT     vcc, vdd  Temp   Case
==================  =======  ========  ======  ========  =====  ========
slow                ss       wcs       wcs     2.25, 1.08  -20  (a)
slow_hot            ss       wcs       wcs     2.25, 1.08   85  (c)
fast_low            ff       bcs       bcs     2.25, 1.08   85  (b)
typical_cold_high   tt       typical   typical 2.75, 1.32  -20  (d)
fast_cold           ff       bcs       bcs     2.75, 1.32  -20  (d)
slow_fast_passives  ss       bcs       wcs     2.25, 1.08  -20  (e)
fast_slow_passives  ff       wcs       bcs     2.75, 1.32   85  (e)
==================  =======  ========  ======  ========  =====  ========

2 Results
=========

The first table gives the tune bench's figures at each crossing. Frequencies
are in GHz, overlap in %, swing in mVpp, voltages in V.

==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======
Crossing            f low   f high  Overlap  Swing  Vce    lv     A min  A max  Margin  t90 ns
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======
slow                11.19   13.85   33.1     437.8  1.345  1.212  0.348  0.469  1.307   12.3
slow_hot            11.21   13.78   4.1      0.7    1.242  1.134  0.000  0.386  1.118   15.9
fast_low            12.23   14.84   39.1     473.1  1.293  1.138  0.429  0.514  1.446   9.1
typical_cold_high   11.66   14.37   36.8     522.9  1.455  1.347  0.452  0.538  1.556   6.9
fast_cold           12.23   14.93   40.2     544.7  1.477  1.349  0.495  0.614  1.698   6.0
slow_fast_passives  12.17   14.73   38.5     430.3  1.387  1.214  0.418  0.500  1.457   8.8
fast_slow_passives  11.21   13.97   no run   no run 1.332  1.327  no run 0.489  1.356   no run
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======

The second table gives the one-band oscillator's amplitude (band 7, mid
vtune), the prescaler's divide ratio with the converter, and the output
buffer's swing into 100 ohm.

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

The prescaler, the converter and the buffer work at every crossing, and
coverage holds wherever the tune bench ran.

3 Failures
==========

**slow_hot.** The lowest bands barely start. The small-signal margin of
bands 0 to 4 is 1.12 to 1.21, and band 0 has grown to 0.8 mV at 22 ns, so
the bench finds a swing of 0.7 mVpp and the overlap that those bands give
is 4.1 %. Hot silicon gives less gm for the same tail current and more
on-resistance in the bank switches, and the low supply leaves the tank at
189 ohm a side in band 0. More current in bands 0 to 3 is held back by the
core's Vce when cold (1.477 V at fast_cold). A tail current that rises with
temperature would serve both, and is not built. The case is listed as
crossing-slow_hot in signoff/pending.

**fast_slow_passives.** The transient of band 1 did not start: its
operating point at time zero failed, and the bench found no frequency in
that band, so overlap, swing and start-up are not measured there. The other
fifteen bands ran (band 0 from 11.21 GHz with a margin of 1.36, band 15 to
13.97 GHz). The case is listed as crossing-fast_slow_passives.

**fast_cold and typical_cold_high.** The peak Vce is 1.477 V and 1.455 V,
under 1.5 V, and the rows vce_peak_cold_high and vce_peak_cold_high_whole
hold both cases at every CI run. The sg13_lv peak is 1.349 V at fast_cold,
the same cause as the listed row lv_peak_tuning, and the amplitude window
is missed as at the locked corners.

The amplitude window and the start-up margin are missed at most crossings,
as at the locked corners, and stay listed under their rows.
