*-------------------------------------------------------------------------------
* dcloop.spice   DC servo returning the electrode leak to in
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Operational amplifier
*-------------------------------------------------------------------------------
.subckt dcloop_amp vdd vss vn vp out nbias pbias

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* tail
xm1  tail    pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}              $ 5 uA
* input pair
xm2  d1      vn      tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2      ad={drain_area(20,2)} as={source_area(20,2)} pd={drain_perim(20,2)} ps={source_perim(20,2)}     $ inputs near 0.5 V; 40 um2 each against offset
xm3  o1      vp      tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2      ad={drain_area(20,2)} as={source_area(20,2)} pd={drain_perim(20,2)} ps={source_perim(20,2)}

* mirror load
xm4  d1      d1      vss     vss     sky130_fd_pr__nfet_01v8     w=4     l=4              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm5  o1      d1      vss     vss     sky130_fd_pr__nfet_01v8     w=4     l=4              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}

* output stage
xm6  out     o1      vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=4    nf=2      ad={drain_area(8,2)} as={source_area(8,2)} pd={drain_perim(8,2)} ps={source_perim(8,2)}          $ twice the load density at twice its current, no systematic offset
xm7  out     pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}              $ 5 uA

* Miller compensation
xrc  o1      zc      vss             sky130_fd_pr__res_high_po   w=0.35  l=15                                                  $ 15 kOhm, about 1/gm of xm6
xcc  zc      out                     sky130_fd_pr__cap_mim_m3_1  w=32    l=32                                                  $ 2 pF, crossover near 4 MHz

* power-down clamp
* With both mirrors off the gate of xm6 would float and could pull out, and
* in through R_dc, towards vss. A ratioed inverter on nbias goes high in
* power-down and holds that gate low, so out floats and in stays on its tie.
xm8  pdet    nbias   pdm     vdd     sky130_fd_pr__pfet_01v8     w=0.42  l=20             ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}  $ two in series, under 0.3 uA when running
xm11 pdm     nbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.42  l=20             ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm9  pdet    nbias   vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=1              ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}              $ 5 uA of pull-down, wins by far
xm10 o1      pdet    vss     vss     sky130_fd_pr__nfet_01v8     w=0.42  l=0.5            ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
.ends dcloop_amp

*-------------------------------------------------------------------------------
* Input resistor, integrating capacitor and common-mode reference
*-------------------------------------------------------------------------------
* Only pre_p is integrated. The non-inverting input follows the common mode
* of pre_p and pre_n, which holds no part of the difference, so the follower
* path adds no proportional gain to the loop.
.subckt dcloop_network vss pre_p pre_n vn vp out ready readyb

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* R_int, ten units of 1 MOhm
xrb1  pre_p  tb1     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027                                                $ 0.40 ms with C_int, loop phase margin over 60 degrees
xrb2  tb1    tb2     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb3  tb2    tb3     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb4  tb3    tb4     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb5  tb4    tb5     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb6  tb5    tb6     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb7  tb6    tb7     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb8  tb7    tb8     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb9  tb8    tb9     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xrb10 tb9    tb10    vss             sky130_fd_pr__res_high_po   w=0.35  l=1027

* R_int is cut from vn in reset by a switch at its virtual-ground end. The
* open end sits at pre_p, within a few mV of vn, so closing the switch at
* ready moves almost no charge onto C_int.
xsr   tb10   ready   vn      vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* C_int with its damping resistors
* The reset segment of the damping is shorted in run. It carries only the
* null current, which is zero once the leak is acquired, so the short
* closes with no voltage across it.
xrr   vn     zr      vss             sky130_fd_pr__res_high_po   w=0.35  l=61.5                                             $ 60 kOhm, reset zero near the in pole at 10 pF
xsz   zr     ready   vn      vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xrz   zr     zi      vss             sky130_fd_pr__res_high_po   w=0.35  l=26.9                                                $ 27 kOhm, proportional gain of 2.6e-3 in run
xci   zi     out                     sky130_fd_pr__cap_mim_m3_1  w=50    l=50        m=8                                       $ 40 pF

* common-mode reference
xcp   pre_p  cm      vss             sky130_fd_pr__res_high_po   w=0.35  l=513                                                 $ 500 kOhm a side, 0.5% of preamp gain
xcn   pre_n  cm      vss             sky130_fd_pr__res_high_po   w=0.35  l=513
xfb1  cm     fb1     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027                                                $ 3.4 us in run, 0.2 us in reset
xfb2  fb1    fb2     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xfb3  fb2    fb3     vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xfb4  fb3    vp      vss             sky130_fd_pr__res_high_po   w=0.35  l=1027
xsf   cm     readyb  vp      vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xcf   vp     vss                     sky130_fd_pr__cap_mim_m3_1  w=20    l=20                                                  $ 0.8 pF
.ends dcloop_network

*-------------------------------------------------------------------------------
* Reset transconductor
*-------------------------------------------------------------------------------
* In reset the integrator is fed from in against vcm_in, so the loop nulls the
* drop across the tie of in itself and the tie opens at ready carrying no
* current. The lag of in_ref behind vcm_in then plays no part.
.subckt dcloop_null vdd vss in vcm_in sum pbias ready readyb

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* tail, cut in run
* The head switch opens about 0.2 us after ready, when the input and output
* switches are already open. Cut at once, the tail would leave the mirror
* sinking from vn for the edge time and move the charge on C_int.
xrd  ready   hold    vss             sky130_fd_pr__res_high_po   w=0.35  l=513                                                 $ 0.5 MOhm
xcd  hold    vss                     sky130_fd_pr__cap_mim_m3_1  w=14    l=14                                                  $ 0.4 pF
xm1  head    hold    vdd     vdd     sky130_fd_pr__pfet_01v8     w=16    l=0.15           ad={drain_area(16,1)} as={source_area(16,1)} pd={drain_perim(16,1)} ps={source_perim(16,1)}
xm2  tail    pbias   head    vdd     sky130_fd_pr__pfet_01v8     w=64   l=1    nf=16     ad={drain_area(64,16)} as={source_area(64,16)} pd={drain_perim(64,16)} ps={source_perim(64,16)}   $ 80 uA in reset only

