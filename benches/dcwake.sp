DC loop wake-up testbench
*-------------------------------------------------------------------------------
* dcwake.sp   Electrode leak acquired in reset, in against in_ref after ready
*-------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/refcap.spice
.include ../circuits/dcloop.spice

* vos is placed in series with the pre_p sense input and vnull in series with
* the vcm_in input of the DC loop, which sets the reset null, both in volts
.param vdd=1.8
.param cin=5p idc=100n vos=0 vnull=0
.param t_release=2u t_stop=70u
.csparam t_release={t_release} t_stop={t_stop}

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
vdd      vdd      0        {vdd}

vpd      pd_s     0        pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
rpd      pd_s     pd       50
xbias    vdd 0 pd ready readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

*-------------------------------------------------------------------------------
* Input node
*-------------------------------------------------------------------------------
* C_F is driven from a quiet source in place of fbp, the reference is off
vfb      fb_s     0        1.1
rfb      fb_s     fb       50
xcf1     in       fb       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf2     in       fb       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cin      in       0        {cin}
vxq      vx       0        0.9
xref     vdd 0 vx in vcm_in 0 refcap

* electrode leak, 100 MOhm from 0.7 V + idc x 100 MOhm
vlk      lk       0        {0.7+idc*1e8}
rlk      lk       in       100meg

*-------------------------------------------------------------------------------
* Preamp and DC loop
*-------------------------------------------------------------------------------
xpre     vdd 0 in pre_p pre_n nbias pbias vcm_in ready readyb preamp
cwp      pre_p    0        30f
cwn      pre_n    0        30f

vos      sense_p  pre_p    {vos}
vnull    null_ref vcm_in   {vnull}
xdcl     vdd 0 in sense_p pre_n nbias pbias null_ref ready readyb dcloop

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(in) v(vcm_in) v(xpre.in_ref) v(ready) v(xdcl.out)
tran 20n $&t_stop 0 100n

let gate = 1000*(v(in)-v(xpre.in_ref))
let gate_abs = abs(gate)
meas tran vsup find v(vdd) at=1u
let half = 0.5*vsup
meas tran t_ready when v(ready)=$&half rise=1
let t_check = t_ready+20u
let t_null = t_ready-0.2u
meas tran gate_ready find gate at=$&t_ready
let null = 1000*(v(in)-v(vcm_in))
meas tran null_end find null at=$&t_null
meas tran gate_end find gate at=$&t_check
meas tran gate_peak max gate_abs from=$&t_ready to=$&t_check
let t_ready_us = 1e6*(t_ready-t_release)
echo "ready_us = $&t_ready_us"
echo "null_mv = $&null_end"
echo "in_gate_ready_mv = $&gate_ready"
echo "in_gate_mv = $&gate_end"
echo "in_gate_peak_mv = $&gate_peak"
.endc

.end
