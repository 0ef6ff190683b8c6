*-------------------------------------------------------------------------------
* upconv.spice   Folded Gilbert up-converter with attenuated LO
*-------------------------------------------------------------------------------
.subckt upconv vdd vss inp inn lop lon outp outn nbias pbias srcgate ready readyb cha chax chb chbx

.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

*-------------------------------------------------------------------------------
* Input swap CHa
*-------------------------------------------------------------------------------
* Transmission gates over the integrator's whole swing. Small, because the
* pair's gates are their only load and each edge dumps their channel charge
* on the integrator outputs.
xaps  inp   chab   ga    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1   ad={drain_area(4,1)}     as={source_area(4,1)}     pd={drain_perim(4,1)}     ps={source_perim(4,1)}
xans  inp   cha    ga    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xbps  inn   chab   gb    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1   ad={drain_area(4,1)}     as={source_area(4,1)}     pd={drain_perim(4,1)}     ps={source_perim(4,1)}
xbns  inn   cha    gb    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xapx  inn   chaxb  ga    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1   ad={drain_area(4,1)}     as={source_area(4,1)}     pd={drain_perim(4,1)}     ps={source_perim(4,1)}
xanx  inn   chax   ga    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xbpx  inp   chaxb  gb    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1   ad={drain_area(4,1)}     as={source_area(4,1)}     pd={drain_perim(4,1)}     ps={source_perim(4,1)}
xbnx  inp   chax   gb    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}

* gate complements
* pfets at l = 0.35 for their leakage in power-down, as in chopclk
xiap  chab  cha    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.35 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xian  chab  cha    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1   ad={drain_area(0.5,1)}   as={source_area(0.5,1)}   pd={drain_perim(0.5,1)}   ps={source_perim(0.5,1)}
xixp  chaxb chax   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.35 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xixn  chaxb chax   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1   ad={drain_area(0.5,1)}   as={source_area(0.5,1)}   pd={drain_perim(0.5,1)}   ps={source_perim(0.5,1)}

*-------------------------------------------------------------------------------
* V-to-I
*-------------------------------------------------------------------------------
* The pair runs at three times the current that the quads need, so that the
* signal swings the tail by a sixth at full scale and 2/gm barely moves. The
* surplus is taken off again before the x10 mirror.

* pair
xvia  da    ga     sa    vss  sky130_fd_pr__nfet_01v8_lvt w=240  l=0.5  nf=24  ad={drain_area(240,24)}  as={source_area(240,24)}  pd={drain_perim(240,24)}  ps={source_perim(240,24)}  $ weak inversion, twice as wide to lift sa by 30 mV for the l = 4 tails
xvib  db    gb     sb    vss  sky130_fd_pr__nfet_01v8_lvt w=240  l=0.5  nf=24  ad={drain_area(240,24)}  as={source_area(240,24)}  pd={drain_perim(240,24)}  ps={source_perim(240,24)}
xrdeg sa    sb     vss        sky130_fd_pr__res_high_po   w=0.35 l=9.4                                                                                                        $ 9.6 kOhm, G_up near 1

* tails, 120 uA each
* At l = 4 a device on nbias has about 35 mV more V_DSAT than the l = 1 bias
* diode, and the wider pair gives the tails that headroom back.
xtla  sa    nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=120  l=4    nf=30  ad={drain_area(120,30)}  as={source_area(120,30)}  pd={drain_perim(120,30)}  ps={source_perim(120,30)}  $ l = 4 for 1/f noise, w/l of 30 because l = 4 carries 1.6 times the current at the same V_GS
xtlb  sb    nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=120  l=4    nf=30  ad={drain_area(120,30)}  as={source_area(120,30)}  pd={drain_perim(120,30)}  ps={source_perim(120,30)}

*-------------------------------------------------------------------------------
* Fold to the quad tails
*-------------------------------------------------------------------------------
* PMOS mirrors
xpda  da    da     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=120  l=4    nf=12  ad={drain_area(120,12)}  as={source_area(120,12)}  pd={drain_perim(120,12)}  ps={source_perim(120,12)}  $ lvt keeps the pair's drain above its source at ss, l = 4 for 1/f noise
xpdb  db    db     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=120  l=4    nf=12  ad={drain_area(120,12)}  as={source_area(120,12)}  pd={drain_perim(120,12)}  ps={source_perim(120,12)}
xpma  na    da     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=120  l=4    nf=12  ad={drain_area(120,12)}  as={source_area(120,12)}  pd={drain_perim(120,12)}  ps={source_perim(120,12)}
xpmb  nb    db     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=120  l=4    nf=12  ad={drain_area(120,12)}  as={source_area(120,12)}  pd={drain_perim(120,12)}  ps={source_perim(120,12)}

