* bandwidth.sp   Loop bandwidth from a reference step in the selected setting
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/umbel.spice

*-------------------------------------------------------------------------------
* timeline
*-------------------------------------------------------------------------------
* The macro wakes up in the fast setting with the reference on and no sample,
* and enters the selected one (00 here) over the ramp from bwstart to bwrun,
* which ends 144 us after pd at ss and must end two chop periods before
* t_edge. The reference is switched off at t_edge, and f* is taken from the
* settling of V_I. The final value is the mean of the last two chop periods.
.param vdd=1.8 cin=5p freq=1meg nchop=10 bw1=0 bw0=0
.param t_release=2u t_edge=180u t_end=260u
.param vlo=0.9 alo=0.15 vxdc=0.9 axc=0.2
.csparam t_end={t_end}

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

* excitation on throughout, reference on until t_edge
vx    vx_s 0  sin({vxdc} {axc} {freq} 0 0 90)
rvx   vx_s vx 50
vref  ref_s 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge+1n} 0)
rref  ref_s ref_en 50

*-------------------------------------------------------------------------------
* device under test
*-------------------------------------------------------------------------------
xdut  vdd 0 in vx lo_i_p lo_i_n lo_q_p lo_q_n ref_en pd chop bw1 bw0 vi_p vi_n vr_p vr_n umbel
cin   in   0  {cin}

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.save v(vi_p) v(vi_n) v(vr_p) v(vr_n) v(xdut.bwstep1) v(xdut.bwstep4)
.options klu
.control
set num_threads=1
tran 20n $&t_end 0 20n
set wr_singlescale
set wr_vecnames
linearize
let bwstart = v(xdut.bwstep1)
let bwrun = v(xdut.bwstep4)
wrdata bandwidth.dat vi_p vi_n vr_p vr_n bwstart bwrun
.endc
.end
