* recovery.sp   Calibrated recovery of 200 fF at 1 MHz behind cin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* Each reading is averaged over t_avg, one chop period, 25 us after the
* event before it, which is seven loop time constants at ff with 5 pF
* (3.3 us) and more at tt and ss. The zero reading starts 23 us after ready
* at the latest (ss), when the DC loop has taken back what its acquisition
* left.
* Static accuracy does not depend on the bandwidth setting, so the loop runs
* in the fast one (01).
.param vdd=1.8 cin=5p freq=1meg nchop=10 bw1=0 bw0=1 idc=0
.param t_release=1u t_zero=70u t_ref=105u t_test=140u t_avg=10u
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
.include leak.inc

* excitation of the on-chip reference, on from the reference reading
vgx   gx   0  pwl(0 0 {t_zero+t_avg} 0 {t_zero+t_avg+1n} 1)
bvx   vx_s 0  v = {vxdc} + {axc}*cos(2*pi*{freq}*time)*v(gx)
rvx   vx_s vx 50

* electrode drive of the test capacitance, muted until the test reading
vgd   gd   0  pwl(0 0 {t_ref+t_avg} 0 {t_ref+t_avg+1n} 1)
bvd   vd_s 0  v = {vxdc} + {axc}*cos(2*pi*{freq}*time)*v(gd)
rvd   vd_s vdut 50

* reference switch, on for the reference reading only
vref  ref_s 0 pwl(0 0 {t_zero+t_avg} 0 {t_zero+t_avg+1n} {vdd} {t_ref+t_avg} {vdd} {t_ref+t_avg+1n} 0)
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
.save v(vi_p) v(vi_n) v(vr_p) v(vr_n) v(xdut.fbp) i(vdd)
* KLU runs this transient about 12% faster; it breaks .noise, which no
* whole-loop deck uses.
.options klu
.control
set num_threads=1
tran 20n 150u 0 20n
set wr_singlescale
set wr_vecnames
linearize
let fbp = v(xdut.fbp)
let isupply = i(vdd)
wrdata recovery.dat vi_p vi_n vr_p vr_n fbp isupply
.endc
.end
