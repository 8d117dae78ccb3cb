* ------------------------------------------------------------------
* tuned_oscillator.sp  ideal LC oscillator tuned from a control node
* ------------------------------------------------------------------
* The tank capacitance falls by 5 % per volt at ctl, so the frequency
* rises by f/40 per volt there. ctl is fed through 1 kohm alone, whose
* 4kTR is the node's density at 1 MHz.
Vcc   vcc  0    dc 2.5 pwl(0 0 0.1n 2.5)
Vctl  ctls 0    dc 0.6
Rctl  ctls ctl  1k
L1    tp   vcc  0.45n
L2    tn   vcc  0.45n
Rp    tp   vcc  400
Rn    tn   vcc  400
Cp    tp   0    C='0.33p*(1 - 0.05*(v(ctl) - 0.6))'
Cn    tn   0    C='0.33p*(1 - 0.05*(v(ctl) - 0.6))'
Gneg  tp   tn   cur='-4m*tanh(v(tp,tn)/0.5)'
*startnoise  tp  4.1e-23  10p  2n
*startnoise  tn  4.1e-23  10p  2n

*pushing  ctl  node  5u  5n  ctl
