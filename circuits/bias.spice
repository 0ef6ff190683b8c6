*-------------------------------------------------------------------------------
* bias.spice   Constant-gm reference with start-up and ready delay
*-------------------------------------------------------------------------------
.subckt bias vdd vss pd ready readyb nbias pbias vcm_in vcm_out

* pd buffer
xpdbp  pdb          pd           vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58        $ long channel, low leakage in pd
xpdbn  pdb          pd           vss          vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.14  as=0.14  pd=1.58  ps=1.58
xpdip  pd_buf       pdb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
xpdin  pd_buf       pdb          vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58

*-------------------------------------------------------------------------------
* Core
*-------------------------------------------------------------------------------
* Every PMOS leg has its own standard-threshold head switch of 4 um per 10 uA.
* The switch drops cancel in the mirrors, and pd cuts each leg with a device
* that does not leak.

* reference leg
xsw1   head1        pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xm1    pgate        pgate        head1        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58       $ lvt, 0.78 V of V_SG at ss 0 C
xmc4   pgate        ngate        drain4       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4 ad=11.6  as=11.6  pd=20.58 ps=20.58       $ lvt cascode, xm3 and xm4 at equal V_DS
xm4    drain4       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58       $ long channel for supply rejection on the ramp

* degenerated leg
xsw2   head2        pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xrdeg  head2        degen        vss               sky130_fd_pr__res_high_po   w=0.35 l=14                                                  $ 10.5 uA per leg at tt
xm2    ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58 m=8
xmc3   ngate        ngate        drain3       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4 ad=11.6  as=11.6  pd=20.58 ps=20.58
xm3    drain3       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58

* pd clamps
xclpg  pgate        pdb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
xclng  ngate        pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58

* start-up
xkhd   kick_head    pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
xkup   kick         vss          kick_head    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20        ad=0.12  as=0.12  pd=1.42  ps=1.42        $ about 1 uA, the sense device wins
xksn   kick         ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58
xkrst  kick         pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42
xms    pgate        kick         vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=1         ad=0.29  as=0.29  pd=2.58  ps=2.58

* hold-off
* While kick is high these sink the lvt leakage that would otherwise start the
* core at ff 85 C, so the core keeps a zero-current state of its own and the
* ready ramp stays at zero until the core runs.
xhng   ngate        kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8         ad=0.12  as=0.12  pd=1.42  ps=1.42
xhfol  follow       kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8         ad=0.12  as=0.12  pd=1.42  ps=1.42
xhramp ramp         kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42

*-------------------------------------------------------------------------------
* Mirror outputs
*-------------------------------------------------------------------------------

* nbias, four units at 40 uA
xswn   nbias_head   pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4
xmn    nbias        pgate        nbias_head   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58 m=4
xdn    nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4
xcln   nbias        pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58

* pbias, four units at 40 uA
xspc   pbias        ngate        drainp       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4 ad=11.6  as=11.6  pd=20.58 ps=20.58 m=4
xsp    drainp       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58 m=4
xdp    pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=1         ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4
xclp   pbias        pdb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58

*-------------------------------------------------------------------------------
* Common-mode levels
*-------------------------------------------------------------------------------
* The string runs on V_GS/R of an lvt device rather than on the core current,
* because the constant-gm current moves by about 40% over the corners. A tenth
* of the level comes from a core copy, which cancels the remaining corner drift.

* V_GS over R
xswa   follow_head  pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xma    follow       pgate        follow_head  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4 ad=9.28  as=9.28  pd=16.58 ps=16.58
xmgs   follow       vgsref       vss          vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1         ad=2.32  as=2.32  pd=16.58 ps=16.58
xmfol  refgate      follow       vgsref       vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=1         ad=2.9   as=2.9   pd=20.58 ps=20.58
xrg1   vgsref       rg1          vss               sky130_fd_pr__res_high_po   w=0.35 l=10                                                  $ 65 kOhm in all
xrg2   rg1          rg2          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg3   rg2          rg3          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg4   rg3          rg4          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg5   rg4          rg5          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg6   rg5          vss          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xswq   refgate_head pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xmq    refgate      refgate      refgate_head vdd  sky130_fd_pr__pfet_01v8_lvt w=64   l=4    nf=8 ad=18.56 as=18.56 pd=16.58 ps=16.58