* surplus sinks, 80 uA each
xsba  na    nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=80   l=4    nf=20  ad={drain_area(80,20)}   as={source_area(80,20)}   pd={drain_perim(80,20)}   ps={source_perim(80,20)}   $ l = 4 for 1/f noise, two thirds of the tail
xsbb  nb    nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=80   l=4    nf=20  ad={drain_area(80,20)}   as={source_area(80,20)}   pd={drain_perim(80,20)}   ps={source_perim(80,20)}

* x10 mirrors
* Short, because each chop edge leaves a gain deficit in fbp in proportion
* to this node's time constant, and the Q up-converter, swapped on an LO
* peak, loses it twice over.
xnda  na    na     vss   vss  sky130_fd_pr__nfet_01v8     w=40   l=1    nf=4   ad={drain_area(40,4)}    as={source_area(40,4)}    pd={drain_perim(40,4)}    ps={source_perim(40,4)}    $ l = 1, because the chop moves its 1/f noise out of the band
xndb  nb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=40   l=1    nf=4   ad={drain_area(40,4)}    as={source_area(40,4)}    pd={drain_perim(40,4)}    ps={source_perim(40,4)}
xnma  ta    na     vss   vss  sky130_fd_pr__nfet_01v8     w=200  l=1    nf=20  ad={drain_area(200,20)}  as={source_area(200,20)}  pd={drain_perim(200,20)}  ps={source_perim(200,20)}  m=2  $ 400 uA a tail, wide for 0.2 V tails, in two units
xnmb  tb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=200  l=1    nf=20  ad={drain_area(200,20)}  as={source_area(200,20)}  pd={drain_perim(200,20)}  ps={source_perim(200,20)}  m=2

*-------------------------------------------------------------------------------
* Quad and output
*-------------------------------------------------------------------------------
* quad
xqa1  cp    gp     ta    vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}     $ weak inversion up to ff 85 C, so the gain stays linear in tail current
xqa2  cn    gn     ta    vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}
xqb1  cp    gn     tb    vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}
xqb2  cn    gp     tb    vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}

* cascodes
* The short quad alone loads fbp with about 1 kOhm of output resistance.
* Wide, so that their low V_GS leaves the quads room under a lower vcas.
xcsp  outp  vcas   cp    vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   ad={drain_area(60,6)}    as={source_area(60,6)}    pd={drain_perim(60,6)}    ps={source_perim(60,6)}
xcsn  outn  vcas   cn    vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   ad={drain_area(60,6)}    as={source_area(60,6)}    pd={drain_perim(60,6)}    ps={source_perim(60,6)}

* DC sources
* They carry most of the quad current, so the loads see mostly signal. Their
* gate is the level loop's output in the feedback block, which holds the fbp
* and fbn midpoint. Their output resistance lies across the load, hence
* l = 0.5, and standard threshold, whose r_o is three times the lvt's.
xsp   outp  srcgate vdd  vdd  sky130_fd_pr__pfet_01v8     w=176  l=0.5  nf=44  ad={drain_area(176,44)}  as={source_area(176,44)}  pd={drain_perim(176,44)}  ps={source_perim(176,44)}  $ about 230 uA; wider would pull the fbp pole under 120 MHz at ss
xsm   outn  srcgate vdd  vdd  sky130_fd_pr__pfet_01v8     w=176  l=0.5  nf=44  ad={drain_area(176,44)}  as={source_area(176,44)}  pd={drain_perim(176,44)}  ps={source_perim(176,44)}

*-------------------------------------------------------------------------------
* Quad gate and cascode levels
*-------------------------------------------------------------------------------
* A replica at the quad's current density sets the tails at 0.17 V and the
* cascode gate 0.23 V above the quad gates, which leaves the quads 13 mV
* in the worst of 30 mismatch samples at ss.
xqs   vcas  pbias  vdd   vdd  sky130_fd_pr__pfet_01v8     w=8    l=1    nf=1   ad={drain_area(8,1)}     as={source_area(8,1)}     pd={drain_perim(8,1)}     ps={source_perim(8,1)}
xrc   vcas  vq     vss        sky130_fd_pr__res_high_po   w=0.35 l=24                                                                                                         $ 23 kOhm
xqr   vq    vq     vr    vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xrq   vr    vss    vss        sky130_fd_pr__res_high_po   w=0.35 l=17.5                                                                                                       $ 17 kOhm
xcq   vq    vss               sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
xcc   vcas  vss               sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85

