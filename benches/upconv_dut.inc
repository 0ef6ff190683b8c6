*-------------------------------------------------------------------------------
* upconv_dut.inc   Both up-converters, chopclk and the feedback block on bias
*-------------------------------------------------------------------------------
* Shared by the up-converter and chopper benches. pd falls at 1 us and ready
* rises at 27 us from a source of its own. The bias block's own ready comes
* 34 to 47 us after pd, later than these blocks need, because the DC loop
* waits for vcm_in, and the up-converters only need the levels settled and
* their reset ties released. The I up-converter takes inp and inn from the
* deck, the Q one idles at vcm_out on the same fbp/fbn load, and both take
* their phases from chopclk, whose pin chop comes from chop.inc. The deck
* sets vdd.

* supply and bias
vdd   vdd   0  {vdd}
vpd   pd_s  0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd   pd_s  pd 50
xbias vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias
vrdy  ready  0 pwl(0 0 27u 0 27.001u {vdd})
vrdyb readyb 0 pwl(0 {vdd} 27u {vdd} 27.001u 0)

* device under test, with 20 fF of wiring on each chop phase
xclk  vdd 0 chop pd bwrun cha chax chb chbx bwstep1 bwstep2 bwstep3 bwstep4 chopclk
xupi  vdd 0 inp inn lo_i_p lo_i_n fbp fbn nbias pbias srcgate ready readyb cha chax chb chbx upconv
xupq  vdd 0 vcm_out vcm_out lo_q_p lo_q_n fbp fbn nbias pbias srcgate ready readyb cha chax chb chbx upconv
xfb   vdd 0 fbp fbn in nbias pd srcgate feedback
cin   in    0  {cin}
rdc   in    vcm_out 1g
cwa   cha   0  20f
cwax  chax  0  20f
cwb   chb   0  20f
cwbx  chbx  0  20f
