*-------------------------------------------------------------------------------
* preamp.spice   PMOS-input cascoded preamplifier
*-------------------------------------------------------------------------------
.subckt preamp vdd vss in outp outn nbias pbias vcm_in ready readyb

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

*-------------------------------------------------------------------------------
* Amplifier
*-------------------------------------------------------------------------------
* tail
* One device of 40 fingers, so its ratio to the bias unit is drawn and matched.
xm_tail  tail      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=320  l=1    nf=40
+ ad={drain_area(320,40)}  as={source_area(320,40)}  pd={drain_perim(320,40)}  ps={source_perim(320,40)}  $ 400 uA

* input pair
* The pair and cascode wells sit on vdd. The body effect lifts the tail by
* about 0.1 V, which the cascodes need at ff 85 C.
xm_in    drain_n   in        tail      vdd       sky130_fd_pr__pfet_01v8_lvt w=640  l=0.5  nf=64
+ ad={drain_area(640,64)}  as={source_area(640,64)}  pd={drain_perim(640,64)}  ps={source_perim(640,64)}  $ gm 3.0 mS, 3.2 nV/rtHz
xm_ref   drain_p   in_ref    tail      vdd       sky130_fd_pr__pfet_01v8_lvt w=640  l=0.5  nf=64
+ ad={drain_area(640,64)}  as={source_area(640,64)}  pd={drain_perim(640,64)}  ps={source_perim(640,64)}

* cascodes
xm_cn    outn      vcasc     drain_n   vdd       sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24
+ ad={drain_area(240,24)}  as={source_area(240,24)}  pd={drain_perim(240,24)}  ps={source_perim(240,24)}
xm_cp    outp      vcasc     drain_p   vdd       sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24
+ ad={drain_area(240,24)}  as={source_area(240,24)}  pd={drain_perim(240,24)}  ps={source_perim(240,24)}

* cascode bias
xm_cb    vcasc     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=8    l=1
+ ad={drain_area(8,1)}     as={source_area(8,1)}     pd={drain_perim(8,1)}     ps={source_perim(8,1)}
xr_cb    vcasc     vss       vss                 sky130_fd_pr__res_high_po   w=0.35 l=25                                             $ 0.27 V at tt, which splits the stack between pair and cascode at fs 85 C

* loads
* Two bodies in parallel per side, interdigitated with the other side.
xr_ln1   outn      vss       vss                 sky130_fd_pr__res_high_po   w=1.41 l=21                                             $ 2.5 kOhm per side, 0.51 V; gain 6.5 to 7.8 over the crossings
xr_ln2   outn      vss       vss                 sky130_fd_pr__res_high_po   w=1.41 l=21
xr_lp1   outp      vss       vss                 sky130_fd_pr__res_high_po   w=1.41 l=21
xr_lp2   outp      vss       vss                 sky130_fd_pr__res_high_po   w=1.41 l=21

*-------------------------------------------------------------------------------
* DC returns
*-------------------------------------------------------------------------------
* replica
* The return gates follow a replica fed with about 30 nA from pbias, so each
* return stays between 1.2 and 1.4 GOhm from ss 0 C to ff 85 C. That current
* flows into vcm_in.
xm_rs1   ret_gate  pbias     rep_1     vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rs2   rep_1     pbias     rep_2     vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rs3   rep_2     pbias     rep_3     vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rs4   rep_3     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rep   ret_gate  ret_gate  vcm_in    vss       sky130_fd_pr__nfet_01v8     w=42   l=2    nf=100
+ ad={drain_area(42,100)}  as={source_area(42,100)}  pd={drain_perim(42,100)}  ps={source_perim(42,100)}

* return on in
xm_ri1   in        ret_gate  ret_in1   vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_ri2   ret_in1   ret_gate  ret_in2   vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_ri3   ret_in2   ret_gate  ret_in3   vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_ri4   ret_in3   ret_gate  vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}

* return on in_ref
xm_rr1   in_ref    ret_gate  ret_ref1  vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rr2   ret_ref1  ret_gate  ret_ref2  vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rr3   ret_ref2  ret_gate  ret_ref3  vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xm_rr4   ret_ref3  ret_gate  vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}

* reset ties
* Each tie is seven straight bodies of 43 um in series, 0.3 MOhm in all.
xr_ti1   in        tie_in1   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43                                             $ 3.3 us with 10 pF
xr_ti2   tie_in1   tie_in2   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_ti3   tie_in2   tie_in3   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_ti4   tie_in3   tie_in4   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_ti5   tie_in4   tie_in5   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_ti6   tie_in5   tie_in6   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_ti7   tie_in6   tie_in    vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xm_ti    tie_in    readyb    vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.5
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}
xr_tr1   in_ref    tie_ref1  vss                 sky130_fd_pr__res_high_po   w=0.35 l=43                                             $ 3.0 us with the decoupling
xr_tr2   tie_ref1  tie_ref2  vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_tr3   tie_ref2  tie_ref3  vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_tr4   tie_ref3  tie_ref4  vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_tr5   tie_ref4  tie_ref5  vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_tr6   tie_ref5  tie_ref6  vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xr_tr7   tie_ref6  tie_ref   vss                 sky130_fd_pr__res_high_po   w=0.35 l=43
xm_tr    tie_ref   readyb    vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.5
+ ad={drain_area(0.42,1)}  as={source_area(0.42,1)}  pd={drain_perim(0.42,1)}  ps={source_perim(0.42,1)}

*-------------------------------------------------------------------------------
* Second gate
*-------------------------------------------------------------------------------
* decoupling, 9.1 pF
xc_r1    in_ref    vss                           sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xc_r2    in_ref    vss                           sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xc_r3    in_ref    vss                           sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xc_r4    in_ref    vss                           sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xc_r5    in_ref    vss                           sky130_fd_pr__cap_mim_m3_1  w=30   l=30

* leakage dummy
* Copies the drain of the reference capacitor switch that sits on in, so the
* junction leakage into both gates matches at ff 85 C.
xm_dum   in_ref    vss       vcm_in    vss       sky130_fd_pr__nfet_01v8     w=2    l=0.15
+ ad={drain_area(2,1)}     as={source_area(2,1)}     pd={drain_perim(2,1)}     ps={source_perim(2,1)}

.ends preamp
