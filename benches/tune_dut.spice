* ------------------------------------------------------------------
* tune_dut.spice  oscillator with its buffer and prescaler loads
* ------------------------------------------------------------------
* The tank carries the output buffer and the prescaler input followers.
* The first divider stage stands as its input load, 12 fF a side: the
* fundamental of its clock-input current against the follower's output
* was 11.9 to 12.3 fF with under 0.03 mS of conductance (bands 0, 7 and
* 15 at vtune 0.1, 0.6 and 1.1 V, typical corner, schematic stage on
* the extracted core, trap at 0.9 ps). The stage holds no device of the
* rows that tune serves, which cover the oscillator, the buffer and the
* prescaler input, and its 14 npn13G2 and 4 MOS took a fifth of each
* run. The startup bench runs every stage.

.subckt tune_dut tp tn outp outn vcc vdd gnd iref vtune vhold band3 band2 band1 band0 vbn
Xosc    tp tn vcc vdd gnd iref vtune vhold band3 band2 band1 band0 vbn  vco_osc
Xbuf    tp tn outp outn vbn vcc gnd                          out_buffer
Xinput  tp tn clockp clockn vbn vcc gnd                      prescaler_input

* first divider stage
XCstp   clockp  gnd     cparasitic c=12f
XCstn   clockn  gnd     cparasitic c=12f

* tank wiring to the buffer and prescaler
XCwtp   tp      gnd     cparasitic c=6f
XCwtn   tn      gnd     cparasitic c=6f
.ends tune_dut
