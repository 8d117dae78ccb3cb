* ------------------------------------------------------------------
* sacvco.spice  13 GHz LC VCO macro, top level
* ------------------------------------------------------------------

.subckt sacvco vcc vdd gnd iref vtune vhold band3 band2 band1 band0 outp outn div_out

* oscillator and bias
Xosc    tp tn vcc vdd gnd iref vtune vhold band3 band2 band1 band0 vbn  vco_osc

* output buffer into 100 ohm
Xbuf    tp tn outp outn vbn vcc gnd                         out_buffer

* divide by 64 and conversion to the logic supply
Xpre    tp tn divp divn vbn vcc gnd                         prescaler
Xcnv    divp divn div_out vbn vdd vcc gnd                   cml2cmos

* converter's decoupling, 100 ohm and 27 pF, the bank drivers' time
* constant, so that the two vdd branches together keep the ramp from
* overshooting
XRdcnv  vdd     dcnv    gnd     rppd w=5u l=1.65u b=0
XUdcnv1 dcnv    gnd     decap_unit
XUdcnv2 dcnv    gnd     decap_unit
XUdcnv3 dcnv    gnd     decap_unit
XUdcnv4 dcnv    gnd     decap_unit
XUdcnv5 dcnv    gnd     decap_unit

* top-level wiring, tank to buffer and prescaler
XCwtp   tp      gnd     cparasitic c=6f
XCwtn   tn      gnd     cparasitic c=6f
XCwdp   divp    gnd     cparasitic c=4f
XCwdn   divn    gnd     cparasitic c=4f
XCwout  div_out gnd     cparasitic c=3f

.ends sacvco
