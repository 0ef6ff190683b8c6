DC loop testbench
*-------------------------------------------------------------------------------
* dcloop.sp   DC loop margins, range, current and R_dc noise
*-------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/refcap.spice
.include ../circuits/dcloop.spice

.param vdd=1.8
.param cin=5p idc=0

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
* own supply source for the loop current
vdd      vdd      0        {vdd}
vddl     vddl     0        {vdd}

vpd      pd_s     0        0
rpd      pd_s     pd       50
xbias    vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

* run mode, the ties open
vrdy     ready    0        {vdd}
vrdyb    readyb   0        0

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

* leak into in
iinj     0        in       dc {idc}

*-------------------------------------------------------------------------------
* Preamp and DC loop with a probe at the drive of R_dc
*-------------------------------------------------------------------------------
xpre     vdd 0 in pre_p pre_n nbias pbias vcm_in ready readyb preamp
cwp      pre_p    0        30f
cwn      pre_n    0        30f

* The outer loop is broken between the amplifier output and R_dc with the
* double injection of Middlebrook. C_int stays on the amplifier side, so the
* integrator keeps its own loop, and the outer loop stays closed at DC.
xamp     vddl 0 vn vp aout nbias pbias                         dcloop_amp
xnet     0 sense_p sense_n vn vp aout ready readyb             dcloop_network
xnul     vddl 0 in vcm_in vn pbias ready readyb                dcloop_null
xrdc     rd in 0                                               dcloop_rdc
vbrk     rd       aout     dc 0 ac 0
ibrk     0        rd       dc 0 ac 0

* The gain is taken with a difference injected at the sense inputs.
vsp      sense_p  pre_p    dc 0 ac 0
vsn      sense_n  pre_n    dc 0 ac 0

*-------------------------------------------------------------------------------
* R_dc alone for its noise and transfer
*-------------------------------------------------------------------------------
* Both ends are held at 0.7 V; the current into the in end is read through a
* noiseless transresistance of 1 V/A.
vdrv     drv      0        dc 0.7 ac 0
xrdcn    drv rin 0                                             dcloop_rdc
vsh      rin      0        0.7
hsh      nsense   0        vsh 1

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(in) v(xpre.in_ref) v(sense_p) v(sense_n) v(aout) v(rd) v(bias_ready) i(vddl) i(vbrk) i(vsh)

* operating point and current
op
let vsup     = v(vdd)
let ready_ok = v(bias_ready) gt 0.9*vsup
let idcl     = -1e6*i(vddl)
let gate0    = 1000*(v(in)-v(xpre.in_ref))
set ready_ok = $&ready_ok
set idcl_ua  = $&idcl
set gate0_mv = $&gate0

* range
alter iinj dc=100n
op
let range_p  = 1000*(v(in)-v(xpre.in_ref))
let drive_p  = v(rd)-v(in)
set range_p_mv = $&range_p
set drive_p_v  = $&drive_p
alter iinj dc=-100n
op
let range_n  = 1000*(v(in)-v(xpre.in_ref))
let drive_n  = v(rd)-v(in)
set range_n_mv = $&range_n
set drive_n_v  = $&drive_n
alter iinj dc=0

* R_dc transfer from drive to in
alter @vdrv[acmag]=1
ac dec 20 1m 10meg
let ydc = i(vsh)
set ydc_plot = $curplot
alter @vdrv[acmag]=0

* loop at 1, 5 and 10 pF, voltage then current injection
* A loop held at a rail has no crossover, and then no margin is printed.
set crossed = 1
foreach cval 1p 5p 10p
  alter cin c=$cval
  alter @vbrk[acmag]=1
  ac dec 20 1m 10meg
  set tv_plot = $curplot
  let tv = -v(aout)/v(rd)
  alter @vbrk[acmag]=0
  alter @ibrk[acmag]=1
  ac dec 20 1m 10meg
  let ir = i(vbrk)
  let ti = ir/(1-ir)
  let tv = {$tv_plot}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  alter @ibrk[acmag]=0
  let loop_top = vecmax(loop_db)
  if loop_top > 0
    meas ac ugf when loop_db=0 fall=last
    meas ac ph_ugf find loop_ph at=$&ugf
    let pm = 180+ph_ugf
    let ugf_hz = ugf
    set pm_$cval = $&pm
    set ugf_$cval = $&ugf_hz
  else
    set crossed = 0
  end
end

* transconductance from pre_p - pre_n to the current into in
alter cin c=5p
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
alter @vsn[acphase]=180
ac dec 20 1m 10meg
let gm = v(aout)/(v(sense_p)-v(sense_n))*{$ydc_plot}.ydc
let gm_mag = mag(gm)
meas ac gm_dc find gm_mag at=1m
meas ac gm_1meg find gm_mag at=1meg
let gm_1meg_ps = 1e12*gm_1meg
let gm_rel = db(gm_1meg/gm_dc)
set gm_1meg_ps = $&gm_1meg_ps
set gm_rel_db  = $&gm_rel

* R_dc noise current into in
* A noise run with a save list saves nothing, so every vector is saved for
* these single-frequency runs.
save all
noise v(nsense) vdrv lin 1 500k 500k
let n0 = 1e15*onoise_spectrum
set rdc_noise_0m5 = $&n0
noise v(nsense) vdrv lin 1 1meg 1meg
let n1 = 1e15*onoise_spectrum
set rdc_noise_1m = $&n1
noise v(nsense) vdrv lin 1 10meg 10meg
let n2 = 1e15*onoise_spectrum
set rdc_noise_10m = $&n2

if $ready_ok > 0.5
  if $crossed > 0.5
    compose pm_all values $pm_1p $pm_5p $pm_10p
    let pm_low = vecmin(pm_all)
    echo "dcloop_pm_deg = $&pm_low"
    echo "dcloop_pm_1p_deg = $pm_1p"
    echo "dcloop_pm_5p_deg = $pm_5p"
    echo "dcloop_pm_10p_deg = $pm_10p"
    echo "dcloop_ugf_1p_hz = $ugf_1p"
    echo "dcloop_ugf_10p_hz = $ugf_10p"
  else
    echo "the loop gain stays under 1 at some cin: no margin"
  end
  echo "dcloop_range_p_mv = $range_p_mv"
  echo "dcloop_range_n_mv = $range_n_mv"
  echo "dcloop_drive_p_v = $drive_p_v"
  echo "dcloop_drive_n_v = $drive_n_v"
  echo "dcloop_gate0_mv = $gate0_mv"
  echo "dcloop_idd_ua = $idcl_ua"
  echo "dcloop_gm_1meg_ps = $gm_1meg_ps"
  echo "dcloop_gm_rel_db = $gm_rel_db"
  echo "rdc_noise_0m5_fa = $rdc_noise_0m5"
  echo "rdc_noise_1m_fa = $rdc_noise_1m"
  echo "rdc_noise_10m_fa = $rdc_noise_10m"
else
  echo "the bias is not running at the operating point: no figures"
end
.endc

.end
