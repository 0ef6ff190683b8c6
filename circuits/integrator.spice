*-------------------------------------------------------------------------------
* integrator.spice   Fully differential Miller integrator with CMFB
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Operational amplifier
*-------------------------------------------------------------------------------
.subckt integrator_amp vdd vss gp gn outp outn cms nbias pbias vcm_out ready readyb

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* tail
xm1  tail    pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=32    l=1    nf=4      ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}

* input pair
xm2  o1n     gp      tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=80    l=2    nf=8      ad={drain_area(80,8)} as={source_area(80,8)} pd={drain_perim(80,8)} ps={source_perim(80,8)}          $ 160 um2 each for 1/f noise
xm3  o1p     gn      tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=80    l=2    nf=8      ad={drain_area(80,8)} as={source_area(80,8)} pd={drain_perim(80,8)} ps={source_perim(80,8)}

* first-stage loads, 15 uA fixed and 5 uA from the CMFB
xm4  o1n     nload   vss     vss     sky130_fd_pr__nfet_01v8     w=21.6  l=12   nf=3      ad={drain_area(21.6,3)} as={source_area(21.6,3)} pd={drain_perim(21.6,3)} ps={source_perim(21.6,3)}  $ long and weak (gm/Id 7) for 1/f noise
xm5  o1p     nload   vss     vss     sky130_fd_pr__nfet_01v8     w=21.6  l=12   nf=3      ad={drain_area(21.6,3)} as={source_area(21.6,3)} pd={drain_perim(21.6,3)} ps={source_perim(21.6,3)}
xm6  o1n     cmc     vss     vss     sky130_fd_pr__nfet_01v8     w=3.6   l=6              ad={drain_area(3.6,1)} as={source_area(3.6,1)} pd={drain_perim(3.6,1)} ps={source_perim(3.6,1)}      $ shorter than the fixed part to keep the cmc pole high
xm7  o1p     cmc     vss     vss     sky130_fd_pr__nfet_01v8     w=3.6   l=6              ad={drain_area(3.6,1)} as={source_area(3.6,1)} pd={drain_perim(3.6,1)} ps={source_perim(3.6,1)}

* load bias
xm8  nload   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=8     l=1              ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xm9  nload   nload   vss     vss     sky130_fd_pr__nfet_01v8     w=14.4  l=12   nf=2      ad={drain_area(14.4,2)} as={source_area(14.4,2)} pd={drain_perim(14.4,2)} ps={source_perim(14.4,2)}

* output stage
xm10 outn    o1n     vss     vss     sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=4      ad={drain_area(20,4)} as={source_area(20,4)} pd={drain_perim(20,4)} ps={source_perim(20,4)}
xm11 outp    o1p     vss     vss     sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=4      ad={drain_area(20,4)} as={source_area(20,4)} pd={drain_perim(20,4)} ps={source_perim(20,4)}
xm12 outn    pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=48    l=1    nf=6      ad={drain_area(48,6)} as={source_area(48,6)} pd={drain_perim(48,6)} ps={source_perim(48,6)}
xm13 outp    pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=48    l=1    nf=6      ad={drain_area(48,6)} as={source_area(48,6)} pd={drain_perim(48,6)} ps={source_perim(48,6)}

* Miller compensation
xr1  o1n     zn      vss             sky130_fd_pr__res_high_po   w=1.41  l=5                                                   $ 1.4 kOhm, about 1.3/gm of the output stage
xr2  o1p     zp      vss             sky130_fd_pr__res_high_po   w=1.41  l=5
xc1  zn      outn                    sky130_fd_pr__cap_mim_m3_1  w=26    l=26                                                  $ 1.4 pF, crossover near 27 MHz
xc2  zp      outp                    sky130_fd_pr__cap_mim_m3_1  w=26    l=26

* CMFB amplifier
xm14 ctail   nbias   vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=1    nf=2      ad={drain_area(8,2)} as={source_area(8,2)} pd={drain_perim(8,2)} ps={source_perim(8,2)}
xm15 cds     cms     ctail   vss     sky130_fd_pr__nfet_01v8_lvt w=10    l=1              ad={drain_area(10,1)} as={source_area(10,1)} pd={drain_perim(10,1)} ps={source_perim(10,1)}          $ lvt for tail headroom below 0.9 V
xm16 cdr     vcm_out ctail   vss     sky130_fd_pr__nfet_01v8_lvt w=10    l=1              ad={drain_area(10,1)} as={source_area(10,1)} pd={drain_perim(10,1)} ps={source_perim(10,1)}
xm17 cds     cds     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm18 cdr     cdr     hdr     vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm19 cmc     cdr     hdr     vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=1              ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm20 cmc     cmc     vss     vss     sky130_fd_pr__nfet_01v8     w=7.2   l=6              ad={drain_area(7.2,1)} as={source_area(7.2,1)} pd={drain_perim(7.2,1)} ps={source_perim(7.2,1)}

