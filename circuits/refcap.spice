*-------------------------------------------------------------------------------
* refcap.spice   Switched 100 fF on-chip reference
*-------------------------------------------------------------------------------
.subckt refcap vdd vss vx in vcm_in ref_en

* reference unit
xcr  vx   bot       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ one unit, as C_F and the test capacitance

* bottom-plate switches
xson in   ref_en bot vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 1 kOhm at 0.5 V
xsof bot  enb  vcm_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable inverter
xinp enb  ref_en vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn enb  ref_en vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends refcap
