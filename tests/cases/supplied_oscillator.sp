* ------------------------------------------------------------------
* supplied_oscillator.sp  ideal LC oscillator, control node and supply
* ------------------------------------------------------------------
* The tank capacitance falls by 5 % per volt at ctl and by 2.5 % per
* volt at the supply pin vcc, so the frequency rises by f/40 and f/80 per
* volt there. ctl is fed through 1 kohm, and vcc from an ideal source
* through 10 ohm, which carries no mean current, with 20 pF on the pin to
* hold the tank's common mode. Each resistor's 4kTR is its node's density
* at 1 MHz.
Vcc   vccs vccr dc 2.5 pwl(0 0 0.1n 2.5)
Rfeed vccs vcc  10
Cdec  vcc  0    20p
Vctl  ctls 0    dc 0.6
Rctl  ctls ctl  1k
L1    tp   vcc  0.45n
L2    tn   vcc  0.45n
Rp    tp   vcc  400
Rn    tn   vcc  400
Cp    tp   0    C='0.33p*(1 - 0.05*(v(ctl) - 0.6) - 0.025*(v(vcc) - 2.5))'
Cn    tn   0    C='0.33p*(1 - 0.05*(v(ctl) - 0.6) - 0.025*(v(vcc) - 2.5))'
Gneg  tp   tn   cur='-4m*tanh(v(tp,tn)/0.5)'
*startnoise  tp  4.1e-23  10p  2n
*startnoise  tn  4.1e-23  10p  2n

*pushing  ctl  node    5u  3n  ctl
*pushing  vcc  supply  5m  3n  vcc vccr
