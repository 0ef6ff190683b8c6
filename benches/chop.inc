*-------------------------------------------------------------------------------
* chop.inc   Chop clock through 50 ohm
*-------------------------------------------------------------------------------
* The clock runs at freq/nchop with 50% duty. Each edge comes chop_lead
* before the phase chop_phase of lo_i (a cosine, so 90 is a zero crossing),
* which centres the gain deficit that the swap leaves in fbp on that phase,
* and chop_shift moves every edge. With chop_on = 0 the pin is held low
* (chop_hold = 0) or high (chop_hold = 1). The deck sets freq, vdd and nchop.
.param chop_on=1 chop_hold=0 chop_phase=90 chop_lead=20n chop_shift=0 chop_start=0
vchop chop_s 0 pulse({chop_on > 0.5 ? 0 : chop_hold*vdd} {chop_on > 0.5 ? vdd : chop_hold*vdd}
+                    {chop_start + (1 + chop_phase/360)/freq - chop_lead + chop_shift} 1n 1n
+                    {nchop/freq/2 - 1n} {nchop/freq})
rchop chop_s chop 50
