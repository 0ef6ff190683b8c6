* upconv.sp   Up-converter gain, harmonics and saturation margins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/upconv.spice
.include ../circuits/feedback.spice
.include ../circuits/chopclk.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* vid is the differential input. The gain run takes the 200 fF level, and the
* margin runs take the input that gives 300 fF of feedback (0.3 V at fbp).
* pd falls at 1 us, and every figure is taken over one chop period from
* 38 us, after ready and the reset ties have let go. The chop is held unless
* a row sets chop_on.
.param vdd=1.8 cin=5p freq=1meg nchop=10 vid=0.2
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
.param chop_on=0

.include upconv_dut.inc

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.save v(fbp) v(fbn) v(srcgate) v(ready)
+ @m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xtla.msky130_fd_pr__nfet_01v8[vds]           @m.xupi.xtla.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vds]           @m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vds]       @m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vds]       @m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xupi.xnma.msky130_fd_pr__nfet_01v8[vds]           @m.xupi.xnma.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vds]           @m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vds]       @m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xsp.msky130_fd_pr__pfet_01v8[vds]            @m.xupi.xsp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xupi.xsm.msky130_fd_pr__pfet_01v8[vds]            @m.xupi.xsm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xupq.xsp.msky130_fd_pr__pfet_01v8[vds]            @m.xupq.xsp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xupq.xsm.msky130_fd_pr__pfet_01v8[vds]            @m.xupq.xsm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xfb.xamp.xlia.msky130_fd_pr__nfet_01v8[vds]       @m.xfb.xamp.xlia.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xfb.xamp.xlib.msky130_fd_pr__nfet_01v8[vds]       @m.xfb.xamp.xlib.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xfb.xamp.xlmb.msky130_fd_pr__pfet_01v8_lvt[vds]       @m.xfb.xamp.xlmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfb.xamp.xlta.msky130_fd_pr__nfet_01v8[vds]       @m.xfb.xamp.xlta.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xfb.xamp.xltb.msky130_fd_pr__nfet_01v8[vds]       @m.xfb.xamp.xltb.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* gain and harmonics at the 200 fF level
tran 5n 48u 0 5n
linearize
let fb = v(fbp)
let phase = 2*pi*1e6*time
let inside = time ge 38u
let a1 = 2*mean(fb*cos(phase)*inside)/mean(inside)
let b1 = 2*mean(fb*sin(phase)*inside)/mean(inside)
let a3 = 2*mean(fb*cos(3*phase)*inside)/mean(inside)
let b3 = 2*mean(fb*sin(3*phase)*inside)/mean(inside)
let a5 = 2*mean(fb*cos(5*phase)*inside)/mean(inside)
let b5 = 2*mean(fb*sin(5*phase)*inside)/mean(inside)
let g_up = sqrt(a1^2+b1^2)/0.2
let up_h3_pct = 100*sqrt(a3^2+b3^2)/sqrt(a1^2+b1^2)
let up_h5_pct = 100*sqrt(a5^2+b5^2)/sqrt(a1^2+b1^2)
let lag_deg = 180/pi*atan(b1/a1)
let fbsum = v(fbp)+v(fbn)
let fb_cm_mv = 500*mean(fbsum*inside)/mean(inside)
let srcgate_mv = 1000*mean(v(srcgate)*inside)/mean(inside)
let ready_v = mean(v(ready)*inside)/mean(inside)
let vid300 = 0.3/g_up
print g_up up_h3_pct up_h5_pct lag_deg vid300 fb_cm_mv srcgate_mv ready_v

* margins at the 300 fF level, both signs, from 38 us
let vminus = -vid300
set margin = 1e3
set worst = none
foreach level $&vid300 $&vminus
  alterparam vid = $level
  reset
  tran 5n 48u 0 5n
  let late = 10*(time lt 38u)
  let m = vecmin(abs(@m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xvia
  end
  let m = vecmin(abs(@m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xvib
  end
  let m = vecmin(abs(@m.xupi.xtla.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xtla.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xtla
  end
  let m = vecmin(abs(@m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xtlb
  end
  let m = vecmin(abs(@m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xpma
  end
  let m = vecmin(abs(@m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xpmb
  end
  let m = vecmin(abs(@m.xupi.xnma.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xnma.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xnma
  end
  let m = vecmin(abs(@m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xnmb
  end
  let m = vecmin(abs(@m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xqa1
  end
  let m = vecmin(abs(@m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xqa2
  end
  let m = vecmin(abs(@m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xqb1
  end
  let m = vecmin(abs(@m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xqb2
  end
  let m = vecmin(abs(@m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xcsp
  end
  let m = vecmin(abs(@m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xcsn
  end
  let m = vecmin(abs(@m.xupi.xsp.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xupi.xsp.msky130_fd_pr__pfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xsp
  end
  let m = vecmin(abs(@m.xupi.xsm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xupi.xsm.msky130_fd_pr__pfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupi.xsm
  end
  let m = vecmin(abs(@m.xupq.xsp.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xupq.xsp.msky130_fd_pr__pfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupq.xsp
  end
  let m = vecmin(abs(@m.xupq.xsm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xupq.xsm.msky130_fd_pr__pfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xupq.xsm
  end
  let m = vecmin(abs(@m.xfb.xamp.xlia.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xfb.xamp.xlia.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xfb.xamp.xlia
  end
  let m = vecmin(abs(@m.xfb.xamp.xlib.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xfb.xamp.xlib.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xfb.xamp.xlib
  end
  let m = vecmin(abs(@m.xfb.xamp.xlmb.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xfb.xamp.xlmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xfb.xamp.xlmb
  end
  let m = vecmin(abs(@m.xfb.xamp.xlta.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xfb.xamp.xlta.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xfb.xamp.xlta
  end
  let m = vecmin(abs(@m.xfb.xamp.xltb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xfb.xamp.xltb.msky130_fd_pr__nfet_01v8[vdsat])+late)
  let m_mv = m*1e3
  if m_mv lt $margin
    set margin = $&m_mv
    set worst = xfb.xamp.xltb
  end
end
echo "worst device at 300 fF: $worst"
let margin_mv = $margin
print margin_mv
.endc
.end
