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
kept outside signoff/ because CI runs every configuration there), with the
core, bank and varactor simulated from their extracted layouts and the
other blocks from their schematics. The run that stands was made on
2026-12-24 on the tree of commit ded0537, whose circuits and benches equal
those of 3bc2ec3 (23:55 to 00:14 UTC, on six cores): frequencies read at
trap with a 0.9 ps maximum step, the supplies fed through 1 nH and
0.5 ohm, the block decap in place and vtune held at 0.45 vdd_logic
between levels. Section 4 keeps a summary of the earlier runs.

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

The first table gives the tune bench's figures at each crossing.
Frequencies are in GHz, overlap in %, swing in mVpp, voltages in V; tail
is the tail legs' smallest Vce over the settled windows.

==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======  =====
Crossing            f low   f high  Overlap  Swing  Vce    lv     A min  A max  Margin  t90 ns  Tail
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======  =====
slow                11.24   13.92   38.7     430.9  1.342  1.238  0.346  0.477  1.297   9.4     0.472
slow_hot            none    none    none     0.0    1.468  1.161  0.000  0.397  1.111   1000    none
fast_low            12.27   14.92   44.9     467.5  1.290  1.156  0.434  0.522  1.433   7.9     0.666
typical_cold_high   11.71   14.45   42.6     515.9  1.452  1.345  0.459  0.536  1.542   6.1     0.938
fast_cold           12.29   15.02   46.4     536.8  1.472  1.337  0.497  0.601  1.681   5.4     0.997
slow_fast_passives  12.23   14.83   44.5     424.6  1.409  1.256  0.424  0.509  1.445   7.2     0.579
fast_slow_passives  11.26   14.05   40.1     511.5  1.330  1.327  0.385  0.499  1.346   10.1    0.972
==================  ======  ======  =======  =====  =====  =====  =====  =====  ======  ======  =====

The second table gives the one-band oscillator's amplitude (band 7, mid
vtune), the prescaler's divide ratio with the converter, and the output
buffer's swing into 100 ohm.

==================  ============  ===========  ============
Crossing            One band, V   Prescaler    Buffer, mVpp
==================  ============  ===========  ============
slow                0.402         64.015       506.5
slow_hot            0.306         64.013       491.7
fast_low            0.484         64.015       503.9
typical_cold_high   0.501         64.010       544.3
fast_cold           0.563         64.012       542.5
slow_fast_passives  0.472         64.014       464.8
fast_slow_passives  0.435         64.019       566.9
==================  ============  ===========  ============

The prescaler, the converter and the buffer work at every crossing.
Coverage holds at every crossing where every band reads, the tightest
ends being 11.26 GHz at fast_slow_passives against 12.4 GHz and 13.92 GHz
at slow against 13.6 GHz. The tail's smallest Vce is 0.472 V or more
wherever the tail runs.

3 Failures
==========

**slow_hot.** The lowest bands still do not start properly within the
run. Band 0, with a small-signal margin of 1.111, does not start, so the
bench gives it no frequency, a swing of 0, a start-up time of 1000 ns and
no tail Vce, and the row figures that take every band (f low, f high,
overlap, swing, tail) carry its sentinels. Bands 1, 2 and 4 start late
(t90 of 14 to 18 ns) and are still growing at the high vtune level, whose
window the bench refuses because its halves differ. tune gives no
frequency for a refused window, which fails coverage and overlap, but
still counts its amplitude, swing and tail Vce, so the A max and Vce
columns at slow_hot take in those still-growing windows. The bands that read
run from 11.33 GHz (band 1 at 0.1 V) to 13.87 GHz (band 15), mid-vtune
amplitudes of 0.24 to 0.39 V, with the tail's Vce 0.593 to 0.617 V. The
one-band oscillator reaches 0.306 V in band 7. Hot silicon gives less gm
for the same tail current and more on-resistance in the bank switches,
and the low supply leaves the tank at about 190 ohm a side in band 0.
More current in bands 0 to 3 is held back by the core's Vce when cold
(1.472 V at fast_cold). A tail current that rises with temperature would
serve both, and is not built. The case stays listed as crossing-slow_hot.
The Vce of 1.468 V is that of the buffer's emitter follower xbuf.xq2 in
band 0, whose tank sits still at its operating point.

**fast_cold and typical_cold_high.** The peak Vce is 1.472 V and 1.452 V,
under 1.5 V, and the rows vce_peak_cold_high and vce_peak_cold_high_whole
hold both cases at every CI run. The sg13_lv peak is 1.337 V at fast_cold
and 1.345 V at typical_cold_high, on the varactor pair (xosc.xvar.x0 and
x6). The pair's gate sits one threshold above vmid and takes the tank
swing, largest there, through the coupling MIM (design failures,
"Varactor sg13_lv stress cold at high supply"). No fix is built; the case
is listed as crossing-cold_high_varactor. The hold replicas added since
(commit 52755d7) draw 21 uA from the gate bias and lower it by some
20 mV, and signoff sim runs of tune at the two conditions with the stress
probes kept to the varactor's devices read 1.311 V at fast_cold and
1.320 V at typical_cold_high on the pair. The whole circuit at the same
condition (row vce_peak_cold_high_whole) puts the largest sg13_lv stress
on the converter, which runs on vdd, at its 1.32 V limit there; the case
is listed as crossing-cold_high_converter with the figures of the CI run.
The amplitude window is missed as at the locked corners.

**fast_slow_passives.** Every band ran. The sg13_lv peak is 1.327 V on a
bank driver (xosc.xbank.x7), the smallest amplitude 0.385 V and the
margin 1.346, the causes of the listed rows lv_peak_tuning (a bank driver,
as at the fast corner), amplitude_low and startup_margin.

The amplitude window and the start-up margin are missed at most crossings,
as at the locked corners, and stay listed under their rows.

4 Earlier runs
==============

Two earlier runs were made on 2026-12-23, on the trees of commits
dae8f13 and 7ce9514, at gear with a 2 ps maximum step and with
ideal supplies at the pins. Their frequencies read 0.6 to 1.1 % low
(design failures, "Trap at 1 ps not converged at the top of the range")
and none of their figures stands. The first, with 6.0 um varactor
coupling MIMs and the tank coil's K element, found no operating point at
time zero for band 1 of fast_slow_passives; the coil without the K
element cured it (design failures, "ngspice heap crash in the tune
loop"). At slow_hot bands 0 to 4 barely started or did not start in
either, with overlaps of 4.1 and 20.3 %. At fast_cold the sg13_lv peak on the varactor
pair was 1.349 to 1.358 V, and the one-band amplitude 0.582 to 0.585 V.
