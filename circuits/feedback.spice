*-------------------------------------------------------------------------------
* feedback.spice   Up-converter load, feedback capacitor and level loop
*-------------------------------------------------------------------------------
.subckt feedback_network vdd vss fbp fbn in sense target run

.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}


*-------------------------------------------------------------------------------
* Loads and feedback capacitor
*-------------------------------------------------------------------------------
* loads
xrp   fbp       vdd       vss             sky130_fd_pr__res_high_po   w=1.41 l=14.4                                                                                          $ 3.6 kOhm, fbp pole near 120 MHz with the up-converters
xrn   fbn       vdd       vss             sky130_fd_pr__res_high_po   w=1.41 l=14.4

* C_F, two reference units
xcf1  in        fbp                       sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92                                                                                          $ top plate on in, bottom plate on the driven node
xcf2  in        fbp                       sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92

* dummy, two units
xcd1  vss       fbn                       sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
xcd2  vss       fbn                       sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92

* sense
xrsp  fbp       sense     vss             sky130_fd_pr__res_high_po   w=0.35 l=108                                                                                           $ 100 kOhm, 3.5% of the load
xrsn  fbn       sense     vss             sky130_fd_pr__res_high_po   w=0.35 l=108

* target, 0.63 vdd
xrt1  vdd       tgt1      vss             sky130_fd_pr__res_high_po   w=0.35 l=27                                                                                            $ 25 kOhm a unit above, 24.3 kOhm below
xrt2  tgt1      tgt2      vss             sky130_fd_pr__res_high_po   w=0.35 l=27
xrt3  tgt2      tgt3      vss             sky130_fd_pr__res_high_po   w=0.35 l=27
xrt4  tgt3      target    vss             sky130_fd_pr__res_high_po   w=0.35 l=27
xrb1  target    tgb1      vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xrb2  tgb1      tgb2      vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xrb3  tgb2      tgb3      vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xrb4  tgb3      tgb4      vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xrb5  tgb4      tgb5      vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xrb6  tgb5      tgb6      vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xrb7  tgb6      tgt_sw    vss             sky130_fd_pr__res_high_po   w=0.35 l=26.2
xtsw  tgt_sw    run       vss       vss   sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1  ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}  $ opens the string in pd
.ends feedback_network

*-------------------------------------------------------------------------------
* Level amplifier
*-------------------------------------------------------------------------------
* The midpoint of fbp and fbn is held at 0.63 vdd by the gate of the PMOS DC
* sources in both up-converters. The window between the NMOS cascodes and the
* PMOS sources is fixed at the bottom and follows vdd at the top, so the
* target follows vdd at about half the rate.
.subckt level_amp vdd vss sense target nbias pd run srcgate

.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* amplifier
* Long devices and 30 kOhm of degeneration keep the input offset to a few
* mV, and 8 pF on srcgate keeps the loop's crossover near 7 MHz, below the
* mirror pole and far below the fbp pole. The pair is standard-threshold, so its sources sit low enough for
* srcgate to reach the 0.5 V that the sources need at sf, and the mirror is
* low-threshold, so the pair's other drain stays well above its source.
xlia  mir       sense     lsa       vss   sky130_fd_pr__nfet_01v8     w=16     l=2    nf=1  ad={drain_area(16,1)} as={source_area(16,1)} pd={drain_perim(16,1)} ps={source_perim(16,1)}
xlib  srcgate   target    lsb       vss   sky130_fd_pr__nfet_01v8     w=16     l=2    nf=1  ad={drain_area(16,1)} as={source_area(16,1)} pd={drain_perim(16,1)} ps={source_perim(16,1)}
xlrs  lsa       lsb       vss             sky130_fd_pr__res_high_po   w=0.35 l=32                                                                                                 $ 30 kOhm
xlta  lsa       nbias     vss       vss   sky130_fd_pr__nfet_01v8     w=8      l=2    nf=1  ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}  $ 10 uA
xltb  lsb       nbias     vss       vss   sky130_fd_pr__nfet_01v8     w=8      l=2    nf=1  ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xlma  mir       mir       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt w=51.2   l=2    nf=1  ad={drain_area(51.2,1)} as={source_area(51.2,1)} pd={drain_perim(51.2,1)} ps={source_perim(51.2,1)}
xlmb  srcgate   mir       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt w=51.2   l=2    nf=1  ad={drain_area(51.2,1)} as={source_area(51.2,1)} pd={drain_perim(51.2,1)} ps={source_perim(51.2,1)}

* compensation
xlcc  srcgate   vdd                       sky130_fd_pr__cap_mim_m3_1  w=63   l=63                                                                                                 $ 8 pF

* power-down
* pd turns the sources off through srcgate, since the amplifier that drives
* it has no current then.
xpdp  run       pd        vdd       vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad={drain_area(1,1)}    as={source_area(1,1)}    pd={drain_perim(1,1)}    ps={source_perim(1,1)}
xpdn  run       pd        vss       vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad={drain_area(0.5,1)}  as={source_area(0.5,1)}  pd={drain_perim(0.5,1)}  ps={source_perim(0.5,1)}
xpcl  srcgate   run       vdd       vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad={drain_area(1,1)}    as={source_area(1,1)}    pd={drain_perim(1,1)}    ps={source_perim(1,1)}
.ends level_amp

*-------------------------------------------------------------------------------
* Feedback block
*-------------------------------------------------------------------------------
.subckt feedback vdd vss fbp fbn in nbias pd srcgate
xnet  vdd vss fbp fbn in sense target run             feedback_network
xamp  vdd vss sense target nbias pd run srcgate       level_amp
.ends feedback