* string
xswv   string_head  pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xswt   trim_head    pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42
xmt    string_top   pgate        trim_head    vdd  sky130_fd_pr__pfet_01v8_lvt w=2.78 l=4         ad=0.81  as=0.81  pd=6.14  ps=6.14        $ core copy, a tenth of the level
xmv    string_top   refgate      string_head  vdd  sky130_fd_pr__pfet_01v8_lvt w=61.4 l=4    nf=8 ad=17.81 as=17.81 pd=15.93 ps=15.93       $ sets vcm_in to 0.50 V
xrv1   string_top   tap1         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv2   tap1         tap2         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv3   tap2         tap3         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv4   tap3         vcm_in       vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv5   vcm_in       tap5         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv6   tap5         tap6         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv7   tap6         tap7         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv8   tap7         tap8         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv9   tap8         vss          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xcvi   vcm_in       vss                            sky130_fd_pr__cap_mim_m3_1  w=50   l=50                                                  $ 5 pF, 3 mV peak from the reference capacitor

* vcm_out filter
* The reference capacitor puts 3 mV of excitation on vcm_in when it is off,
* and the string carries it to vcm_out, where the integrators' CMFB turns it
* into a 0.7% error of the sample reading. 500 kOhm and 4 pF take it down by
* twelve.
xrf1   string_top   filt_mid     vss               sky130_fd_pr__res_high_po   w=0.35 l=268                                                 $ 250 kOhm
xrf2   filt_mid     vcm_out      vss               sky130_fd_pr__res_high_po   w=0.35 l=268
xcvo1  vcm_out      vss                            sky130_fd_pr__cap_mim_m3_1  w=32   l=32
xcvo2  vcm_out      vss                            sky130_fd_pr__cap_mim_m3_1  w=32   l=32

*-------------------------------------------------------------------------------
* Ready delay
*-------------------------------------------------------------------------------
* Devices that are on in pd are low-threshold, so ready is held low from about
* 0.45 V of supply on a ramp. Devices that are off in pd stay standard.

* ramp
xswr   ramp_head    pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42
xmr    ramp         refgate      ramp_head    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=10        ad=0.58  as=0.58  pd=4.58  ps=4.58        $ 0.12 uA at tt
xcr    ramp         vss                            sky130_fd_pr__cap_mim_m3_1  w=35   l=35                                                  $ ready 26 us after pd falls at tt
xrrst  ramp         pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42

* Schmitt trigger
xstp1  schmitt_p    ramp         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58
xstp2  late         ramp         schmitt_p    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58
xstp3  schmitt_p    late         vss          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58
xstn1  schmitt_n    ramp         vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58
xstn2  late         ramp         schmitt_n    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58
xstn3  schmitt_n    late         vdd          vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5       ad=0.29  as=0.29  pd=2.58  ps=2.58

* gate with pd
xnrp1  nor_mid      late         vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
xnrp2  done         pd_buf       nor_mid      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
xnrn1  done         late         vss          vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15      ad=0.14  as=0.14  pd=1.58  ps=1.58
xnrn2  done         pd_buf       vss          vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15      ad=0.14  as=0.14  pd=1.58  ps=1.58
xi1p   doneb        done         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35      ad=0.29  as=0.29  pd=2.58  ps=2.58
xi1n   doneb        done         vss          vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.14  as=0.14  pd=1.58  ps=1.58

* drivers
xrbp   readyb       done         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35      ad=2.32  as=2.32  pd=16.58 ps=16.58
xrbn   readyb       done         vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xrdp   ready        doneb        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.5       ad=2.32  as=2.32  pd=16.58 ps=16.58       $ long channel, low leakage in pd
xrdn   ready        doneb        vss          vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends bias
