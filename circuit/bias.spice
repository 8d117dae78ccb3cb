* ------------------------------------------------------------------
* bias.spice  reference mirrors, replica base bias and the reference
*             detector that holds the core safe until the reference
*             has arrived
* ------------------------------------------------------------------
* The core's base line comes from vcc, the tail and the mirror from the
* reference current. While the reference is absent or still charging the
* capacitance on its pin, the tail and the mirror carry no current, and
* every npn13G2 between vcc and ground would stand off what the base
* line and the pmos diode leave it. noref is high until the reference
* has brought vbt up; while it is high the base line is clamped so that
* the core emitters sit near vcc/2, the emitters are bled, and a cascode
* holds the mirror's collectors low.

.subckt bias iref vb vbt vbn vbc noref vcc gnd

* reference, 100 uA at 0.65 V degeneration
XQref   iref    iref    eref    gnd     npn13G2 Nx=1
XRref   eref    gnd     gnd     rppd w=1u l=24.7u b=0

* tail bias isolation
* The reference node is a degenerated diode of about 6.7 kohm charged by
* 100 uA alone, so every femtofarad on vbt slows the start-up. It carries
* no filter capacitor, which with 0.6 pF held the tails off for 10 ns.
XRf     iref    vbt     gnd     rppd w=1u l=3.6u b=0

* start-up kick
* While vcc ramps, XCk couples the reference node up towards one Vbe, so
* that the reference diode and the tail conduct from the end of the
* 1 ns ramp instead of once the reference current alone has charged the
* pin's capacitance. The detector then releases the base-line clamp
* some 2 ns earlier: in a one-band deck of the oscillator with 0.2 pF on
* the pin, the base line settled within 10 mV in 4.1, 3.4 and 3.2 ns at
* the fast, typical and slow corners, against 6.6, 5.6 and 5.3 ns
* without it. The diode takes any excess when the pin carries little
* capacitance. XCk, 0.15 pF (an ac run of the kit's MIM model at the
* typical corner), is some 1 Mohm at 1 MHz, from vcc to a node of 7 kohm.
XCk     iref    vcc     cap_cmim w=10u l=10u

* replica base bias
* The replica current is set by a resistor and not by a mirror, so the
* core emitter sits at 6/7 of (vcc - Vbe), 1.40 V at the typical corner. The tail then keeps its Vce at
* high vcc, where the hot Vbe is low, and the core keeps about 1.1 V.
XRb     vcc     vb      gnd     rppd w=1u l=8.8u b=0
XQrep   vb      vb      erep    gnd     npn13G2 Nx=1
XRrs    erep    gnd     gnd     rppd w=1u l=52.8u b=0

* reference detector
* noref is vcc/2 from a pair of 30 kohm while vbt is low, and XMdet
* (5/1 um, which sets the threshold) pulls it under the switches'
* threshold once vbt passes about 1.0 to 1.07 V at the fast corner, where
* the tail carries some 40 to 60 % of its current (operating-point sweep
* of the reference current). Held at vcc/2 it keeps XMsw and the bleed
* switches on. XCha couples it up with vcc during the 1 ns ramp, so that
* the clamp holds from the start.
XRha    vcc     noref   gnd     rhigh w=1u l=21.7u b=0
XRhb    noref   gnd     gnd     rhigh w=1u l=21.7u b=0
XCha    noref   vcc     cap_cmim w=5u l=5u
XMdet   noref   vbt     gnd     gnd     sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* base-line clamp while the reference is absent
* vclamp is a vcc divider on a diode, 0.23 (vcc - Vbe) + Vbe, so that the
* clamp's level rises with Vbe when cold as the core's Vbe does. XMsk
* follows it by one pmos Vsg and holds vb near 2.07 V at the fast corner
* at 2.75 V, which puts the bled core emitters near 1.37 V, inside the
* window that both the core (vcc - 1.5 V) and the tail legs (1.5 V) allow
* while the tail is off. XCg1 and XCg3 set the same ratio during the
* ramp; XMsk and XMsw are wide enough to take the base bypass's
* displacement current of the ramp, 0.4 mA. XMsw opens the clamp when the
* reference is present, so the base line is then the replica's alone.
XRg1    vcc     vclamp  gnd     rhigh w=1u l=21.27u b=0
XRg3    vclamp  vclampd gnd     rhigh w=1u l=6.45u b=0
XQg     vclampd vclampd gnd     gnd     npn13G2 Nx=1
XCg1    vclamp  vcc     cap_cmim w=4.4u l=4.4u
XCg3    vclamp  gnd     cap_cmim w=7.5u l=7.5u
XMsk    sink    vclamp  vb      vb      sg13_hv_pmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMsw    sink    noref   gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* mirror cascode
* refok is vcc once noref has fallen, and XMcas (40/0.5 um) is then a
* closed switch between the pmos diode and the mirror, some 20 mV at the
* slow corner's 200 uA. While the reference is absent XMinv (8/0.5 um,
* enough to hold refok on the diodes against XRhp) pulls refok down to
* two diodes, some 1.45 V hot and 1.85 V cold, so that the mirror's
* collectors stay under about 1.2 V (1.17 V in the one-band deck at the
* fast corner and -20 C), and yet the mirror conducts as soon as vbt
* rises: the pmos diode, and with it vbn and vbc, then start with the
* reference, as they did without the cascode. With refok pulled to
* ground the mirror's open collectors drew their emitter current from
* vbt, vbn came some 2 ns late, and in tune band 15 at the slow corner
* had not settled in its first window. The diodes' Vce is zero. XRhp
* draws 0.15 mA only while the reference is absent.
XRhp    vcc     refok   gnd     rhigh w=1u l=6u b=0
XQd1    refok   refok   restm   gnd     npn13G2 Nx=1
XQd2    restm   restm   inv     gnd     npn13G2 Nx=1
XMinv   inv     noref   gnd     gnd     sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMcas   pgate   refok   ncas    gnd     sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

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
XQns1   ncas    vbt     ens1    gnd     npn13G2 Nx=1
XRns1   ens1    gnd     gnd     rppd w=1u l=24.7u b=0
XQns2   ncas    vbt     ens2    gnd     npn13G2 Nx=1
XRns2   ens2    gnd     gnd     rppd w=1u l=24.7u b=0
XMpd    pgate   pgate   vcc     vcc     sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMpm    vbn     pgate   vcc     vcc     sg13_hv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XMpc    vbc     pgate   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMnc    vbc     vbc     gnd     gnd     sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn     vbn     vbn     gnd     gnd     sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

.ends bias
