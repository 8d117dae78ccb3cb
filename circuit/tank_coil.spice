* ------------------------------------------------------------------
* tank_coil.spice  center-tapped tank coil model
* ------------------------------------------------------------------
* The PDK has no inductor model, so the coil alone is built from ideal
* elements. The center tap is not bypassed: its rppd damps the common
* mode, which would otherwise resonate near twice the carrier.

.subckt tank_coil tp tn vcc gnd

* coupled halves, 0.322 nH a side differential
* Two halves of 0.2146 nH with k = 0.5, written as their T equivalent:
* L(1+k) from each side to a middle node and -kL from there to the tap,
* so the differential mode sees L(1+k) a side and the common mode
* L(1-k). ngspice-45 keeps a freed pointer to the group of inductors
* that a K element couples and writes through it when a later analysis
* sets the circuit up again, which corrupted the heap in the benches
* that loop over bands. Each loss resistor sits on the side of its half,
* where it carries the same current as before: 2.194 ohm a side for a
* Q of 12 at 13 GHz.
Rsp     tp      lossp   2.194
Rsn     tn      lossn   2.194
Lp      lossp   mid     0.3219n
Ln      lossn   mid     0.3219n
Lm      mid     tap     -0.1073n

* winding capacitance
Cwp     tp      gnd     10f
Cwn     tn      gnd     10f

* center tap feed, 8 ohm
XRtap   tap     vcc     gnd     rppd w=25u l=0.5u b=0

.ends tank_coil
