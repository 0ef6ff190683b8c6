Integrator testbench
*-------------------------------------------------------------------------------
* integrator.sp   Integrator loop margins, gain and reset release
*-------------------------------------------------------------------------------
* The fast bandwidth setting (01) has the shortest input string, so the
* most feedback at the amplifier's crossover.
.param vdd=1.8 bw1=0 bw0=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/integrator.spice

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}
vddl   vddl   0      {vdd}

vpd    pd     0      0
vbw1   bw1    0      {bw1*vdd}
vbw0   bw0    0      {bw0*vdd}
xbias  vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias


*-------------------------------------------------------------------------------
* Inputs
*-------------------------------------------------------------------------------
* 10 kOhm stands for the down-converter output resistance
vin    vin    0      0.45
rinp   vin    inp    10k
rinn   vin    inn    10k

* reset released at 2 us
vrdy   rdy_s  0      pulse(0 {vdd} 2u 1n 1n 1 2)
vrdyb  rdyb_s 0      pulse({vdd} 0 2u 1n 1n 1 2)
rrdy   rdy_s  ready  50
rrdyb  rdyb_s readyb 50

*-------------------------------------------------------------------------------
* Integrator in reset and release
*-------------------------------------------------------------------------------
xdut   vddr 0 inp inn outp outn nbias pbias vcm_out ready readyb bw1 bw0 vddr vddr vddr vddr integrator

* up-converter pair gate (w = 240) and wire
clp    outp   0      250f
cln    outn   0      250f

*-------------------------------------------------------------------------------
* Integrator with loop probes
*-------------------------------------------------------------------------------
* Both loops are broken at the amplifier outputs with the double injection of
* Middlebrook, so each keeps its loading and its DC point. Injection in
* antiphase gives the differential loop and in phase the common-mode loop.
* Every common-mode path (the CMFB and the input pair through C_int) runs
* through this point. The gain is taken with a third probe at the amplifier
* inputs, where the gates draw no current.
xamp   vddl 0 gpa gna lopa lona cms nbias pbias vcm_out vddl 0 integrator_amp
xnet   vddl 0 linp linn gp gn lop lon cms vddl 0 lfast ltap1 ltap2 ltap3 lmid lslow integrator_network
xsel   vddl 0 bw1 bw0 vddl vddl vddl vddl lfast ltap1 ltap2 ltap3 lmid lslow integrator_setting

clop   lop    0      250f
clon   lon    0      250f

* The integrator has no DC feedback of its own, so an offset would rail this
* copy. A servo with a time constant of 1e6 s moves its inputs to null the
* output difference at DC and has no loop gain left above about 1 mHz.
bsrv   vsrv   0      v=v(lopa)-v(lona)
rsrv   vsrv   srv    1e6
csrv   srv    0      1
bslp   vlinp  0      v=v(vin)+0.5*v(srv)
bsln   vlinn  0      v=v(vin)-0.5*v(srv)
rlinp  vlinp  linp   10k
rlinn  vlinn  linn   10k

vpp    lop    lopa   dc 0 ac 0
vpn    lon    lona   dc 0 ac 0
ipp    0      lop    dc 0 ac 0
ipn    0      lon    dc 0 ac 0
vgp    gpa    gp     dc 0 ac 0
vgn    gna    gn     dc 0 ac 0

*-------------------------------------------------------------------------------
* Analysis and measures
*-------------------------------------------------------------------------------
.control
set num_threads=1
option noinit
save v(outp) v(outn) v(vcm_out) i(vddr)
save v(lop) v(lon) v(lopa) v(lona) v(gpa) v(gna) i(vpp) i(vpn)

* open-loop gain
alter @vgp[acmag]=0.5
alter @vgn[acmag]=0.5
alter @vgn[acphase]=180
ac dec 10 0.1 10
let aol_db = db((v(lopa)-v(lona))/(v(gpa)-v(gna)))
meas ac a0 find aol_db at=1
let a0_db = a0
print a0_db
alter @vgp[acmag]=0
alter @vgn[acmag]=0

* differential loop, voltage then current injection
alter @vpp[acmag]=0.5
alter @vpn[acmag]=0.5
alter @vpn[acphase]=180
ac dec 20 1 1g
set dm_plot = $curplot
let tv = -(v(lopa)-v(lona))/(v(lop)-v(lon))

alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=0.5
alter @ipn[acmag]=0.5
alter @ipn[acphase]=180
ac dec 20 1 1g
let ir = i(vpp)-i(vpn)
let ti = ir/(1-ir)
let tv = {$dm_plot}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=last
meas ac ph_ugf find loop_ph at=$&ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180+ph_ugf
print ugf_mhz pm_deg

* common-mode loop, voltage then current injection
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @vpp[acmag]=0.5
alter @vpn[acmag]=0.5
alter @vpn[acphase]=0
ac dec 20 1 1g
set cm_plot = $curplot
let tv = -(v(lopa)+v(lona))/(v(lop)+v(lon))

alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=0.5
alter @ipn[acmag]=0.5
alter @ipn[acphase]=0
ac dec 20 1 1g
let ir = i(vpp)+i(vpn)
let ti = ir/(1-ir)
let tv = {$cm_plot}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac cm_ugf when loop_db=0 fall=last
meas ac cm_ph_ugf find loop_ph at=$&cm_ugf
let cm_pm_deg = 180+cm_ph_ugf
print cm_pm_deg

* reset and release with zero input
tran 1n 3.2u
let diff = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2-v(vcm_out)
meas tran diff_end find diff at=3u
meas tran cm_end find cm at=3u
meas tran iint avg i(vddr) from=2.5u to=3u
let reset_diff_mv = diff_end*1e3
let reset_cm_mv = cm_end*1e3
let iint_ua = -iint*1e6
print iint_ua reset_diff_mv reset_cm_mv
.endc

.end
