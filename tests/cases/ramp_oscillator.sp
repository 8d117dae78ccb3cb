* ------------------------------------------------------------------
* ramp_oscillator.sp  oscillator whose supply is 0 V at the operating point
* ------------------------------------------------------------------
Vcc   vcc  0    pwl(0 0 0.1n 2.5)
L1    tp   vcc  0.45n
L2    tn   vcc  0.45n
Rp    tp   vcc  400
Rn    tn   vcc  400
Cp    tp   0    0.33p
Cn    tn   0    0.33p
Gneg  tp   tn   cur='-4m*tanh(v(tp,tn)/0.5)'
*startnoise  tp  4.1e-23  10p  2n
*startnoise  tn  4.1e-23  10p  2n
