* ------------------------------------------------------------------
* vco_tail.spice  degenerated npn tail with band-stepped legs
* ------------------------------------------------------------------
* The tank resistance grows with frequency, so the current steps down
* with band3 and band2 to hold the core amplitude.

.subckt vco_tail ep en vbt vbc noref band3 band2 gnd

* main legs, about 1.5 mA at 0.54 V across the degeneration
XQtp    ep      vbt     tep     gnd     npn13G2 Nx=2
XQtn    en      vbt     ten     gnd     npn13G2 Nx=2
XRtp    tep     gnd     gnd     rppd w=2u l=2.4u b=0
XRtn    ten     gnd     gnd     rppd w=2u l=2.4u b=0

* stepped legs, mirrors of the 100 uA vbc unit (10u/0.5u)
* An off npn leg would hold the full emitter voltage plus swing (1.64 V)
* across its collector and emitter, so the legs are hv MOS. Their gates
* come from vbc rather than vbt, so that the leg current follows the
* reference over the corners and not the hv threshold.
* band3 legs about 0.4 mA, band2 legs about 0.19 mA. Centring each group
* of bands in the amplitude window asked 0.34 mA of the band3 legs. They
* carry more for the start-up margin of the lowest bands at the slow
* corner, which the bank's on-state loss sets when cold, and less than
* that margin asks, because the core's Vce at -20 C and 2.75 V in the
* fast corner's bands 0 to 3 comes within 20 mV of 1.5 V.
XM3p    ep      vbx3    gnd     gnd     sg13_hv_nmos w=40u l=0.5u ng=8 as=10p ad=7.5p ps=48.3u pd=35u
XM3n    en      vbx3    gnd     gnd     sg13_hv_nmos w=40u l=0.5u ng=8 as=10p ad=7.5p ps=48.3u pd=35u
XM2p    ep      vbx2    gnd     gnd     sg13_hv_nmos w=18.7u l=0.5u ng=4 as=5.3p ad=3.5p ps=24.7u pd=15.4u
XM2n    en      vbx2    gnd     gnd     sg13_hv_nmos w=18.7u l=0.5u ng=4 as=5.3p ad=3.5p ps=24.7u pd=15.4u

* leg select, a band bit low connects its legs to vbc
* vbc sits near 1 V, so the pmos has little gate drive when cold. At
* 2 um it took over 10 ns at the slow corner to charge the leg gates.
XMs3on  vbx3    band3   vbc     vbc     sg13_hv_pmos w=20u l=0.45u ng=4 as=5.1p ad=3.4p ps=26.7u pd=14.8u
XMs3off vbx3    band3   gnd     gnd     sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2on  vbx2    band2   vbc     vbc     sg13_hv_pmos w=20u l=0.45u ng=4 as=5.1p ad=3.4p ps=26.7u pd=14.8u
XMs2off vbx2    band2   gnd     gnd     sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* emitter bleed while the reference is absent
* With the tail off and no path to ground, the core emitters would creep
* up to the base line less a leakage Vbe. Some 0.13 mA each (5 kohm and
* the switch, an estimate, not a run) sets the core's Vbe within about
* 0.1 V of its running value, so the emitters move little when the tail
* current comes. noref opens the bleed once the reference is present, so
* it draws nothing while running; the open 1 um switch leaves the core's
* negative conductance at 13 GHz as it is without the bleed (vco_core
* bench, the three corners).
XMbp    ep      noref   bp      gnd     sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRbp    bp      gnd     gnd     rhigh w=1u l=3.7u b=0
XMbn    en      noref   bn      gnd     sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRbn    bn      gnd     gnd     rhigh w=1u l=3.7u b=0

* wiring
XCwtp   ep      gnd     cparasitic c=2f
XCwtn   en      gnd     cparasitic c=2f

.ends vco_tail