* The lvt mirror into cmc has no clamp of its own, so a standard pfet on
* pbias heads it and cuts it in power-down. Sized for 60 uA, it sits in
* triode at the 20 uA it carries.
xm21 hdr     pbias   vdd     vdd     sky130_fd_pr__pfet_01v8     w=48    l=1    nf=6      ad={drain_area(48,6)} as={source_area(48,6)} pd={drain_perim(48,6)} ps={source_perim(48,6)}

* The first-stage outputs are shorted in reset as well, so the pair offset
* cannot drive the output stage against the output short.
xm22 o1p     readyb  o1n     vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm23 o1p     ready   o1n     vdd     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
.ends integrator_amp

*-------------------------------------------------------------------------------
* Input resistors, integrating capacitors, CM sense and reset switches
*-------------------------------------------------------------------------------
* The amplifier and this network are separate subcircuits so that a testbench
* can break both loops at the amplifier outputs.
.subckt integrator_network vdd vss inp inn gp gn outp outn cms ready readyb fast tap1 tap2 tap3 mid slow

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* R_int, five units of 100 kOhm for the fast setting
xr1  inp     tp1     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr2  tp1     tp2     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr3  tp2     tp3     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr4  tp3     tp4     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr5  tp4     tp5     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr6  inn     tn1     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr7  tn1     tn2     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr8  tn2     tn3     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr9  tn3     tn4     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5
xr10 tn4     tn5     vss             sky130_fd_pr__res_high_po   w=0.35  l=99.5

* 1.2 MOhm more for the middle setting, f* 3.4 times lower
* Its taps put 0.61, 0.77 and 1.06 MOhm in the path at the ramp's three inner
* steps, so that each of the four steps takes a quarter of the conductance.
xr13 tp5     tp6     vss             sky130_fd_pr__res_high_po   w=0.35  l=105
xr14 tp6     tpa     vss             sky130_fd_pr__res_high_po   w=0.35  l=167
xr37 tpa     tpb     vss             sky130_fd_pr__res_high_po   w=0.35  l=285
xr38 tpb     tp7     vss             sky130_fd_pr__res_high_po   w=0.35  l=627
xr15 tn5     tn6     vss             sky130_fd_pr__res_high_po   w=0.35  l=105
xr16 tn6     tna     vss             sky130_fd_pr__res_high_po   w=0.35  l=167
xr39 tna     tnb     vss             sky130_fd_pr__res_high_po   w=0.35  l=285
xr40 tnb     tn7     vss             sky130_fd_pr__res_high_po   w=0.35  l=627

* 5 MOhm more for the slow setting
xr17 tp7     tp8     vss             sky130_fd_pr__res_high_po   w=0.35  l=502                                                 $ 0.5 MOhm each, 6.7 MOhm in all
xr18 tp8     tp9     vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr19 tp9     tp10    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr20 tp10    tp11    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr21 tp11    tp12    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr22 tp12    tp13    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr23 tp13    tp14    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr24 tp14    tp15    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr25 tp15    tp16    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr26 tp16    tp17    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr27 tn7     tn8     vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr28 tn8     tn9     vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr29 tn9     tn10    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr30 tn10    tn11    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr31 tn11    tn12    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr32 tn12    tn13    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr33 tn13    tn14    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr34 tn14    tn15    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr35 tn15    tn16    vss             sky130_fd_pr__res_high_po   w=0.35  l=502
xr36 tn16    tn17    vss             sky130_fd_pr__res_high_po   w=0.35  l=502

* setting switches
* Each string ends on the amplifier input through its own switch, so the
* switches sit at the virtual ground and carry no swing, and the strings
* beyond the selected tap hang from it without a current. Exactly one of
* fast, tap1 to tap3, mid and slow is high.
xm9  tp5     fast    gp      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}          $ 3 kOhm at ss, 0.6% of the fast string
xm10 tn5     fast    gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm11 tp7     mid     gp      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm12 tn7     mid     gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm13 tp17    slow    gp      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm14 tn17    slow    gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm24 tp6     tap1    gp      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm25 tn6     tap1    gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm26 tpa     tap2    gp      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm27 tna     tap2    gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm28 tpb     tap3    gp      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm29 tnb     tap3    gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* C_int, 10 units of 0.5 pF
xc1  gp      outp                    sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7      m=10
xc2  gn      outn                    sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7      m=10

