* wakeup.sp   Power-down release to settled outputs, 200 fF at 1 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* pd is released at t_release, delayed by lo_phase degrees of the LO. The
* loop runs in the specification's bandwidth setting (00), which it enters
* from the fast start over a ramp whose last step (bwrun) comes 120 to 130 us
* after the release at tt and up to 150 us at ss. The final value is the
* mean over one chop period from t_final, which must start at least t_settle
* after bwrun.
.param vdd=1.8 cin=5p freq=1meg nchop=10 lo_phase=0 bw1=0 bw0=0 idc=0
.param t_release=2u t_final=185u t_settle=20u
.param vlo=0.9 alo=0.15 vxdc=0.9 axc=0.2
.csparam t_end={t_final+nchop/freq}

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
.include leak.inc

* excitation and electrode drive on throughout, reference switch off
vx    vx_s 0  sin({vxdc} {axc} {freq} 0 0 90)
rvx   vx_s vx 50
rvd   vx_s vdut 50
vref  ref_s 0 0
rref  ref_s ref_en 50

*-------------------------------------------------------------------------------
* device under test
*-------------------------------------------------------------------------------
xdut  vdd 0 in vx lo_i_p lo_i_n lo_q_p lo_q_n ref_en pd chop bw1 bw0 vi_p vi_n vr_p vr_n umbel
cin   in   0  {cin}
xcx1  vdut in sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcx2  vdut in sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.save v(vi_p) v(vi_n) v(vr_p) v(vr_n) v(xdut.bwstep4)
* KLU runs this transient about 12% faster; it breaks .noise, which no
* whole-loop deck uses.
.options klu
.control
set num_threads=1
tran 20n $&t_end 0 20n
set wr_singlescale
set wr_vecnames
linearize
let bwrun = v(xdut.bwstep4)
wrdata wakeup.dat vi_p vi_n vr_p vr_n bwrun
.endc
.end
