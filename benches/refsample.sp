* refsample.sp   Reference switched on with 200 fF present, then off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* Zero reading, then 200 fF alone, then the reference added to it, then the
* reference released again. Each reading is averaged over t_avg after at least
* seven loop time constants from the event before it.
* Static accuracy does not depend on the bandwidth setting, so the loop runs
* in the fast one (01).
.param vdd=1.8 cin=5p freq=1meg nchop=10 bw1=0 bw0=1
.param t_release=1u t_zero=70u t_sample=120u t_sum=170u t_again=220u t_avg=10u
.param vlo=0.9 alo=0.15 vxdc=0.9 axc=0.2

*-------------------------------------------------------------------------------
* sources
*-------------------------------------------------------------------------------
vdd   vdd  0  {vdd}

vpd   pd_s 0  pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
rpd   pd_s pd 50

* LO
.include lo.inc
.include chop.inc
.include setting.inc

* excitation and electrode drive on after the zero reading
vgx   gx   0  pwl(0 0 {t_zero+t_avg} 0 {t_zero+t_avg+1n} 1)
bvx   vx_s 0  v = {vxdc} + {axc}*cos(2*pi*{freq}*time)*v(gx)
rvx   vx_s vx 50
rvd   vx_s vdut 50

* reference switch on between the sample and the repeated reading
vref  ref_s 0 pwl(0 0 {t_sample+t_avg} 0 {t_sample+t_avg+1n} {vdd} {t_sum+t_avg} {vdd} {t_sum+t_avg+1n} 0)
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
.save v(vi_p) v(vi_n) v(vr_p) v(vr_n)
* KLU runs this transient about 12% faster; it breaks .noise, which no
* whole-loop deck uses.
.options klu
.control
set num_threads=1
tran 20n 230u 0 20n
set wr_singlescale
set wr_vecnames
linearize
wrdata refsample.dat vi_p vi_n vr_p vr_n
.endc
.end
