*-------------------------------------------------------------------------------
* chopclk.spice   Chop phases for the up-converters
*-------------------------------------------------------------------------------

* inverter
* Every pfet is at l = 0.35, because a pfet_01v8 at l = 0.15 leaks about
* 57 nA/um at ff 85 C 1.98 V, which would spend the power-down budget.
.subckt chopclk_inv vdd vss a y wn=0.65 wp=2.6
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
.ends chopclk_inv

* two-input NOR
.subckt chopclk_nor vdd vss a b y wn=0.65 wp=5
xpa mid  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xpb y    b  mid  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xna y    a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
xnb y    b  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
.ends chopclk_nor

* break-before-make pair: one of the phases is high for in high, the other for
* in low, and each waits for the other's buffered output to fall
.subckt chopclk_phases vdd vss in inb straight crossed
xns  vdd vss inb   crossed   s_raw    chopclk_nor
xnx  vdd vss in    straight  x_raw    chopclk_nor
xbs1 vdd vss s_raw s_buf              chopclk_inv
xbs2 vdd vss s_buf straight           chopclk_inv  wn=2  wp=8
xbx1 vdd vss x_raw x_buf              chopclk_inv
xbx2 vdd vss x_buf crossed            chopclk_inv  wn=2  wp=8
.ends chopclk_phases

*-------------------------------------------------------------------------------
* chopclk
*-------------------------------------------------------------------------------
.subckt chopclk vdd vss chop pd cha chax chb chbx

* input and power-down gate
* In pd the clock is stopped low, so both swaps sit crossed and every node is
* static.
xin   vdd vss chop  chopb        chopclk_inv
xgate vdd vss chopb pd   run     chopclk_nor
xrunb vdd vss run   runb         chopclk_inv

* CHa phases
xpha  vdd vss run   runb  cha chax   chopclk_phases

* CHb delay
* The swapped signal reaches the quad only after the V-to-I's mirrors have
* turned, so CHb's edge follows CHa's, by 13 ns at tt. RC of res_high_po and
* MIM, which follow the passives' corners.
xdrv  vdd vss runb  drive        chopclk_inv
xrd   drive rc  vss              sky130_fd_pr__res_high_po   w=0.35 l=32                  $ about 33 kOhm
xcd   rc    vss                  sky130_fd_pr__cap_mim_m3_1  w=16   l=16                  $ about 0.53 pF
xsq1  vdd vss rc    rcb          chopclk_inv
xsq2  vdd vss rcb   late         chopclk_inv
xphb  vdd vss late  rcb   chb chbx   chopclk_phases
.ends chopclk
