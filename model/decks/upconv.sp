Up-converter transfer curve and response for the loop model
*-------------------------------------------------------------------------------
* upconv.sp   Up-converter fundamental and harmonics at fbp
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param flo=1meg vid=0.15 vlo=0.9 alo=0.15 cin=5p
.param t_from=3u t_to=5u tstep=10n
.csparam flo={flo} t_from={t_from} t_to={t_to} tstep={tstep} sweep={sweep}
.param sweep=0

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
* vid is the differential input around vcm_out. The LO sines start from their
* DC level, lo_i as a cosine and lo_q as a sine.
eip   ip_c  0  vcm_out 0 1
ein   in_c  0  vcm_out 0 1
vip   ip_s  ip_c  {vid/2}
vin   in_s  in_c  {-vid/2}
rip   ip_s  inp 50
rin   in_s  inn 50
vlip  lip_s 0  sin({vlo} {alo}  {flo} {0.75/flo})
vlin  lin_s 0  sin({vlo} {-alo} {flo} {0.75/flo})
vlqp  lqp_s 0  sin({vlo} {alo}  {flo} {1/flo})
vlqn  lqn_s 0  sin({vlo} {-alo} {flo} {1/flo})
rlip  lip_s lo_i_p 50
rlin  lin_s lo_i_n 50
rlqp  lqp_s lo_q_p 50
rlqn  lqn_s lo_q_n 50

*-------------------------------------------------------------------------------
* I up-converter, the Q one idle on the same load, C_F into the input node
*-------------------------------------------------------------------------------
* chop held straight (cha = chb = vdd)
xupi  vdd 0 inp inn lo_i_p lo_i_n fbp fbn nbias pbias srcgate ready readyb vdd 0 vdd 0 upconv
xupq  vdd 0 vcm_out vcm_out lo_q_p lo_q_n fbp fbn nbias pbias srcgate ready readyb vdd 0 vdd 0 upconv
xfb   vdd 0 fbp fbn in nbias pd srcgate feedback
cin   in    0  {cin}
rdc   in    vcm_out 1g

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* fbp's Fourier coefficients over whole LO periods: fbp = a1 cos + b1 sin + ...
* With sweep = 1 the input steps over the integrator's whole swing at 1 MHz.
.control
set num_threads=1
save fbp fbn xupi.gp xupi.gn

if sweep > 0.5
  set levels = ( -0.8 -0.7 -0.6 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8 )
else
  set levels = ( 0 )
end
foreach level $levels
  if sweep > 0.5
    alterparam vid = $level
    reset
  end
  tran $&tstep $&t_to 0 $&tstep
  let ph = 2*pi*flo*time
  let c1 = v(fbp)*cos(ph)
  let s1 = v(fbp)*sin(ph)
  let c3 = v(fbp)*cos(3*ph)
  let s3 = v(fbp)*sin(3*ph)
  let c5 = v(fbp)*cos(5*ph)
  let s5 = v(fbp)*sin(5*ph)
  let cm = (v(fbp) + v(fbn))/2
  let gate = v(xupi.gp) - v(xupi.gn)
  let gc = gate*cos(ph)
  let gs = gate*sin(ph)
  meas tran a1_half avg c1 from=$&t_from to=$&t_to
  meas tran b1_half avg s1 from=$&t_from to=$&t_to
  meas tran a3_half avg c3 from=$&t_from to=$&t_to
  meas tran b3_half avg s3 from=$&t_from to=$&t_to
  meas tran a5_half avg c5 from=$&t_from to=$&t_to
  meas tran b5_half avg s5 from=$&t_from to=$&t_to
  meas tran fb_cm avg cm from=$&t_from to=$&t_to
  meas tran gc_half avg gc from=$&t_from to=$&t_to
  meas tran gs_half avg gs from=$&t_from to=$&t_to
  let lo_gate_v = 2*sqrt(gc_half^2 + gs_half^2)
  let a1 = 2*a1_half
  let b1 = 2*b1_half
  let a3 = 2*a3_half
  let b3 = 2*b3_half
  let a5 = 2*a5_half
  let b5 = 2*b5_half
  if sweep > 0.5
    echo "curve $level $&a1 $&b1 $&a3 $&b3 $&a5 $&b5"
  else
    echo "a1 = $&a1"
    echo "b1 = $&b1"
    echo "fb_cm = $&fb_cm"
    echo "lo_gate_v = $&lo_gate_v"
  end
  destroy all
end
.endc
.end
