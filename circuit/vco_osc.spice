* ------------------------------------------------------------------
* vco_osc.spice  oscillator: core, tail, coil, bank, varactor
* ------------------------------------------------------------------

.subckt vco_osc tp tn vcc vdd gnd iref vtune vhold band3 band2 band1 band0 vbn

Xcoil   tp tn vcc gnd                           tank_coil
Xcore   tp tn ep en vb vcc gnd                  vco_core
Xtail   ep en vbt vbc noref band3 band2 gnd     vco_tail
Xbias   iref vb vbt vbn vbc noref vcc gnd       bias
Xbank   tp tn band3 band2 band1 band0 vdd gnd   cap_bank
Xvar    tp tn vtune vhold vcc gnd               varactor
Xdec    vcc vdd gnd                             decap

.ends vco_osc
