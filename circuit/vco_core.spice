* ------------------------------------------------------------------
* vco_core.spice  balanced Colpitts core
* ------------------------------------------------------------------

.subckt vco_core tp tn ep en vb vcc gnd

* core pair, Nx=4 keeps rcx+rci near 26 ohm for the current pulse
XQ1     tp      vb      ep      gnd     npn13G2 Nx=4
XQ2     tn      vb      en      gnd     npn13G2 Nx=4

* feedback, n = Cf1/(Cf1+Cf2+Cbe) near 0.29, series 0.18 pF
* Raised from n = 1/4 and 0.12 pF because the loaded emitter (gm near
* omega (Cf1+Cf2)) capped the start-up margin of the lowest bands at 1.45.
XCf1p   tp      ep      cap_cmim w=12.5u l=12.5u
XCf1n   tn      en      cap_cmim w=12.5u l=12.5u
XCf2p   ep      gnd     cap_cmim w=19u l=19u
XCf2n   en      gnd     cap_cmim w=19u l=19u

* base bypass to vcc
* The bases share one node, so the differential signal cancels there and
* the bypass only carries common mode. 0.15 pF on the 2.3 kohm base
* resistor gives a time constant of about 0.35 ns.
XCb     vb      vcc     cap_cmim w=10u l=10u

.ends vco_core
