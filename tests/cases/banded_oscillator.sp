* ------------------------------------------------------------------
* banded_oscillator.sp  ideal LC oscillator with band code and vtune
* ------------------------------------------------------------------
* Each code lowers the tank capacitance by 2.4 %, about 1.2 % of
* frequency, and vtune lowers it by 5 % per volt about 0.6 V. At mid
* vtune code 7 runs at 12.96 GHz, nearest 13 GHz.
.param code = 9
.param vtune_level = 0.6
.param ctank = {0.36p*0.976**(code-4)*(1 - 0.05*(vtune_level-0.6))}
Vcc   vcc  0    dc 2.5 pwl(0 0 0.1n 2.5)
L1    tp   vcc  0.45n
L2    tn   vcc  0.45n
Rp    tp   vcc  400
Rn    tn   vcc  400
Cp    tp   0    {ctank}
Cn    tn   0    {ctank}
Gneg  tp   tn   cur='-4m*tanh(v(tp,tn)/0.5)'
*startnoise  tp  4.1e-23  10p  2n
*startnoise  tn  4.1e-23  10p  2n
