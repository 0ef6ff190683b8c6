* powerdown.sp   Supply current 20 us after pd rises
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* Static accuracy does not depend on the bandwidth setting, so the loop runs
* in the fast one (01).
.param vdd=1.8 cin=5p freq=1meg nchop=10 bw1=0 bw0=1
.param t_off=40u
.param vlo=0.9 alo=0.15 vxdc=0.9 axc=0.2

*-------------------------------------------------------------------------------
* sources
*-------------------------------------------------------------------------------
vdd   vdd  0  {vdd}

* powered up from the start, down at t_off
vpd   pd_s 0  pwl(0 0 {t_off} 0 {t_off+1n} {vdd})
rpd   pd_s pd 50

* LO and excitation keep running
.include lo.inc
.include chop.inc
.include setting.inc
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
* measures
*-------------------------------------------------------------------------------
* Whole LO periods, so the displacement current of the couplings averages out.
bsup  isup 0  v = -i(vdd)*1e6
.tran 10n 62u 0 10n
.meas tran ion_ua  avg v(isup) from=30u to=38u
.meas tran ipd_ua  avg v(isup) from={t_off+20u} to={t_off+22u}
.control
set num_threads=1
run
.endc
.end
