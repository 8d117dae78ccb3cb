* ------------------------------------------------------------------
* tank_coil.spice  center-tapped tank coil model
* ------------------------------------------------------------------
* The PDK has no inductor model, so the coil alone is built from ideal
* elements. The center tap is not bypassed: its rppd damps the common
* mode, which would otherwise resonate near twice the carrier.

.subckt tank_coil tp tn vcc gnd

* coupled halves, 0.322 nH a side differential
* L2 is written from the tap side, so the differential mode sees L(1+k)
* and the common mode L(1-k).
L1      tp      lossp   0.2146n
L2      lossn   tn      0.2146n
K12     L1      L2      0.5

* series loss for Q of 12 at 13 GHz
Rsp     lossp   tap     2.194
Rsn     lossn   tap     2.194

* winding capacitance
Cwp     tp      gnd     10f
Cwn     tn      gnd     10f

* center tap feed, 8 ohm
XRtap   tap     vcc     gnd     rppd w=25u l=0.5u b=0

.ends tank_coil
