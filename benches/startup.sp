Bias start-up from a supply ramp and from power-down
*-------------------------------------------------------------------------------
* startup.sp   Bias start-up, power-down current, ready and bwrun delays
*-------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice

.param vdd=1.8

* supply, 10 us ramp from 1 us
vsup   vdd    0      pwl(0 0 1u 0 11u {vdd})
vidd   vdd    vddb   0

* pd high from 40 us to 62 us
vpd    pdsrc  0      pwl(0 0 40u 0 40.001u {vdd} 62u {vdd} 62.001u 0)
rpd    pdsrc  pd     50

xbias  vddb 0 pd ready readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

*-------------------------------------------------------------------------------
* Loads
*-------------------------------------------------------------------------------

* distributed mirror gates, 250 units on each bias
xnload 0      nbias  0      0    sky130_fd_pr__nfet_01v8 w=4  l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=250
xpload vdd    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8  l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=250

* unit copies that define the bias current
vnu    nudrain 0     0.9
xnu    nudrain nbias 0      0    sky130_fd_pr__nfet_01v8 w=4  l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
bpu    pudrain 0     v=max(v(vdd)-0.9, 0)
vpu    pudrain2 pudrain 0
xpu    pudrain2 pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8  l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58

* tie and switch gates on ready and readyb
xrln   0      ready  0      0    sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrlp   vdd    ready  vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrbln  0      readyb 0      0    sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrblp  vdd    readyb vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58

* chopclk's ramp gates on bwrun, and wire on both
cbw    bwrun  0      100f
cbwb   bwrunb 0      100f

* reference capacitor bottom plate on vcm_in, 0.2 V at 1 MHz
vexc   excsrc 0      sin(0.9 0.2 1meg)
rexc   excsrc exc    50
xcref  exc    vcm_in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

*-------------------------------------------------------------------------------
* Run and figures
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vdd vidd#branch vnu#branch vpu#branch nbias pbias vcm_in vcm_out ready readyb pd bwrun
tran 5n 220u 0 20n

let inu = -vnu#branch
let ipu = vpu#branch

* settled values
meas tran inu_ramp avg inu from=34u to=39u
meas tran ipu_ramp avg ipu from=34u to=39u
meas tran inu_pd   avg inu from=110u to=116u
meas tran ipu_pd   avg ipu from=110u to=116u
meas tran ipd      avg vidd#branch from=59u to=60u
meas tran idd      avg vidd#branch from=110u to=116u
meas tran vcmi     avg v(vcm_in)  from=110u to=115u
meas tran vcmo     avg v(vcm_out) from=110u to=115u
meas tran vcmi_pp  pp  v(vcm_in)  from=110u to=115u
meas tran vddf     find v(vdd) at=115u

* The settling time is the last sample outside the 5% band of either unit. A
* bias that never reaches half its unit current reports the whole window.
let inwin   = (time ge 1u) and (time le 39u)
let outside = (abs(inu - inu_ramp) gt 0.05*inu_ramp) or (abs(ipu - ipu_ramp) gt 0.05*ipu_ramp)
let tlast   = vecmax(time * (outside and inwin))
let ramp_start_us = (tlast - 1u) * 1e6
if (inu_ramp lt 5u) or (ipu_ramp lt 5u)
  let ramp_start_us = 38
end

let inwin   = (time ge 62u) and (time le 116u)
let outside = (abs(inu - inu_pd) gt 0.05*inu_pd) or (abs(ipu - ipu_pd) gt 0.05*ipu_pd)
let tlast   = vecmax(time * (outside and inwin))
let start_us = (tlast - 62u) * 1e6
if (inu_pd lt 5u) or (ipu_pd lt 5u)
  let start_us = 54
end

* ready, first sample above vdd/2 after pd falls
let above    = (v(ready) gt vddf/2) and (time ge 62u)
let tready   = vecmin(time + 1 - above)
let ready_us = (tready - 62u) * 1e6
if tready gt 116u
  let ready_us = 54
end

* bwrun, first sample above vdd/2 after ready rises
let above    = (v(bwrun) gt vddf/2) and (time ge tready)
let tbwrun   = vecmin(time + 1 - above)
let bwrun_us = (tbwrun - tready) * 1e6
if tbwrun gt 220u
  let bwrun_us = 158 - ready_us
end

let ipd_bias_ua      = ipd * 1e6
let idd_ua           = idd * 1e6
let inu_ua           = inu_pd * 1e6
let ipu_ua           = ipu_pd * 1e6
let vcm_in_mv        = vcmi * 1e3
let vcm_out_mv       = vcmo * 1e3
let vcm_in_ripple_mv = vcmi_pp * 1e3
print start_us ramp_start_us ready_us bwrun_us ipd_bias_ua idd_ua inu_ua ipu_ua vcm_in_mv vcm_out_mv vcm_in_ripple_mv
.endc

.end
