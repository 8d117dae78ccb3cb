* ------------------------------------------------------------------
* dead_tank.sp  lossy tank without gain, which never oscillates
* ------------------------------------------------------------------
L1    tp   tn   0.9n
Rp    tp   0    400
Rn    tn   0    400
Cp    tp   0    0.33p
Cn    tn   0    0.33p
*startnoise  tp  4.1e-23  10p  2n
