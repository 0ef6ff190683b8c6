Up-converter gain with the chopper running or held, for the loop model
*-------------------------------------------------------------------------------
* upconv_chop.sp   I up-converter's fundamental at fbp, chopped and held
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param freq=1meg nchop=10 vid=0.15 vlo=0.9 alo=0.15 cin=5p
.param t_from=3u t_to=13u tstep=5n
.csparam freq={freq} t_from={t_from} t_to={t_to} tstep={tstep} supply={vdd}

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vpd   pd    0  0
xbias vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

* ready held high from the start, so that the operating point is the running one
vready   ready    0        {vdd}
vreadyb  readyb   0        0

*-------------------------------------------------------------------------------
* inputs
*-------------------------------------------------------------------------------
* The LO sines start from their DC level, so the attenuator starts balanced,
* and run as cosines for lo_i and sines for lo_q from t = 0, the phase that
* chop.inc's edges are set against.
eip   ip_c  0  vcm_out 0 1
ein   in_c  0  vcm_out 0 1
vip   ip_s  ip_c  {vid/2}
vin   in_s  in_c  {-vid/2}
rip   ip_s  inp 50
rin   in_s  inn 50
vlip  lip_s 0  sin({vlo} {alo}  {freq} {0.75/freq})
vlin  lin_s 0  sin({vlo} {-alo} {freq} {0.75/freq})
vlqp  lqp_s 0  sin({vlo} {alo}  {freq} {1/freq})
vlqn  lqn_s 0  sin({vlo} {-alo} {freq} {1/freq})
rlip  lip_s lo_i_p 50
rlin  lin_s lo_i_n 50
rlqp  lqp_s lo_q_p 50
rlqn  lqn_s lo_q_n 50

* chop pin, held high (both swaps straight) when chop_on = 0
.include chop.inc
.param chop_on=1 chop_hold=1
.csparam chop_on={chop_on}

*-------------------------------------------------------------------------------
* both up-converters on chopclk's phases, C_F into the input node
*-------------------------------------------------------------------------------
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

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* fbp's fundamental over the window, whole chop periods, and the share of the
* window that each swap spends straight. The phase of lo_i at CHb's first
* rising edge in the window is printed when the chop runs.
.control
set num_threads=1
save fbp cha chb

tran $&tstep $&t_to 0 $&tstep
let ph = 2*pi*freq*time
let c1 = v(fbp)*cos(ph)
let s1 = v(fbp)*sin(ph)
let cha_n = v(cha)/supply
let chb_n = v(chb)/supply
meas tran a1_half avg c1 from=$&t_from to=$&t_to
meas tran b1_half avg s1 from=$&t_from to=$&t_to
meas tran cha_duty avg cha_n from=$&t_from to=$&t_to
meas tran chb_duty avg chb_n from=$&t_from to=$&t_to
let a1 = 2*a1_half
let b1 = 2*b1_half
echo "a1 = $&a1"
echo "b1 = $&b1"
echo "cha_duty = $&cha_duty"
echo "chb_duty = $&chb_duty"
if chop_on > 0.5
  let half = supply/2
  meas tran chb_rise when v(chb)=$&half rise=1 td=$&t_from
  let chb_edge = 360*(chb_rise*freq - floor(chb_rise*freq))
  echo "chb_edge_deg = $&chb_edge"
end
.endc
.end
