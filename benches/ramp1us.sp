Bias start-up from a 1 us supply ramp
*-------------------------------------------------------------------------------
* ramp1us.sp   Bias start-up from a fast supply ramp
*-------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice

.param vdd=1.8

* supply, 1 us ramp from 1 us
vsup   vdd    0      pwl(0 0 1u 0 2u {vdd})
vidd   vdd    vddb   0
vpd    pdsrc  0      0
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

*-------------------------------------------------------------------------------
* Run and figures
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vdd vidd#branch vnu#branch vpu#branch nbias pbias ready
tran 5n 20u 0 20n

let inu = -vnu#branch
let ipu = vpu#branch

meas tran inu_fin avg inu from=16u to=20u
meas tran ipu_fin avg ipu from=16u to=20u

* last sample outside the 5% band of either unit, from the start of the ramp
let inwin   = (time ge 1u) and (time le 20u)
let outside = (abs(inu - inu_fin) gt 0.05*inu_fin) or (abs(ipu - ipu_fin) gt 0.05*ipu_fin)
let tlast   = vecmax(time * (outside and inwin))
let ramp1_start_us = (tlast - 1u) * 1e6
if (inu_fin lt 5u) or (ipu_fin lt 5u)
  let ramp1_start_us = 19
end
print ramp1_start_us
.endc

.end
