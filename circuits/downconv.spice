*-------------------------------------------------------------------------------
* downconv.spice   PMOS double-balanced Gilbert down-converter
*-------------------------------------------------------------------------------
.subckt downconv vdd vss inp inn lop lon outp outn nbias pbias ready readyb

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

*-------------------------------------------------------------------------------
* Gilbert cell
*-------------------------------------------------------------------------------
* tail
xm_tail  tail        pbias       vdd         vdd         sky130_fd_pr__pfet_01v8     w=48   l=1    nf=6   ad={drain_area(48,6)} as={source_area(48,6)} pd={drain_perim(48,6)} ps={source_perim(48,6)}          $ 60 uA

* lower pair
xm_lp    drain_p     gate_p      tail        vdd         sky130_fd_pr__pfet_01v8_lvt w=150  l=0.5  nf=15  ad={drain_area(150,15)} as={source_area(150,15)} pd={drain_perim(150,15)} ps={source_perim(150,15)}  $ gm/Id 16.6
xm_ln    drain_n     gate_n      tail        vdd         sky130_fd_pr__pfet_01v8_lvt w=150  l=0.5  nf=15  ad={drain_area(150,15)} as={source_area(150,15)} pd={drain_perim(150,15)} ps={source_perim(150,15)}

* quad, one well per source node
xm_q1    outp        lo_gate_p   drain_p     drain_p     sky130_fd_pr__pfet_01v8_lvt w=140  l=0.5  nf=14  ad={drain_area(140,14)} as={source_area(140,14)} pd={drain_perim(140,14)} ps={source_perim(140,14)}  $ 70 um2 for 1/f noise
xm_q2    outn        lo_gate_n   drain_p     drain_p     sky130_fd_pr__pfet_01v8_lvt w=140  l=0.5  nf=14  ad={drain_area(140,14)} as={source_area(140,14)} pd={drain_perim(140,14)} ps={source_perim(140,14)}
xm_q3    outn        lo_gate_p   drain_n     drain_n     sky130_fd_pr__pfet_01v8_lvt w=140  l=0.5  nf=14  ad={drain_area(140,14)} as={source_area(140,14)} pd={drain_perim(140,14)} ps={source_perim(140,14)}
xm_q4    outp        lo_gate_n   drain_n     drain_n     sky130_fd_pr__pfet_01v8_lvt w=140  l=0.5  nf=14  ad={drain_area(140,14)} as={source_area(140,14)} pd={drain_perim(140,14)} ps={source_perim(140,14)}

* loads, two units per side for matching
xr_lp1   outp        vss         vss                     sky130_fd_pr__res_high_po   w=1.41 l=136.9                                          $ 15.9 kOhm per side, 0.47 V
xr_lp2   outp        vss         vss                     sky130_fd_pr__res_high_po   w=1.41 l=136.9
xr_ln1   outn        vss         vss                     sky130_fd_pr__res_high_po   w=1.41 l=136.9
xr_ln2   outn        vss         vss                     sky130_fd_pr__res_high_po   w=1.41 l=136.9

*-------------------------------------------------------------------------------
* Gate levels
*-------------------------------------------------------------------------------
* level string
xm_ls    level_tail  pbias       vdd         vdd         sky130_fd_pr__pfet_01v8     w=24   l=1    nf=3   ad={drain_area(24,3)} as={source_area(24,3)} pd={drain_perim(24,3)} ps={source_perim(24,3)}
xr_s2    level_tail  level_drain vss                     sky130_fd_pr__res_high_po   w=0.35 l=13.6                                           $ tail level 1.08 V
xr_s1    level_drain vss         vss                     sky130_fd_pr__res_high_po   w=0.35 l=40.9                                           $ lower-drain level 0.77 V

* input pair replica
xm_dl    in_level    in_level    level_tail  vdd         sky130_fd_pr__pfet_01v8_lvt w=45   l=0.5  nf=3   ad={drain_area(45,3)} as={source_area(45,3)} pd={drain_perim(45,3)} ps={source_perim(45,3)}
xm_sl    in_level    nbias       vss         vss         sky130_fd_pr__nfet_01v8     w=4    l=1           ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}

