* chopgain.sp   Up-converter chopper: gain and gate pumping, edges on an lo_i peak
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/upconv.spice
.include ../circuits/feedback.spice
.include ../circuits/chopclk.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* The I up-converter is driven with vid = 0.2 V around vcm_out, the 200 fF
* level, the Q one idles on the same load, and both take their phases from
* chopclk. One run holds the chop low until 48 us and then runs it with its
* edges on an lo_i peak: the held figures are taken over the chop period
* from 38 us, after ready (26 to 31 us) and the reset ties, and the running
* ones over the chop period from 60 us, 12 us after the start.
.param vdd=1.8 cin=5p freq=1meg nchop=10 vid=0.2
.param vlo=0.9 alo=0.15

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vpd   pd_s  0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd   pd_s  pd 50
xbias vdd 0 pd ready readyb nbias pbias vcm_in vcm_out bias

*-------------------------------------------------------------------------------
* inputs
*-------------------------------------------------------------------------------
eip   ip_c  0  vcm_out 0 1
ein   in_c  0  vcm_out 0 1
vip   ip_s  ip_c  {vid/2}
vin   in_s  in_c  {-vid/2}
rip   ip_s  inp 50
rin   in_s  inn 50
.include lo.inc
.include chop.inc
.param chop_start=48u chop_phase=0

*-------------------------------------------------------------------------------
* device under test
*-------------------------------------------------------------------------------
xclk  vdd 0 chop pd cha chax chb chbx chopclk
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
* fbp's component at the LO over a chop period: peak amplitude in mV
.save v(fbp) v(fbn) v(xupi.gp) v(xupi.gn)
.control
set num_threads=1
tran 5n 70u 0 5n
linearize
let ph = 2*pi*1e6*time
let held = (time ge 38u) and (time lt 48u)
let inside = time ge 60u
let a0 = 2*mean(v(fbp)*cos(ph)*held)/mean(held)
let b0 = 2*mean(v(fbp)*sin(ph)*held)/mean(held)
let a1 = 2*mean(v(fbp)*cos(ph)*inside)/mean(inside)
let b1 = 2*mean(v(fbp)*sin(ph)*inside)/mean(inside)
let g_held = sqrt(a0^2+b0^2)/0.2
let g_ratio_peak = sqrt(a1^2+b1^2)/0.2/g_held
let gate_held_mv = 1e3*mean((v(xupi.gp)-v(xupi.gn))*held)/mean(held)
let gate_chop_mv = 1e3*mean((v(xupi.gp)-v(xupi.gn))*inside)/mean(inside)
let gate_pumped_mv = gate_chop_mv - gate_held_mv
print g_held g_ratio_peak gate_held_mv gate_chop_mv gate_pumped_mv
.endc
.end