* CM sense
xr11 outn    cms     vss             sky130_fd_pr__res_high_po   w=0.35  l=500                                                 $ 500 kOhm, costs about 1.3 dB of gain
xr12 outp    cms     vss             sky130_fd_pr__res_high_po   w=0.35  l=500
xc3  cms     outn                    sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                                   $ 50 fF, bypasses the sense pole
xc4  cms     outp                    sky130_fd_pr__cap_mim_m3_1  w=5     l=5

* input short
xm1  gp      readyb  gn      vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm2  gp      ready   gn      vdd     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* Four units of R_int are bypassed in reset, so that after power-down the
* common-mode charge of C_int settles in about 1 us instead of 5 us. The
* input short (1.7 kOhm at ss) is small against the 2 x 110 kOhm that
* remain, so under 1% of a differential input is left on C_int at release.
xm3  inp     readyb  tp4     vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm4  inp     ready   tp4     vdd     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm5  inn     readyb  tn4     vss     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm6  inn     ready   tn4     vdd     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35           ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* output short
xm7  outp    readyb  outn    vss     sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 nf=2      ad={drain_area(8,2)} as={source_area(8,2)} pd={drain_perim(8,2)} ps={source_perim(8,2)}              $ 1.1 kOhm at ss, for a small output-stage offset in reset
xm8  outp    ready   outn    vdd     sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 nf=2      ad={drain_area(16,2)} as={source_area(16,2)} pd={drain_perim(16,2)} ps={source_perim(16,2)}
.ends integrator_network

*-------------------------------------------------------------------------------
* Setting decoder
*-------------------------------------------------------------------------------
* Every pfet is at l = 0.35 for its leakage in power-down.
.subckt integrator_inv vdd vss a y
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends integrator_inv

.subckt integrator_nand vdd vss a b y
xpa y    a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpb y    b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xna y    a  mid  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xnb mid  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
.ends integrator_nand

.subckt integrator_nor vdd vss a b y
xpa mid  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpb y    b  mid  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xna y    a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xnb y    b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends integrator_nor

.subckt integrator_nor3 vdd vss a b c y
xpa m1   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpb m2   b  m1   vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpc y    c  m2   vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58
xna y    a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xnb y    b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xnc y    c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends integrator_nor3

* The steps hold the fast setting from power-down until the ramp that
* chopclk times to the chop edges, and then select the taps in turn and the
* setting of bw1 and bw0. Each tap is switched off one gate before the next
* one is switched on. 11 selects the slow string, as 10 does.
.subckt integrator_setting vdd vss bw1 bw0 step1 step2 step3 step4 fast tap1 tap2 tap3 mid slow

* pins and steps inverted
xi1  vdd vss bw1   bw1b                      integrator_inv
xi2  vdd vss bw0   bw0b                      integrator_inv
xi3  vdd vss step1 step1b                    integrator_inv
xi4  vdd vss step2 step2b                    integrator_inv
xi5  vdd vss step3 step3b                    integrator_inv
xi6  vdd vss step4 step4b                    integrator_inv

* fast = 01, or before the first step
xf1  vdd vss bw1b bw0 ramp                   integrator_nand
xf2  vdd vss ramp fixed                      integrator_inv
xf3  vdd vss ramp step1 fast                 integrator_nand

* taps, one for each step of the ramp
xt1  vdd vss fixed step1b step2 tap1         integrator_nor3
xt2  vdd vss fixed step2b step3 tap2         integrator_nor3
xt3  vdd vss fixed step3b step4 tap3         integrator_nor3

* selected setting after the last step
xm   vdd vss bw1 bw0 step4b mid              integrator_nor3
xs   vdd vss bw1b step4b slow                integrator_nor
.ends integrator_setting

*-------------------------------------------------------------------------------
* Integrator
*-------------------------------------------------------------------------------
.subckt integrator vdd vss inp inn outp outn nbias pbias vcm_out ready readyb bw1 bw0 step1 step2 step3 step4

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}
xamp vdd vss gp gn outp outn cms nbias pbias vcm_out ready readyb integrator_amp
xnet vdd vss inp inn gp gn outp outn cms ready readyb fast tap1 tap2 tap3 mid slow integrator_network
xsel vdd vss bw1 bw0 step1 step2 step3 step4 fast tap1 tap2 tap3 mid slow integrator_setting
.ends integrator
