* ------------------------------------------------------------------
* bias.spice  reference mirrors and replica base bias
* ------------------------------------------------------------------

.subckt bias iref vb vbt vbn vbc vcc gnd

* reference, 100 uA at 0.65 V degeneration
XQref   iref    iref    eref    gnd     npn13G2 Nx=1
XRref   eref    gnd     gnd     rppd w=1u l=24.7u b=0

* tail bias isolation
* The reference node is a degenerated diode of about 6.7 kohm charged by
* 100 uA alone, so every femtofarad on vbt slows the start-up. It carries
* no filter capacitor, which with 0.6 pF held the tails off for 10 ns.
XRf     iref    vbt     gnd     rppd w=1u l=3.6u b=0

* replica base bias
* The replica current is set by a resistor and not by a mirror, so the
* core emitter sits at 6/7 of (vcc - Vbe), 1.40 V at the typical corner. The tail then keeps its Vce at
* high vcc, where the hot Vbe is low, and the core keeps about 1.1 V.
XRb     vcc     vb      gnd     rppd w=1u l=8.8u b=0
XQrep   vb      vb      erep    gnd     npn13G2 Nx=1
XRrs    erep    gnd     gnd     rppd w=1u l=52.8u b=0

* vbn, eight hv diode units' worth at 100 uA each, and vbc, one unit for
* the core's stepped legs
* vbc has a line of its own because vbn carries about 2 pF of load gates
* and settles in some 5 ns at the slow corner, which delayed the core
* current in the low bands past the first measuring window. The
* reference leg is doubled, because four units fed from one leg still
* took some 8 ns to settle at the slow corner.
* Each group of units is one device of the summed width, which has the
* area, and so the mismatch, of repeated instances at fewer model
* evaluations (8 % off a one-band run).
XQns1   pgate   vbt     ens1    gnd     npn13G2 Nx=1
XRns1   ens1    gnd     gnd     rppd w=1u l=24.7u b=0
XQns2   pgate   vbt     ens2    gnd     npn13G2 Nx=1
XRns2   ens2    gnd     gnd     rppd w=1u l=24.7u b=0
XMpd    pgate   pgate   vcc     vcc     sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMpm    vbn     pgate   vcc     vcc     sg13_hv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XMpc    vbc     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMnc    vbc     vbc     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn     vbn     vbn     gnd     gnd     sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

.ends bias
