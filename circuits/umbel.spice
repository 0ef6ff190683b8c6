*-------------------------------------------------------------------------------
* umbel.spice   Umbel impedance read-out macro, top level
*-------------------------------------------------------------------------------
.include bias.spice
.include preamp.spice
.include downconv.spice
.include integrator.spice
.include upconv.spice
.include feedback.spice
.include refcap.spice
.include chopclk.spice
.include dcloop.spice

.subckt umbel vdd vss in vx lo_i_p lo_i_n lo_q_p lo_q_n ref_en pd chop bw1 bw0 vi_p vi_n vr_p vr_n

* bias
xbias  vdd vss pd ready readyb nbias pbias vcm_in vcm_out bwtimer bwtimerb         bias

* front end
xpre   vdd vss in pre_p pre_n nbias pbias vcm_in ready readyb                      preamp
xref   vdd vss vx in vcm_in ref_en                                                 refcap
xdcl   vdd vss in pre_p pre_n nbias pbias vcm_in ready readyb                      dcloop

* down-converters
xdni   vdd vss pre_p pre_n lo_i_p lo_i_n dni_p dni_n nbias pbias ready readyb      downconv
xdnq   vdd vss pre_p pre_n lo_q_p lo_q_n dnq_p dnq_n nbias pbias ready readyb      downconv

* integrators
* Inputs crossed, so that the outputs integrate up for a positive error.
xinti  vdd vss dni_n dni_p vi_p vi_n nbias pbias vcm_out ready readyb bw1 bw0 bwstep1 bwstep2 bwstep3 bwstep4  integrator
xintq  vdd vss dnq_n dnq_p vr_p vr_n nbias pbias vcm_out ready readyb bw1 bw0 bwstep1 bwstep2 bwstep3 bwstep4  integrator

* up-converters and feedback
xclk   vdd vss chop pd bwtimer cha chax chb chbx bwstep1 bwstep2 bwstep3 bwstep4  chopclk
xupi   vdd vss vi_p vi_n lo_i_p lo_i_n fbp fbn nbias pbias srcgate ready readyb cha chax chb chbx  upconv
xupq   vdd vss vr_p vr_n lo_q_p lo_q_n fbp fbn nbias pbias srcgate ready readyb cha chax chb chbx  upconv
xfb    vdd vss fbp fbn in nbias pd srcgate                                         feedback

* wire load estimates between blocks
cw_pre_p  pre_p  vss  30f
cw_pre_n  pre_n  vss  30f
cw_dni_p  dni_p  vss  20f
cw_dni_n  dni_n  vss  20f
cw_dnq_p  dnq_p  vss  20f
cw_dnq_n  dnq_n  vss  20f
cw_vi_p   vi_p   vss  30f
cw_vi_n   vi_n   vss  30f
cw_vr_p   vr_p   vss  30f
cw_vr_n   vr_n   vss  30f
cw_fbp    fbp    vss  15f
cw_fbn    fbn    vss  15f
cw_cha    cha    vss  20f
cw_chax   chax   vss  20f
cw_chb    chb    vss  20f
cw_chbx   chbx   vss  20f
cw_bwstep1 bwstep1 vss  20f
cw_bwstep2 bwstep2 vss  20f
cw_bwstep3 bwstep3 vss  20f
cw_bwstep4 bwstep4 vss  20f
cw_nbias  nbias  vss  200f
cw_pbias  pbias  vss  200f
.ends umbel
