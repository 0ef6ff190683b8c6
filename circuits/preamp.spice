*-------------------------------------------------------------------------------
* preamp.spice   PMOS-input cascoded preamplifier
*-------------------------------------------------------------------------------
.subckt preamp vdd vss in outp outn nbias pbias vcm_in ready readyb

*-------------------------------------------------------------------------------
* Amplifier
*-------------------------------------------------------------------------------
* tail
xm_tail  tail      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=8    l=1    m=40   ad=2.32  as=2.32  pd=16.6 ps=16.6  $ 400 uA

* input pair
* The pair and cascode wells sit on vdd. The body effect lifts the tail by
* about 0.1 V, which the cascodes need at ff 85 C.
xm_in    drain_n   in        tail      vdd       sky130_fd_pr__pfet_01v8_lvt w=640  l=0.5  nf=64  ad=185.6 as=185.6 pd=20.6 ps=20.6  $ gm 3.0 mS, 3.2 nV/rtHz
xm_ref   drain_p   in_ref    tail      vdd       sky130_fd_pr__pfet_01v8_lvt w=640  l=0.5  nf=64  ad=185.6 as=185.6 pd=20.6 ps=20.6

* cascodes
xm_cn    outn      vcasc     drain_n   vdd       sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24  ad=69.6  as=69.6  pd=20.6 ps=20.6
xm_cp    outp      vcasc     drain_p   vdd       sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24  ad=69.6  as=69.6  pd=20.6 ps=20.6

* cascode bias
xm_cb    vcasc     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=8    l=1           ad=2.32  as=2.32  pd=16.6 ps=16.6
xr_cb    vcasc     vss       vss                 sky130_fd_pr__res_high_po   w=0.35 l=19                                             $ 0.2 V, pair V_DS 0.2 V

* loads
xr_ln    outn      vss       vss                 sky130_fd_pr__res_high_po   w=1.41 l=10.7                                           $ 2.7 kOhm, 0.54 V
xr_lp    outp      vss       vss                 sky130_fd_pr__res_high_po   w=1.41 l=10.7

*-------------------------------------------------------------------------------
* DC returns
*-------------------------------------------------------------------------------
* replica
* The return gates follow a replica fed with about 30 nA from pbias, so each
* return stays between 1.2 and 1.4 GOhm from ss 0 C to ff 85 C. That current
* flows into vcm_in.
xm_rs1   ret_gate  pbias     rep_1     vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rs2   rep_1     pbias     rep_2     vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rs3   rep_2     pbias     rep_3     vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rs4   rep_3     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rep   ret_gate  ret_gate  vcm_in    vss       sky130_fd_pr__nfet_01v8     w=42   l=2    nf=100 ad=12.2  as=12.2  pd=1.42 ps=1.42

* return on in
xm_ri1   in        ret_gate  ret_in1   vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_ri2   ret_in1   ret_gate  ret_in2   vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_ri3   ret_in2   ret_gate  ret_in3   vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_ri4   ret_in3   ret_gate  vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42

* return on in_ref
xm_rr1   in_ref    ret_gate  ret_ref1  vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rr2   ret_ref1  ret_gate  ret_ref2  vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rr3   ret_ref2  ret_gate  ret_ref3  vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42
xm_rr4   ret_ref3  ret_gate  vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=10          ad=0.12  as=0.12  pd=1.42 ps=1.42

* reset ties
xr_ti    in        tie_in    vss                 sky130_fd_pr__res_high_po   w=0.35 l=301                                            $ 0.3 MOhm, 3.3 us with 10 pF
xm_ti    tie_in    readyb    vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.5         ad=0.12  as=0.12  pd=1.42 ps=1.42
xr_tr    in_ref    tie_ref   vss                 sky130_fd_pr__res_high_po   w=0.35 l=301                                            $ 3.0 us with the decoupling
xm_tr    tie_ref   readyb    vcm_in    vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.5         ad=0.12  as=0.12  pd=1.42 ps=1.42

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
xm_dum   in_ref    vss       vcm_in    vss       sky130_fd_pr__nfet_01v8     w=2    l=0.15        ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends preamp
