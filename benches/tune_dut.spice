* ------------------------------------------------------------------
* tune_dut.spice  oscillator with its buffer and prescaler loads
* ------------------------------------------------------------------
* The tank carries the output buffer, the prescaler input followers
* and the first divider stage, sized as in the prescaler.

.subckt tune_dut tp tn outp outn vcc vdd gnd iref vtune band3 band2 band1 band0 vbn
Xosc    tp tn vcc vdd gnd iref vtune band3 band2 band1 band0 vbn  vco_osc
Xbuf    tp tn outp outn vbn vcc gnd                          out_buffer
Xinput  tp tn clockp clockn vbn vcc gnd                      prescaler_input
Xstage1 clockp clockn q1p q1n f1p f1n vbn vcc gnd            cml_div2
+ tail_units=14 load=214 follower_units=6

* tank wiring to the buffer and prescaler
XCwtp   tp      gnd     cparasitic c=6f
XCwtn   tn      gnd     cparasitic c=6f
.ends tune_dut
