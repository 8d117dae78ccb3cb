* ------------------------------------------------------------------
* cap_bank.spice  4-bit binary switched MIM bank
* ------------------------------------------------------------------

* ------------------------------------------------------------ unit cell
* An off switch node is held at half the logic supply, not at vdd,
* because the tank swing on top of vdd would overstress the switch
* against its grounded gate. The node bias time constant is about
* 0.25 ns (7.8 kohm on some 30 fF), above the 0.15 ns aimed at, so the
* supply ramp still kicks the node a little. The tune and startup
* benches measure the stress that this leaves.
* Each switch gate has its own 5 kohm, ten times its gate reactance at
* the carrier, so the gate rides on the switch nodes and the gate line
* behind it stays at DC.

.subckt cap_bank_unit tp tn gate level gnd
* unit, switch width scaled with the MIM for the on-state Q
XCp     tp      swp     cap_cmim w=3.78u l=3.78u
XCn     tn      swn     cap_cmim w=3.78u l=3.78u
XRg     gate    gsw     gnd     rppd w=0.5u l=9.6u b=0
XMsw    swp     gsw     swn     gnd     sg13_lv_nmos w=23.1u l=0.13u ng=7 as=5.83p ad=4.39p ps=36.6u pd=25.8u
XRbp    swp     level   gnd     rppd w=0.5u l=15u b=0
XRbn    swn     level   gnd     rppd w=0.5u l=15u b=0
.ends cap_bank_unit

* ------------------------------------------------------------ bank
* Each gate line is divided to 0.985 of the logic supply and held by a
* MIM. An on switch gate rides some 23 mV of common-mode ripple on its
* source and drain, and from the full 1.32 V of the fast corner it would
* peak above the sg13_lv limit. A deeper division costs on-state Q when
* cold (0.97 took 3.5 % off the start-up margin of band 0 at the slow
* corner).
* Level dividers and drivers scale with the bit weight, so every level
* node settles within 2 ns of the supply ramp. With equal
* dividers bit 3 took some 5 ns, and its switches stayed open while the
* core started, which quenched the first start of the low bands.

.subckt cap_bank tp tn band3 band2 band1 band0 vdd gnd

* bit 3, 8 units
XMgn3   gdrv3   band3   gnd     gnd     sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMgp3   gdrv3   band3   vdd     vdd     sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdn3   drive3  gdrv3   gnd     gnd     sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdp3   drive3  gdrv3   vdd     vdd     sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XRgt3   gdrv3   gate3   gnd     rppd w=0.5u l=0.5u b=0
XRgb3   gate3   gnd     gnd     rppd w=0.5u l=30.8u b=0
XCg3    gate3   gnd     cap_cmim w=10u l=10u
XRlt3   drive3  level3  gnd     rppd w=1u l=4.75u b=0
XRlb3   level3  gnd     gnd     rppd w=1u l=4.75u b=0
XCl3    level3  gnd     cap_cmim w=10u l=10u
XU3_0   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_1   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_2   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_3   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_4   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_5   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_6   tp      tn      gate3   level3  gnd     cap_bank_unit
XU3_7   tp      tn      gate3   level3  gnd     cap_bank_unit

* bit 2, 4 units
XMgn2   gdrv2   band2   gnd     gnd     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgp2   gdrv2   band2   vdd     vdd     sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdn2   drive2  gdrv2   gnd     gnd     sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdp2   drive2  gdrv2   vdd     vdd     sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRgt2   gdrv2   gate2   gnd     rppd w=0.5u l=0.5u b=0
XRgb2   gate2   gnd     gnd     rppd w=0.5u l=30.8u b=0
XCg2    gate2   gnd     cap_cmim w=10u l=10u
XRlt2   drive2  level2  gnd     rppd w=1u l=9.5u b=0
XRlb2   level2  gnd     gnd     rppd w=1u l=9.5u b=0
XCl2    level2  gnd     cap_cmim w=10u l=10u
XU2_0   tp      tn      gate2   level2  gnd     cap_bank_unit
XU2_1   tp      tn      gate2   level2  gnd     cap_bank_unit
XU2_2   tp      tn      gate2   level2  gnd     cap_bank_unit
XU2_3   tp      tn      gate2   level2  gnd     cap_bank_unit

* bit 1, 2 units
XMgn1   gdrv1   band1   gnd     gnd     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp1   gdrv1   band1   vdd     vdd     sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdn1   drive1  gdrv1   gnd     gnd     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdp1   drive1  gdrv1   vdd     vdd     sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRgt1   gdrv1   gate1   gnd     rppd w=0.5u l=0.5u b=0
XRgb1   gate1   gnd     gnd     rppd w=0.5u l=30.8u b=0
XCg1    gate1   gnd     cap_cmim w=10u l=10u
XRlt1   drive1  level1  gnd     rppd w=1u l=19u b=0
XRlb1   level1  gnd     gnd     rppd w=1u l=19u b=0
XCl1    level1  gnd     cap_cmim w=10u l=10u
XU1_0   tp      tn      gate1   level1  gnd     cap_bank_unit
XU1_1   tp      tn      gate1   level1  gnd     cap_bank_unit

* bit 0, 1 unit
XMgn0   gdrv0   band0   gnd     gnd     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp0   gdrv0   band0   vdd     vdd     sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdn0   drive0  gdrv0   gnd     gnd     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdp0   drive0  gdrv0   vdd     vdd     sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRgt0   gdrv0   gate0   gnd     rppd w=0.5u l=0.5u b=0
XRgb0   gate0   gnd     gnd     rppd w=0.5u l=30.8u b=0
XCg0    gate0   gnd     cap_cmim w=10u l=10u
XRlt0   drive0  level0  gnd     rppd w=1u l=38u b=0
XRlb0   level0  gnd     gnd     rppd w=1u l=38u b=0
XCl0    level0  gnd     cap_cmim w=10u l=10u
XU0_0   tp      tn      gate0   level0  gnd     cap_bank_unit

.ends cap_bank