*-------------------------------------------------------------------------------
* LO path
*-------------------------------------------------------------------------------
* LO swap CHb
* The swap sits ahead of the attenuator, where both sides of every switch
* are driven, and never at the quad gates, whose capacitance would carry
* charge from gp to gn at each edge. At ss 0 C 1.62 V a pin at 0.9 V leaves
* a standard pair nearly off (10 kOhm and more), so both devices are lvt and
* wide, about 250 Ohm there, which holds the lag near 0.06 degree at 1 MHz.
xcps  lop   chbb   ap    vdd  sky130_fd_pr__pfet_01v8_lvt w=80   l=0.35 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}
xcns  lop   chb    ap    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=4   ad={drain_area(40,4)}    as={source_area(40,4)}    pd={drain_perim(40,4)}    ps={source_perim(40,4)}
xdps  lon   chbb   an    vdd  sky130_fd_pr__pfet_01v8_lvt w=80   l=0.35 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}
xdns  lon   chb    an    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=4   ad={drain_area(40,4)}    as={source_area(40,4)}    pd={drain_perim(40,4)}    ps={source_perim(40,4)}
xcpx  lon   chbxb  ap    vdd  sky130_fd_pr__pfet_01v8_lvt w=80   l=0.35 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}
xcnx  lon   chbx   ap    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=4   ad={drain_area(40,4)}    as={source_area(40,4)}    pd={drain_perim(40,4)}    ps={source_perim(40,4)}
xdpx  lop   chbxb  an    vdd  sky130_fd_pr__pfet_01v8_lvt w=80   l=0.35 nf=8   ad={drain_area(80,8)}    as={source_area(80,8)}    pd={drain_perim(80,8)}    ps={source_perim(80,8)}
xdnx  lop   chbx   an    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=4   ad={drain_area(40,4)}    as={source_area(40,4)}    pd={drain_perim(40,4)}    ps={source_perim(40,4)}

* gate complements
xibp  chbb  chb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.35 nf=1   ad={drain_area(8,1)}     as={source_area(8,1)}     pd={drain_perim(8,1)}     ps={source_perim(8,1)}
xibn  chbb  chb    vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}
xiyp  chbxb chbx   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.35 nf=1   ad={drain_area(8,1)}     as={source_area(8,1)}     pd={drain_perim(8,1)}     ps={source_perim(8,1)}
xiyn  chbxb chbx   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}

* attenuator
* 300 mV differential at the pins becomes about 80 mV at the quad gates. The
* units are 2.5 times the area that ratio needs, so that the reset ties below
* hold each gate for several LO periods: a gate released by a faster tie
* keeps the LO's high-pass error at that instant as a DC offset, which the
* gigaohm returns take milliseconds to remove (DR23).
xc1p  ap    gp                sky130_fd_pr__cap_mim_m3_1  w=17.7 l=17.7
xc1n  an    gn                sky130_fd_pr__cap_mim_m3_1  w=17.7 l=17.7
xc2p  gp    vss               sky130_fd_pr__cap_mim_m3_1  w=27.6 l=27.6
xc2n  gn    vss               sky130_fd_pr__cap_mim_m3_1  w=27.6 l=27.6

* DC returns
* Anti-parallel diode-connected pairs, far above 100 MOhm, so the LO path adds
* under 0.1 degree at 1 MHz. The pair conducts alike both ways, so the LO
* leaves the gate level where the tie set it.
xrp1  gp    vq     vq    gp   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xrp2  vq    gp     gp    vq   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xrn1  gn    vq     vq    gn   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xrn2  vq    gn     gn    vq   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}

* reset ties
* A pfet_01v8_lvt and an nfet_01v8 side by side, because at sf the pfet
* alone stays off and at ss the nfet alone barely turns on at the 0.8 V
* gate level. Each is about 1 to 2 MOhm, about 5 us with the attenuator.
xtp   gp    ready  vq    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xtn   gn    ready  vq    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xtpn  gp    readyb vq    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=12   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xtnn  gn    readyb vq    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=12   nf=1   ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
.ends upconv
