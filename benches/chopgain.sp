* chopgain.sp   Up-converter chopper: gain and gate pumping, edges on an lo_i peak
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/upconv.spice
.include ../circuits/feedback.spice
.include ../circuits/chopclk.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* The I up-converter is driven with vid = +-0.2 V around vcm_out, the 200 fF
* level of either sign. The gain is the change of fbp's component at the LO
* between the two signs over 0.4 V, so that an offset of the up-converter
* at the LO, which the chop removes, does not enter it. One run holds the
* chop low until 62 us and then runs it with its edges on an lo_i peak:
*   38-48 us  held, +vid (after ready at 27 us and the reset ties)
*   52-62 us  held, -vid (vid steps at 48 us)
*   74-84 us  chop running, -vid (12 us after the start)
*   88-98 us  chop running, +vid (vid steps at 84 us)
* Each window is one chop period.
.param vdd=1.8 cin=5p freq=1meg nchop=10 vid=0.2
.param vlo=0.9 alo=0.15 t_minus=48u t_plus=84u

*-------------------------------------------------------------------------------
* inputs
*-------------------------------------------------------------------------------
eip   ip_c  0  vcm_out 0 1
ein   in_c  0  vcm_out 0 1
vip   ip_s  ip_c  pwl(0 {vid/2} {t_minus} {vid/2} {t_minus+10n} {-vid/2} {t_plus} {-vid/2} {t_plus+10n} {vid/2})
vin   in_s  in_c  pwl(0 {-vid/2} {t_minus} {-vid/2} {t_minus+10n} {vid/2} {t_plus} {vid/2} {t_plus+10n} {-vid/2})
rip   ip_s  inp 50
rin   in_s  inn 50
.include lo.inc
.include chop.inc
.param chop_start=62u chop_phase=0

.include upconv_dut.inc

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* fbp's component at the LO over each window, as a + j b
.save v(fbp) v(fbn) v(xupi.gp) v(xupi.gn)
.control
set num_threads=1
tran 5n 98u 0 5n
linearize
let ph = 2*pi*1e6*time
let hp = (time ge 38u) and (time lt 48u)
let hm = (time ge 52u) and (time lt 62u)
let cm = (time ge 74u) and (time lt 84u)
let cp = time ge 88u
let held = hp + hm
let chopped = cm + cp
let da_h = 2*mean(v(fbp)*cos(ph)*hp)/mean(hp) - 2*mean(v(fbp)*cos(ph)*hm)/mean(hm)
let db_h = 2*mean(v(fbp)*sin(ph)*hp)/mean(hp) - 2*mean(v(fbp)*sin(ph)*hm)/mean(hm)
let da_c = 2*mean(v(fbp)*cos(ph)*cp)/mean(cp) - 2*mean(v(fbp)*cos(ph)*cm)/mean(cm)
let db_c = 2*mean(v(fbp)*sin(ph)*cp)/mean(cp) - 2*mean(v(fbp)*sin(ph)*cm)/mean(cm)
let g_held = sqrt(da_h^2+db_h^2)/(2*0.2)
let g_ratio_peak = sqrt(da_c^2+db_c^2)/(2*0.2)/g_held
let gate_held_mv = 1e3*mean((v(xupi.gp)-v(xupi.gn))*held)/mean(held)
let gate_chop_mv = 1e3*mean((v(xupi.gp)-v(xupi.gn))*chopped)/mean(chopped)
let gate_pumped_mv = gate_chop_mv - gate_held_mv
print g_held g_ratio_peak gate_held_mv gate_chop_mv gate_pumped_mv
.endc
.end
