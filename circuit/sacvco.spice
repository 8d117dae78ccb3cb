* ------------------------------------------------------------------
* sacvco.spice  13 GHz LC VCO macro, top level
* ------------------------------------------------------------------

.subckt sacvco vcc vdd gnd iref vtune band3 band2 band1 band0 outp outn div_out

* oscillator and bias
Xosc    tp tn vcc vdd gnd iref vtune band3 band2 band1 band0 vbn  vco_osc

* output buffer into 100 ohm
Xbuf    tp tn outp outn vbn vcc gnd                         out_buffer

* divide by 64 and conversion to the logic supply
Xpre    tp tn divp divn vbn vcc gnd                         prescaler
Xcnv    divp divn div_out vbn vdd vcc gnd                   cml2cmos
Xdcnv   vdd gnd                                             decap_converter

* top-level wiring, tank to buffer and prescaler
XCwtp   tp      gnd     cparasitic c=6f
XCwtn   tn      gnd     cparasitic c=6f
XCwdp   divp    gnd     cparasitic c=4f
XCwdn   divn    gnd     cparasitic c=4f
XCwout  div_out gnd     cparasitic c=3f

.ends sacvco