* input switches
* The pair leaves in at ready, before its tail is cut, so the channel charge
* released by the pair stays on its own gate and in sees only one small
* junction in run. The switch on vcm_in is its matched copy.
xm12 in      readyb  gin     vss     sky130_fd_pr__nfet_01v8     w=0.42  l=0.15           ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm13 vcm_in  readyb  gref    vss     sky130_fd_pr__nfet_01v8     w=0.42  l=0.15           ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}

* input pair
xm3  da      gin     tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=160   l=1.4  nf=8      ad={drain_area(160,8)} as={source_area(160,8)} pd={drain_perim(160,8)} ps={source_perim(160,8)}   $ 224 um2 each, each mV of offset here is 13 mV at in after ready
xm4  db      gref    tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=160   l=1.4  nf=8      ad={drain_area(160,8)} as={source_area(160,8)} pd={drain_perim(160,8)} ps={source_perim(160,8)}

* mirror
* The mirror gate is driven by the equalizer below rather than by a diode, so
* da is held at db, which the output switch ties to vn. Pair and mirror then
* see the same voltages on both sides at any level of vn and leave no
* systematic offset in the null.
xm9  da      mg      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=96    l=4              ad={drain_area(96,1)} as={source_area(96,1)} pd={drain_perim(96,1)} ps={source_perim(96,1)}
xm10 db      mg      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=96    l=4              ad={drain_area(96,1)} as={source_area(96,1)} pd={drain_perim(96,1)} ps={source_perim(96,1)}

* drain equalizer
* The db input is taken through a low-pass filter. Taken directly, a rise of
* vn would pull mg down faster than the loop on da can follow, and the output
* would load the summing node with a negative conductance.
xrf  db      dbf     vss             sky130_fd_pr__res_high_po   w=0.35  l=513                                                 $ 0.5 MOhm
xcf  dbf     vss                     sky130_fd_pr__cap_mim_m3_1  w=22    l=22                                                  $ 1 pF, 0.3 MHz
xm5  etail   pbias   head    vdd     sky130_fd_pr__pfet_01v8     w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}              $ 5 uA in reset only
xm6  ed      da      etail   vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm7  mg      dbf     etail   vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm8  ed      ed      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=6     l=4              ad={drain_area(6,1)} as={source_area(6,1)} pd={drain_perim(6,1)} ps={source_perim(6,1)}              $ mirror density, ed sits at mg
xm14 mg      ed      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=6     l=4              ad={drain_area(6,1)} as={source_area(6,1)} pd={drain_perim(6,1)} ps={source_perim(6,1)}
xcc  mg      da                      sky130_fd_pr__cap_mim_m3_1  w=32    l=32                                                  $ 2 pF, splits the mg and da poles

* equalizer limits
* The equalizer is blind when da and db rise above its input range, and the
* mirror would then stay off. The follower on da lifts mg out of that state
* and is cut off in normal operation, where da sits less than a threshold
* above mg.
xm15 head    da      mg      vss     sky130_fd_pr__nfet_01v8     w=0.42  l=1              ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
* In acquisition the integrator saturates and the null pulls vn low. The
* equalizer would then raise mg until the mirror sinks the whole tail at
* almost no V_DS and winds vn down to vss. The diode holds mg within one
* threshold of db, so vn is released sooner. It is off in normal operation.
xm16 mg      mg      db      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.5            ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* output switch at the virtual ground
xm11 db      readyb  sum     vss     sky130_fd_pr__nfet_01v8     w=0.42  l=0.15           ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
.ends dcloop_null

*-------------------------------------------------------------------------------
* R_dc
*-------------------------------------------------------------------------------
* Twenty sections of 250 kOhm along one 5 mm strip. The poly capacitance
* makes it a distributed line, which sets its noise current into in at 1 MHz.
.subckt dcloop_rdc drive in vss
xr1  drive   r1      vss             sky130_fd_pr__res_high_po   w=0.35  l=256                                                 $ 5.0 MOhm in all, +-0.5 V for +-100 nA
xr2  r1      r2      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr3  r2      r3      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr4  r3      r4      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr5  r4      r5      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr6  r5      r6      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr7  r6      r7      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr8  r7      r8      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr9  r8      r9      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr10 r9      r10     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr11 r10     r11     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr12 r11     r12     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr13 r12     r13     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr14 r13     r14     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr15 r14     r15     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr16 r15     r16     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr17 r16     r17     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr18 r17     r18     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr19 r18     r19     vss             sky130_fd_pr__res_high_po   w=0.35  l=256
xr20 r19     in      vss             sky130_fd_pr__res_high_po   w=0.35  l=256
.ends dcloop_rdc

*-------------------------------------------------------------------------------
* DC loop
*-------------------------------------------------------------------------------
.subckt dcloop vdd vss in pre_p pre_n nbias pbias vcm_in ready readyb
xamp vdd vss vn vp out nbias pbias                                                 dcloop_amp
xnet vss pre_p pre_n vn vp out ready readyb                                        dcloop_network
xnul vdd vss in vcm_in vn pbias ready readyb                                       dcloop_null
xrdc out in vss                                                                    dcloop_rdc
.ends dcloop
