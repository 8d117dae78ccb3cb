* ------------------------------------------------------------------
* varactor.spice  AC-coupled inversion-mode MOS varactor
* ------------------------------------------------------------------

.subckt varactor tp tn vtune vhold vcc gnd

* coupling
* 6.3 um rather than 5.5 um, because the drawn gate nodes carry some 6 fF
* of wiring that the span would otherwise lose.
XCcp    tp      gp      cap_cmim w=6.3u l=6.3u
XCcn    tn      gn      cap_cmim w=6.3u l=6.3u

* MOS pair, source and drain on vtune
* The gate area is doubled against the coupling MIM, so the gate takes
* a smaller share of the tank swing in depletion and the gate-bulk
* stress stays under 1.32 V.
XMvp    vtune   gp      vtune   gnd     sg13_lv_nmos w=20u l=0.5u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMvn    vtune   gn      vtune   gnd     sg13_lv_nmos w=20u l=0.5u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* gate bias, one threshold above vmid
* The bias is taken from vcc, not from the logic supply, because vg
* tunes the varactor as strongly as vtune does: from vdd it pushed the
* frequency by -183 MHz/V against a vtune gain of 316 MHz/V.
* A diode of the same channel length and body bias as the pair tracks
* the threshold over corners. The source level sits below vdd/2 because
* the gate swing moves the large-signal step up. The diode also clamps
* the gates when the supply ramp or a vtune step couples through.
XRgp    gp      vg      gnd     rppd w=1u l=4.35u b=0
XRgn    gn      vg      gnd     rppd w=1u l=4.35u b=0
XRvp    vcc     vg      gnd     rppd w=1u l=30u b=0
XMvd    vg      vg      vmid    gnd     sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.28u pd=19.04u
XRmt    vcc     vmid    gnd     rppd w=1u l=21u b=0
XRmb    vmid    gnd     gnd     rppd w=1u l=2.1u b=0
XCvg    vg      gnd     cap_cmim w=18u l=18u
XCvm    vmid    gnd     cap_cmim w=8u l=8u

* hold level for the calibration
* Two copies of a pair device, diode-connected from vg at about 10 uA
* each (0.5 uA/um), set vhold where the pair's large-signal C-V step is
* centred: within 9 mV over ss -20 C, tt 27 C and ff 85 C at vcc 2.25
* and 2.75 V. So vhold follows the middle of every band's span with vcc,
* process and temperature, which no share of vdd does. At 0.25 uA/um the
* copies sat 50 mV above the step, at 1 uA/um up to 21 mV below it.
XMhp    vg      vg      vhold   gnd     sg13_lv_nmos w=20u l=0.5u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMhn    vg      vg      vhold   gnd     sg13_lv_nmos w=20u l=0.5u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XRh1    vhold   vhs     gnd     rppd w=1u l=48u b=0
XRh2    vhs     gnd     gnd     rppd w=1u l=48u b=0

.ends varactor
