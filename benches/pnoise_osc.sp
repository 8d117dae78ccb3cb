* ------------------------------------------------------------------
* pnoise_osc.sp  oscillator fragment for the phase-noise estimate
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice
.include $ROOT/benches/supply_feed.spice

* ------------------------------------------------------------ supplies
* The dc values set the operating point of the .noise run, and the
* transient starts from rest on the ramps. Each ideal source returns
* through a node of its own, where the estimator steps it to measure
* the supply's pushing.
Vcc     vccs    vccr    dc {vdd} PWL(0 0 1n {vdd})
Xfeedcc vccs    vcc     supply_feed
Vdd     vdds    vddr    dc {vdd_logic} PWL(0 0 1n {vdd_logic})
Xfeeddd vdds    vdd     supply_feed
Iref    vcc     iref    dc 100u PWL(0 0 1n 100u)

* ------------------------------------------------------------ controls
* The estimator sets the band code and vtune nearest 13 GHz at its corner
* by alterparam. Code 9 at half the logic supply is only the default.
.param code = 9
.param vtune_level = {vdd_logic/2}
.param level3 = {vdd_logic*floor(code/8)}
.param level2 = {vdd_logic*(floor(code/4) - 2*floor(code/8))}
.param level1 = {vdd_logic*(floor(code/2) - 2*floor(code/4))}
.param level0 = {vdd_logic*(code - 2*floor(code/2))}
Vb3     b3s     0       dc {level3} PWL(0 0 1n {level3})
Vb2     b2s     0       dc {level2} PWL(0 0 1n {level2})
Vb1     b1s     0       dc {level1} PWL(0 0 1n {level1})
Vb0     b0s     0       dc {level0} PWL(0 0 1n {level0})
Rb3     b3s     band3   1k
Rb2     b2s     band2   1k
Rb1     b1s     band1   1k
Rb0     b0s     band0   1k
Vtn     vtunes  0       dc {vtune_level} PWL(0 0 1n {vtune_level})
Rtn     vtunes  vtune   1k

* ------------------------------------------------------------ oscillator
Xosc    tp tn vcc vdd 0 iref vtune vhold band3 band2 band1 band0 vbn vco_osc

* tank loads, per side: buffer input 4.6 fF and prescaler input 3.3 fF
* (small-signal at 13 GHz, typical corner) and 6 fF of top-level wiring
XLp     tp      0       cparasitic c=14f
XLn     tn      0       cparasitic c=14f

* ------------------------------------------------------------ shared sources
* Sources common to both halves give nothing in the differential .noise.
* The estimator steps them one after another and adds their frequency
* modulation at 1 MHz. Each current moves its node by about 5 mV, or the
* tail current by 2 %, and each supply is stepped by 5 mV at its ideal
* source. Each source stays on once stepped, and its window is read over
* its last 1.5 ns, after its own settling, which reads every pushing
* within 3.5 % of 10 ns windows at the three corners. vdd, vb, vbt, vcc
* and vg settle with time constants of 1 to 2 ns through the bank drivers,
* the base bias, the bias mirror and the varactor's gate bias, and the
* small steps go ahead of the large varactor ones, whose slow remainder
* would swamp them.
*pushing  vdd    supply   5m    8n   vdd vddr
*pushing  vb     node     2.5u  8n   xosc.vb
*pushing  tail   current  35u   5n   xosc.ep xosc.en
*pushing  vbt    node     0.7u  6n   xosc.vbt
*pushing  vbc    node     3.4u  5n   xosc.vbc
*pushing  vcc    supply   5m    7n   vcc vccr
*pushing  vtune  node     5u    5n   vtune
*pushing  vg     node     6u    6n   xosc.xvar.vg

* ------------------------------------------------------------ start-up noise
* 4.1e-23 A^2/Hz at each collector from the tank's .noise, independent on
* each side, drawn every 10 ps for the first 5 ns from the header's seed,
* so that the noise is the same in the runs that the estimator compares.
*startnoise  tp  4.1e-23  10p  5n
*startnoise  tn  4.1e-23  10p  5n
