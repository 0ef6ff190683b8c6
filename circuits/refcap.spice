*-------------------------------------------------------------------------------
* refcap.spice   Switched 100 fF on-chip reference
*-------------------------------------------------------------------------------
.subckt refcap vdd vss vx in vcm_in ref_en

* junctions from the finger count
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* reference unit
xcr  vx   bot       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ one unit, as C_F and the test capacitance

* bottom-plate switches
xson in   ref_en bot vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}          $ about 1 kOhm at 0.5 V
xsof bot  enb  vcm_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}

* enable inverter
xinp enb  ref_en vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xinn enb  ref_en vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={drain_area(0.5,1)} as={source_area(0.5,1)} pd={drain_perim(0.5,1)} ps={source_perim(0.5,1)}
.ends refcap
