output buffer swing into 100 ohm at the smallest core amplitude
* ------------------------------------------------------------------
* buffer.sp  output buffer from the tank, 14.3 GHz, 0.40 V peak
* ------------------------------------------------------------------

.param fin    = 14.3e9
.param ltank  = 0.45n
.param rtank  = 370
.param cinput = 4.6f
.param ctank  = {1/((6.2831853*fin)**2*ltank) - cinput}

* supplies, the bias unit on its own source so that it stays out of the power
Vcc   vcc   0 {vdd}
Vref  vref  0 {vdd}
Iref  vref  vbn 100u
Xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3p ad=3p ps=11.2u pd=11.2u

* ------------------------------------------------------------------
* tank model at 14.3 GHz
* ------------------------------------------------------------------
* Ideal parts stand in for the tank, one side each with the centre tap
* at vcc. ctank leaves out the buffer input (cinput, from an .ac run)
* so that the tank stays tuned. The drive is scaled in the control
* section so that the tank peak is 0.40 V, the smallest core amplitude
* that the design holds.
Ltp vcc tp {ltank}
Ltn vcc tn {ltank}
Rtp vcc tp {rtank}
Rtn vcc tn {rtank}
Ctp tp 0 {ctank}
Ctn tn 0 {ctank}
Idrive tp tn sin(0 1.081m {fin} 0 0)

* ------------------------------------------------------------------
* buffer into the 100 ohm receiver, with pad and wiring
* ------------------------------------------------------------------
Xbuffer tp tn outp outn vbn vcc 0 out_buffer
Rload outp outn 100
Xpadp outp 0 cparasitic c=20f
Xpadn outn 0 cparasitic c=20f

.options method=gear reltol=1e-4
.csparam fin_bench = {fin}

.control
save v(tp) v(outp) v(outn)
set drive = 1.081e-3
foreach pass 1 2
  alter @idrive[sin] = [ 0 $drive $&fin_bench 0 0 ]
  tran 0.5p 4n 0 0.5p
  meas tran tank_max max v(tp) from=2n to=4n
  meas tran tank_min min v(tp) from=2n to=4n
  let tank_peak = (tank_max - tank_min)/2
  let next_drive = $drive*0.40/tank_peak
  set drive = $&next_drive
end
let outd = v(outp) - v(outn)
meas tran out_max max outd from=2n to=4n
meas tran out_min min outd from=2n to=4n
let swing_mvpp = (out_max - out_min)*1000
echo "tank_peak_v = $&tank_peak"
echo "swing_mvpp = $&swing_mvpp"
.endc
.end
