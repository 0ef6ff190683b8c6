* upconv.sp   Up-converter gain, harmonics and saturation margins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/upconv.spice
.include ../circuits/feedback.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* vid is the differential input. The gain run takes the 200 fF level, and the
* margin runs take the input that gives 300 fF of feedback (0.3 V at fbp).
.param vdd=1.8 cin=5p freq=1meg vid=0.2
.param vcm=0.9 vlo=0.9 alo=0.15

*-------------------------------------------------------------------------------
* bias fixture
*-------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
inb   vdd   nbias 10u
xnb   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb   pbias 0  10u
xpb   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
vrd   rd_s  0  pwl(0 0 20u 0 20.001u {vdd})
rrd   rd_s  ready 50

*-------------------------------------------------------------------------------
* inputs
*-------------------------------------------------------------------------------
vip   ip_s  0  {vcm+vid/2}
vin   in_s  0  {vcm-vid/2}
rip   ip_s  inp 50
rin   in_s  inn 50
vlip  lip_s 0  sin({vlo} {alo} {freq} 0 0 90)
vlin  lin_s 0  sin({vlo} {alo} {freq} 0 0 270)
vlqp  lqp_s 0  sin({vlo} {alo} {freq} 0 0 0)
vlqn  lqn_s 0  sin({vlo} {alo} {freq} 0 0 180)
rlip  lip_s lo_i_p 50
rlin  lin_s lo_i_n 50
rlqp  lqp_s lo_q_p 50
rlqn  lqn_s lo_q_n 50
vcmq  cmq   0  {vcm}

*-------------------------------------------------------------------------------
* device under test, with the Q up-converter idle on the same load
*-------------------------------------------------------------------------------
xupi  vdd 0 inp inn lo_i_p lo_i_n fbp fbn nbias pbias ready upconv
xupq  vdd 0 cmq cmq lo_q_p lo_q_n fbp fbn nbias pbias ready upconv
xfb   vdd 0 fbp fbn in feedback
cin   in    0  {cin}
rdc   in    cmq 1g

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.save v(fbp)
+ @m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xtla.msky130_fd_pr__nfet_01v8[vds]     @m.xupi.xtla.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vds]     @m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xupi.xnma.msky130_fd_pr__nfet_01v8[vds]     @m.xupi.xnma.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vds]     @m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xupi.xsp.msky130_fd_pr__pfet_01v8[vds]      @m.xupi.xsp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xupi.xsm.msky130_fd_pr__pfet_01v8[vds]      @m.xupi.xsm.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1

* gain and harmonics at the 200 fF level
tran 5n 30u 0 5n
linearize
fourier 1meg v(fbp)
let fb = v(fbp)
let t0 = 24u
let window = 6u
let phase = 2*pi*1e6*time
let inside = time ge t0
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

* margins at the 300 fF level, both signs
let vid300 = 0.3/g_up
print g_up up_h3_pct up_h5_pct lag_deg vid300
let vminus = -vid300
set margin = 1e3
foreach level $&vid300 $&vminus
  alterparam vid = $level
  reset
  tran 5n 30u 0 5n
  let m_via = vecmin(abs(@m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xvia.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_vib = vecmin(abs(@m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xvib.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_tla = vecmin(abs(@m.xupi.xtla.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xtla.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_tlb = vecmin(abs(@m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xtlb.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_pma = vecmin(abs(@m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xupi.xpma.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_pmb = vecmin(abs(@m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xupi.xpmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_nma = vecmin(abs(@m.xupi.xnma.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xnma.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_nmb = vecmin(abs(@m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xupi.xnmb.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_qa1 = vecmin(abs(@m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_qa2 = vecmin(abs(@m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqa2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_qb1 = vecmin(abs(@m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_qb2 = vecmin(abs(@m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xqb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_csp = vecmin(abs(@m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xcsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_csn = vecmin(abs(@m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xupi.xcsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_sp = vecmin(abs(@m.xupi.xsp.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xupi.xsp.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_sm = vecmin(abs(@m.xupi.xsm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xupi.xsm.msky130_fd_pr__pfet_01v8[vdsat]))
  if m_via*1e3 < $margin
    let worst = m_via*1e3
    set margin = $&worst
  end
  if m_vib*1e3 < $margin
    let worst = m_vib*1e3
    set margin = $&worst
  end
  if m_tla*1e3 < $margin
    let worst = m_tla*1e3
    set margin = $&worst
  end
  if m_tlb*1e3 < $margin
    let worst = m_tlb*1e3
    set margin = $&worst
  end
  if m_pma*1e3 < $margin
    let worst = m_pma*1e3
    set margin = $&worst
  end
  if m_pmb*1e3 < $margin
    let worst = m_pmb*1e3
    set margin = $&worst
  end
  if m_nma*1e3 < $margin
    let worst = m_nma*1e3
    set margin = $&worst
  end
  if m_nmb*1e3 < $margin
    let worst = m_nmb*1e3
    set margin = $&worst
  end
  if m_qa1*1e3 < $margin
    let worst = m_qa1*1e3
    set margin = $&worst
  end
  if m_qa2*1e3 < $margin
    let worst = m_qa2*1e3
    set margin = $&worst
  end
  if m_qb1*1e3 < $margin
    let worst = m_qb1*1e3
    set margin = $&worst
  end
  if m_qb2*1e3 < $margin
    let worst = m_qb2*1e3
    set margin = $&worst
  end
  if m_csp*1e3 < $margin
    let worst = m_csp*1e3
    set margin = $&worst
  end
  if m_csn*1e3 < $margin
    let worst = m_csn*1e3
    set margin = $&worst
  end
  if m_sp*1e3 < $margin
    let worst = m_sp*1e3
    set margin = $&worst
  end
  if m_sm*1e3 < $margin
    let worst = m_sm*1e3
    set margin = $&worst
  end
end
let margin_mv = $margin
print margin_mv
.endc
.end
