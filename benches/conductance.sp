* conductance.sp   Wake-up and reading of 800 kOhm in series with 200 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* The electrode drive runs from the start and is muted at t_mute for the zero
* reading at the end, 40 us later. The loop runs in the specification's
* bandwidth setting (00), which it enters from the fast start over a ramp
* whose last step is bwrun. The settled reading is taken from t_final to
* t_mute, one chop period that starts at least t_settle after bwrun.
.param vdd=1.8 cin=5p freq=1meg nchop=10 lo_phase=0 bw1=0 bw0=0
.param t_release=2u t_final=185u t_settle=20u t_mute=195u t_zero=235u t_avg=10u rseries=800k
.param vlo=0.9 alo=0.15 vxdc=0.9 axc=0.2

*-------------------------------------------------------------------------------
* sources
*-------------------------------------------------------------------------------
vdd   vdd  0  {vdd}

vpd   pd_s 0  pwl(0 {vdd} {t_release+lo_phase/360/freq} {vdd} {t_release+lo_phase/360/freq+1n} 0)
rpd   pd_s pd 50

* LO
.include lo.inc
.include chop.inc
.include setting.inc

* excitation on throughout, electrode drive muted at t_mute, reference switch off
vx    vx_s 0  sin({vxdc} {axc} {freq} 0 0 90)
rvx   vx_s vx 50
vgd   gd   0  pwl(0 1 {t_mute} 1 {t_mute+1n} 0)
bvd   vd_s 0  v = {vxdc} + {axc}*cos(2*pi*{freq}*time)*v(gd)
rvd   vd_s vdut 50
vref  ref_s 0 0
rref  ref_s ref_en 50

*-------------------------------------------------------------------------------
* device under test
*-------------------------------------------------------------------------------
xdut  vdd 0 in vx lo_i_p lo_i_n lo_q_p lo_q_n ref_en pd chop bw1 bw0 vi_p vi_n vr_p vr_n umbel
cin   in   0  {cin}
rser  vdut vmid {rseries}
xcx1  vmid in sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcx2  vmid in sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.save v(vi_p) v(vi_n) v(vr_p) v(vr_n) v(xdut.bwstep4)
* KLU runs this transient about 12% faster; it breaks .noise, which no
* whole-loop deck uses.
.options klu
.control
set num_threads=1
tran 20n 245u 0 20n
set wr_singlescale
set wr_vecnames
linearize
let bwrun = v(xdut.bwstep4)
wrdata conductance.dat vi_p vi_n vr_p vr_n bwrun
.endc
.end
