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

* vbn, eight hv diode units at 100 uA each, and vbc, one unit for the
* core's stepped legs
* vbc has a line of its own because vbn carries about 2 pF of load gates
* and settles in some 5 ns at the slow corner, which delayed the core
* current in the low bands past the first measuring window.
* The loads hang about 2 pF of gate on vbn. Four units fed from one
* reference leg still took some 8 ns at the slow corner, so the
* reference leg is doubled as well.
XQns1   pgate   vbt     ens1    gnd     npn13G2 Nx=1
XRns1   ens1    gnd     gnd     rppd w=1u l=24.7u b=0
XQns2   pgate   vbt     ens2    gnd     npn13G2 Nx=1
XRns2   ens2    gnd     gnd     rppd w=1u l=24.7u b=0
XMpd1   pgate   pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpd2   pgate   pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm1   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm2   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm3   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm4   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm5   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm6   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm7   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm8   vbn     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpc    vbc     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMnc    vbc     vbc     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn1    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn2    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn3    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn4    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn5    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn6    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn7    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn8    vbn     vbn     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends bias
