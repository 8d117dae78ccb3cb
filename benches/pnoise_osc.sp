* ------------------------------------------------------------------
* pnoise_osc.sp  oscillator fragment for the phase-noise estimate
* ------------------------------------------------------------------
.include $ROOT/circuit/vco_osc.spice

* ------------------------------------------------------------ supplies
* The dc values set the operating point of the .noise run, and the
* transient starts from rest on the ramps.
Vcc     vccs    0       dc {vdd} PWL(0 0 1n {vdd})
Rcc     vccs    vcc     0.1
Vdd     vdds    0       dc {vdd_logic} PWL(0 0 1n {vdd_logic})
Rdd     vdds    vdd     0.1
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
Xosc    tp tn vcc vdd 0 iref vtune band3 band2 band1 band0 vbn vco_osc

* tank loads, per side: buffer input 4.6 fF and prescaler input 3.3 fF
* (small-signal at 13 GHz, typical corner) and 6 fF of top-level wiring
XLp     tp      0       cparasitic c=14f
XLn     tn      0       cparasitic c=14f

* ------------------------------------------------------------ start-up noise
* 4.1e-23 A^2/Hz at each collector from the tank's .noise, held for 1 ps,
* independent on each side. The estimator reseeds every run, so the noise
* is the same in the runs that it compares.
Inp     tp      0       dc 0 trrandom(2 1p 0 4.5u 0)
Inn     tn      0       dc 0 trrandom(2 1p 0 4.5u 0)
