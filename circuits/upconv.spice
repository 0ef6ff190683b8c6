*-------------------------------------------------------------------------------
* upconv.spice   Folded Gilbert up-converter with attenuated LO
*-------------------------------------------------------------------------------
.subckt upconv vdd vss inp inn lop lon outp outn nbias pbias ready

* degenerated V-to-I
xvia  da   inp  sa   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6  $ weak inversion, 2/gm about a fifth of R_deg
xvib  db   inn  sb   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6
xrdeg sa   sb   vss       sky130_fd_pr__res_high_po w=0.35 l=8.5                                   $ 8.6 kOhm, 0.4 V for full tail swing, G_up near 1
xtla  sa   nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtlb  sb   nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold to the quad tails
xpda  da   da   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6         $ lvt keeps the V-to-I drain above its source at ss
xpdb  db   db   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpma  na   da   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpmb  nb   db   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnda  na   na   vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xndb  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnma  ta   na   vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=40 ad=2.9 as=2.9 pd=20.6 ps=20.6      $ x10, 400 uA a tail, wide for 0.2 V tails
xnmb  tb   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=40 ad=2.9 as=2.9 pd=20.6 ps=20.6

* quad
xqa1  cp   gp   ta   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6 $ near weak inversion, gain linear in tail current
xqa2  cn   gn   ta   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6
xqb1  cp   gn   tb   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6
xqb2  cn   gp   tb   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6

* output cascodes
* The short quad alone loads fbp with about 1 kOhm of output resistance.
xcsp  outp vcas cp   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6
xcsn  outn vcas cn   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=20.6 ps=20.6

* output DC sources
* They carry three quarters of the quad current, so the load resistors see
* mostly signal and fbp keeps its headroom. Their output resistance lies
* across the load, hence l = 0.5.
xsn   sd   nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd   sd   sd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=10.6 ps=10.6     $ 40 uA, mirror ratio 7.4
xsp   outp sd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=32 ad=42.9 as=42.9 pd=10.6 ps=10.6 $ 296 uA, wide for 0.15 V of V_DSAT
xsm   outn sd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=32 ad=42.9 as=42.9 pd=10.6 ps=10.6

* quad gate and cascode levels
* A replica at the quad's current density sets the gates 0.25 V above the
* tails, and the cascode gate 0.25 V above that.
xqs   vcas pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrc   vcas vq   vss       sky130_fd_pr__res_high_po w=0.35 l=26                                    $ 25 kOhm
xqr   vq   vq   vr   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrq   vr   vss  vss       sky130_fd_pr__res_high_po w=0.35 l=20.5                                  $ 20 kOhm
xcq   vq   vss            sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcc   vcas vss            sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* LO attenuator
* 300 mV differential at the pins becomes about 85 mV at the quad gates.
xc1p  lop  gp             sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xc1n  lon  gn             sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xc2p  gp   vss            sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xc2n  gn   vss            sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* LO DC returns
* Anti-parallel diode-connected pairs, far above 100 MOhm, so the LO path adds
* under 0.1 degree at 1 MHz. The pair conducts alike both ways, so the LO
* leaves the gate level where the tie set it.
xrp1  gp   vq   vq   gp   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp2  vq   gp   gp   vq   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn1  gn   vq   vq   gn   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn2  vq   gn   gn   vq   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset ties
* pfet_01v8_lvt, because an nfet barely turns on at the 1 V gate level. Sized
* for about 2 MOhm, 2 us with the attenuator.
xtp   gp   ready vq   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtn   gn   ready vq   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends upconv
