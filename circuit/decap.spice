* ------------------------------------------------------------------
* decap.spice  on-die supply decoupling of vcc and vdd
* ------------------------------------------------------------------

* ------------------------------------------------------------ unit
* Four MIMs of the generator's largest size, 5.4 pF
.subckt decap_unit top gnd
XC1     top     gnd     cap_cmim w=30u l=30u
XC2     top     gnd     cap_cmim w=30u l=30u
XC3     top     gnd     cap_cmim w=30u l=30u
XC4     top     gnd     cap_cmim w=30u l=30u
.ends decap_unit

* ------------------------------------------------------------ oscillator
* The supply feed (about 1 nH and 0.5 ohm) rings with the macro's own
* few pF on vcc, and the 1 ns supply ramp excites that loop. Each branch
* is an rppd in series with MIM, so that the feed sees a resistance
* rather than a bare capacitor above some 100 MHz: the three vcc
* branches make 20 ohm and 81 pF (1.6 ns), the vdd branch 50 ohm and
* 54 pF (2.7 ns). In one-band tune decks on the extracted core (band 4,
* fast corner, 2026-12-24), the ideal source held vcc to 2.75 V and let
* the bias's xqns1 reach 1.558 V of Vce during the ramp; the feed with
* this block peaked vcc at 2.797 V and that Vce at 1.541 V, because the
* branches also slow the rise. A bare 1.35 pF at the tap feed took the
* same Vce to 1.579 V, and no decoupling left vcc ringing at 3 ns.
*
* The tank's common mode returns through the centre tap to vcc. With the
* feed and no decoupling it resonates near 3.5 GHz, below the 5 to
* 40 GHz of the common-mode row, at +30 to +31 mS (tune's .ac, bands 0,
* 7 and 15, typical and fast corners, the same day). The branches close
* that loop on the die through their resistance: +52 to +56 mS.
*
* The sg13_lv bank drivers on vdd sit at their 1.32 V limit at the fast
* corner, so the vdd branch must not let the ramp overshoot: with
* 100 ohm and 13.5 pF vdd peaked at 1.3266 V and the drivers at
* 1.3285 V; with this block vdd peaks at 1.3217 V and the drivers at
* 1.3250 V over the ramp (band 4, fast corner, the same runs), under
* the 1.3265 V that tune finds over every band at that corner.

.subckt decap vcc vdd gnd

* tap feed
XRtap   vcc     damp1   gnd     rppd w=10u l=2.05u b=0
XUtap1  damp1   gnd     decap_unit
XUtap2  damp1   gnd     decap_unit
XUtap3  damp1   gnd     decap_unit
XUtap4  damp1   gnd     decap_unit
XUtap5  damp1   gnd     decap_unit

* bias
XRbias  vcc     damp2   gnd     rppd w=10u l=2.05u b=0
XUbias1 damp2   gnd     decap_unit
XUbias2 damp2   gnd     decap_unit
XUbias3 damp2   gnd     decap_unit
XUbias4 damp2   gnd     decap_unit
XUbias5 damp2   gnd     decap_unit

* base bypass
XRbase  vcc     damp3   gnd     rppd w=10u l=2.05u b=0
XUbase1 damp3   gnd     decap_unit
XUbase2 damp3   gnd     decap_unit
XUbase3 damp3   gnd     decap_unit
XUbase4 damp3   gnd     decap_unit
XUbase5 damp3   gnd     decap_unit

* bank drivers
XRbank  vdd     damp4   gnd     rppd w=10u l=1.65u b=0
XUbank1 damp4   gnd     decap_unit
XUbank2 damp4   gnd     decap_unit
XUbank3 damp4   gnd     decap_unit
XUbank4 damp4   gnd     decap_unit
XUbank5 damp4   gnd     decap_unit
XUbank6 damp4   gnd     decap_unit
XUbank7 damp4   gnd     decap_unit
XUbank8 damp4   gnd     decap_unit
XUbank9 damp4   gnd     decap_unit
XUbank10 damp4  gnd     decap_unit

.ends decap
