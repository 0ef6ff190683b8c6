*-------------------------------------------------------------------------------
* chopclk.spice   Chop phases and the setting ramp timed to them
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

* two-input NAND
.subckt chopclk_nand vdd vss a b y wn=1.3 wp=2.6
xpa y    a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xpb y    b  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xna y    a  mid  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
xnb mid  b  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
.ends chopclk_nand

* three-input NAND
.subckt chopclk_nand3 vdd vss a b c y wn=2 wp=2.6
xpa y    a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xpb y    b  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xpc y    c  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
xna y    a  m1   vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
xnb m1   b  m2   vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
xnc m2   c  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
.ends chopclk_nand3

* One step of the setting ramp, set on an edge pulse once the step before it
* is set, or by heldb, and cleared while clear is low. Its output buffer
* drives both integrators' decoders.
.subckt chopclk_step vdd vss previous edge heldb clear step
xset  vdd vss previous edge setb        chopclk_nand
xq    vdd vss setb heldb stateb state   chopclk_nand3
xqb   vdd vss clear state stateb        chopclk_nand
xbf1  vdd vss state stepb               chopclk_inv
xbf2  vdd vss stepb step                chopclk_inv  wn=1.3  wp=5.2
.ends chopclk_step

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
.subckt chopclk vdd vss chop pd bwtimer cha chax chb chbx bwstep1 bwstep2 bwstep3 bwstep4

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

*-------------------------------------------------------------------------------
* Setting ramp
*-------------------------------------------------------------------------------
* The integrators leave the fast start in four steps of equal conductance, on
* four successive chop edges from the first rising edge after the bias
* block's timer. The fast setting tracks the chopped offsets and the edge
* deficits at f_ch, and a single step freezes that ripple into a move of up to
* 3% of the reading, set by where in the chop period it falls. Steps on edges
* of alternate polarity cancel most of it. Each step comes a few gates after
* run, ahead of the swap's deficit at the integrators.

* edge pulses, from run's edge to late's
xper  vdd vss runb  late  rise_edge     chopclk_nor  wn=0.42  wp=1.3
xpef  vdd vss run   rcb   fall_edge     chopclk_nor  wn=0.42  wp=1.3

* steps, cleared while the timer is low
xst1  vdd vss bwtimer rise_edge heldb bwtimer bwstep1   chopclk_step
xst2  vdd vss bwstep1 fall_edge heldb bwtimer bwstep2   chopclk_step
xst3  vdd vss bwstep2 rise_edge heldb bwtimer bwstep3   chopclk_step
xst4  vdd vss bwstep3 fall_edge heldb bwtimer bwstep4   chopclk_step

* Missing-edge timer. Every edge pulse empties held, and with the pin held at
* either level it charges past the trigger about 18 us after the timer, which
* sets all four steps at once.
xtmb  vdd vss bwtimer timerb            chopclk_inv
xrh1  bwtimer h1    vss                 sky130_fd_pr__res_high_po   w=0.35 l=592      $ 3.6 MOhm in all
xrh2  h1    h2    vss                   sky130_fd_pr__res_high_po   w=0.35 l=592
xrh3  h2    h3    vss                   sky130_fd_pr__res_high_po   w=0.35 l=592
xrh4  h3    h4    vss                   sky130_fd_pr__res_high_po   w=0.35 l=592
xrh5  h4    h5    vss                   sky130_fd_pr__res_high_po   w=0.35 l=592
xrh6  h5    held  vss                   sky130_fd_pr__res_high_po   w=0.35 l=592
xch   held  vss                         sky130_fd_pr__cap_mim_m3_1  w=50   l=50       $ 5 pF, 18 us, 0.44 V at most between edges 5 us apart
xhr   held  rise_edge vss vss           sky130_fd_pr__nfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhf   held  fall_edge vss vss           sky130_fd_pr__nfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhc   held  timerb    vss vss           sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Schmitt trigger on the slow ramp
xhp1  held_p  held   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2  heldb   held   held_p  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp3  held_p  heldb  vss     vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn1  held_n  held   vss     vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2  heldb   held   held_n  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn3  held_n  heldb  vdd     vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chopclk
