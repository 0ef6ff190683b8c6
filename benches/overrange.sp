* overrange.sp   Full-scale swing and clipping beyond it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* Each reading is averaged over t_avg, one chop period, 40 us after the
* event before it, which is twelve loop time constants at ff with 5 pF
* (3.1 us) and more at tt and ss.
* Static accuracy does not depend on the bandwidth setting, so the loop runs
* in the fast one (01).
.param vdd=1.8 cin=5p freq=1meg nchop=10 bw1=0 bw0=1
.param t_release=1u t_zero=70u t_full=120u t_double=170u t_avg=10u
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

* reference excitation on throughout, reference switch off
vx    vx_s 0  sin({vxdc} {axc} {freq} 0 0 90)
rvx   vx_s vx 50
vref  ref_s 0 0
rref  ref_s ref_en 50

* first 250 fF driven from the full-scale reading, the second from twice full scale
vga   ga   0  pwl(0 0 {t_zero+t_avg} 0 {t_zero+t_avg+1n} 1)
bva   va_s 0  v = {vxdc} + {axc}*cos(2*pi*{freq}*time)*v(ga)
rva   va_s vdut_a 50
vgb   gb   0  pwl(0 0 {t_full+t_avg} 0 {t_full+t_avg+1n} 1)
bvb   vb_s 0  v = {vxdc} + {axc}*cos(2*pi*{freq}*time)*v(gb)
rvb   vb_s vdut_b 50

*-------------------------------------------------------------------------------
* device under test
*-------------------------------------------------------------------------------
xdut  vdd 0 in vx lo_i_p lo_i_n lo_q_p lo_q_n ref_en pd chop bw1 bw0 vi_p vi_n vr_p vr_n umbel
cin   in   0  {cin}
xca   vdut_a in sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb   vdut_b in sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.save v(vi_p) v(vi_n) v(vr_p) v(vr_n) v(xdut.fbp)
* KLU runs this transient about 12% faster; it breaks .noise, which no
* whole-loop deck uses.
.options klu
.control
set num_threads=1
tran 20n 180u 0 20n
set wr_singlescale
set wr_vecnames
linearize
let fbp = v(xdut.fbp)
wrdata overrange.dat vi_p vi_n vr_p vr_n fbp
.endc
.end
