* chop.sp   Up-converter chopper: suppression of fbp's offset at the LO
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/upconv.spice
.include ../circuits/feedback.spice
.include ../circuits/chopclk.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* Zero input: the I up-converter's inputs sit at vcm_out, the Q one idles on
* the same load, and both take their phases from chopclk. One run holds the
* chop low until its first edge at 49.2 us: the held figure is taken over the
* chop period from 38 us, after ready (27 us) and the reset ties, and
* the running one over the chop period from 60 us, 12 us after the start.
.param vdd=1.8 cin=5p freq=1meg nchop=10 vid=0
.param vlo=0.9 alo=0.15

*-------------------------------------------------------------------------------
* inputs
*-------------------------------------------------------------------------------
eip   ip_c  0  vcm_out 0 1
ein   in_c  0  vcm_out 0 1
vip   ip_s  ip_c  {vid/2}
vin   in_s  in_c  {-vid/2}
rip   ip_s  inp 50
rin   in_s  inn 50
.include lo.inc
.include chop.inc
.param chop_start=48u

.include upconv_dut.inc

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* fbp's component at the LO over a chop period: peak amplitude in mV
.save v(fbp)
.control
set num_threads=1
tran 5n 70u 0 5n
linearize
let ph = 2*pi*1e6*time
let held = (time ge 38u) and (time lt 48u)
let inside = time ge 60u
let a0 = 2*mean(v(fbp)*cos(ph)*held)/mean(held)
let b0 = 2*mean(v(fbp)*sin(ph)*held)/mean(held)
let a1 = 2*mean(v(fbp)*cos(ph)*inside)/mean(inside)
let b1 = 2*mean(v(fbp)*sin(ph)*inside)/mean(inside)
let held_mv = 1e3*sqrt(a0^2+b0^2)
let run_mv = 1e3*sqrt(a1^2+b1^2)
let suppression_db = 20*log10(held_mv/run_mv)
print held_mv run_mv suppression_db
.endc
.end