* quad replica
xm_dq    lo_level    lo_level    level_drain level_drain sky130_fd_pr__pfet_01v8_lvt w=40   l=0.5  nf=4   ad={drain_area(40,4)} as={source_area(40,4)} pd={drain_perim(40,4)} ps={source_perim(40,4)}
xm_sq    lo_level    nbias       vss         vss         sky130_fd_pr__nfet_01v8     w=2    l=1           ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}

*-------------------------------------------------------------------------------
* Input coupling
*-------------------------------------------------------------------------------
* 3 pF each side
xc_ip1   inp         gate_p                              sky130_fd_pr__cap_mim_m3_1  w=27.2 l=27.2
xc_ip2   inp         gate_p                              sky130_fd_pr__cap_mim_m3_1  w=27.2 l=27.2
xc_in1   inn         gate_n                              sky130_fd_pr__cap_mim_m3_1  w=27.2 l=27.2
xc_in2   inn         gate_n                              sky130_fd_pr__cap_mim_m3_1  w=27.2 l=27.2

* return replica, current raised while ready is low
* The returns double as the reset ties. Three times the replica current takes
* them from about 1.5 MOhm (34 kHz) to 0.9 MOhm (2.8 us).
xm_ris   in_ret      pbias       vdd         vdd         sky130_fd_pr__pfet_01v8     w=0.8  l=1           ad={drain_area(0.8,1)} as={source_area(0.8,1)} pd={drain_perim(0.8,1)} ps={source_perim(0.8,1)}      $ 1 uA
xm_rib   in_boost    pbias       vdd         vdd         sky130_fd_pr__pfet_01v8     w=1.6  l=1           ad={drain_area(1.6,1)} as={source_area(1.6,1)} pd={drain_perim(1.6,1)} ps={source_perim(1.6,1)}      $ 2 uA
xm_ribs  in_ret      ready       in_boost    vdd         sky130_fd_pr__pfet_01v8     w=1    l=0.15        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xm_rid   in_ret      in_ret      in_level    vss         sky130_fd_pr__nfet_01v8_lvt w=2    l=1           ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}

* returns
xm_rp    gate_p      in_ret      in_level    vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm_rn    gate_n      in_ret      in_level    vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}

*-------------------------------------------------------------------------------
* LO coupling
*-------------------------------------------------------------------------------
* 5 pF each side, 93% of the LO reaches the quad
xc_lp1   lop         lo_gate_p                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_lp2   lop         lo_gate_p                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_lp3   lop         lo_gate_p                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_lp4   lop         lo_gate_p                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_ln1   lon         lo_gate_n                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_ln2   lon         lo_gate_n                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_ln3   lon         lo_gate_n                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xc_ln4   lon         lo_gate_n                           sky130_fd_pr__cap_mim_m3_1  w=25   l=25

* return replica
xm_rqs   lo_ret      pbias       vdd         vdd         sky130_fd_pr__pfet_01v8     w=0.5  l=1           ad={drain_area(0.5,1)} as={source_area(0.5,1)} pd={drain_perim(0.5,1)} ps={source_perim(0.5,1)}
xm_rqd   lo_ret      lo_ret      lo_level    vss         sky130_fd_pr__nfet_01v8     w=10   l=1           ad={drain_area(10,1)} as={source_area(10,1)} pd={drain_perim(10,1)} ps={source_perim(10,1)}

* returns
xm_rlp   lo_gate_p   lo_ret      lo_level    vss         sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}  $ 4 MOhm, 0.8 deg lead at 500 kHz
xm_rln   lo_gate_n   lo_ret      lo_level    vss         sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}

* reset ties
xm_tp1   lo_gate_p   readyb      tie_p1      vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}  $ 0.5 MOhm in all, 2.7 us
xm_tp2   tie_p1      readyb      tie_p2      vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm_tp3   tie_p2      readyb      lo_level    vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm_tn1   lo_gate_n   readyb      tie_n1      vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm_tn2   tie_n1      readyb      tie_n2      vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xm_tn3   tie_n2      readyb      lo_level    vss         sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}

.ends downconv
