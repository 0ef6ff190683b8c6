*-------------------------------------------------------------------------------
* bias.spice   Constant-gm reference with start-up and ready delay
*-------------------------------------------------------------------------------
.subckt bias vdd vss pd ready readyb nbias pbias vcm_in vcm_out

* junctions from finger geometry, sources on the outer strips
.func drain_area(w,nf)   {floor((nf+1)/2)*w/nf*0.29}
.func source_area(w,nf)  {floor((nf+2)/2)*w/nf*0.29}
.func drain_perim(w,nf)  {2*floor((nf+1)/2)*(w/nf+0.29)}
.func source_perim(w,nf) {2*floor((nf+2)/2)*(w/nf+0.29)}

* pd buffer
xpdbp  pdb          pd           vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}  $ long channel, low leakage in pd
xpdbn  pdb          pd           vss          vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad={drain_area(0.5,1)} as={source_area(0.5,1)} pd={drain_perim(0.5,1)} ps={source_perim(0.5,1)}
xpdip  pd_buf       pdb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}
xpdin  pd_buf       pdb          vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

*-------------------------------------------------------------------------------
* Core
*-------------------------------------------------------------------------------
* Every PMOS leg has its own standard-threshold head switch of 4 um per 10 uA.
* The switch drops cancel in the mirrors, and pd cuts each leg with a device
* that does not leak.

* reference leg
xsw1   head1        pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xm1    pgate        pgate        head1        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}  $ lvt, 0.78 V of V_SG at ss 0 C
xmc4   pgate        ngate        drain4       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4  ad={drain_area(40,4)} as={source_area(40,4)} pd={drain_perim(40,4)} ps={source_perim(40,4)}  $ lvt cascode, xm3 and xm4 at equal V_DS
xm4    drain4       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}  $ long channel for supply rejection on the ramp

* degenerated leg
* The eight units of xm2 are separate instances because copies made with m
* share one mismatch draw, and the 8:1 ratio to xm1 sets the current.
xsw2   head2        pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xrdeg  head2        degen        vss               sky130_fd_pr__res_high_po   w=0.35 l=14                                                  $ 10.5 uA per leg at tt
xm2a   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2b   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2c   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2d   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2e   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2f   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2g   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xm2h   ngate        pgate        degen        vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xmc3   ngate        ngate        drain3       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4  ad={drain_area(40,4)} as={source_area(40,4)} pd={drain_perim(40,4)} ps={source_perim(40,4)}
xm3    drain3       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}

* pd clamps
xclpg  pgate        pdb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xclng  ngate        pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* start-up
xkhd   kick_head    pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xkup   kick         vss          kick_head    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20         ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}  $ about 1 uA, the sense device wins
xksn   kick         ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xkrst  kick         pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xms    pgate        kick         vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=1          ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* hold-off
* While kick is high these sink the lvt leakage that would otherwise start the
* core at ff 85 C, so the core keeps a zero-current state of its own and the
* ready ramp stays at zero until the core runs.
xhng   ngate        kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xhfol  follow       kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8          ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xhramp ramp         kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}

*-------------------------------------------------------------------------------
* Mirror outputs
*-------------------------------------------------------------------------------

* nbias, four units at 40 uA
* The mirror and diode units are separate instances, each with its own
* mismatch. The head switch keeps m, because nothing is matched to it.
xswn   nbias_head   pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)} m=4
xmn1   nbias        pgate        nbias_head   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xmn2   nbias        pgate        nbias_head   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xmn3   nbias        pgate        nbias_head   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xmn4   nbias        pgate        nbias_head   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xdn1   nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xdn2   nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xdn3   nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xdn4   nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xcln   nbias        pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}

* pbias, four units at 40 uA
* The cascode keeps m, the sinks and diodes are separate instances.
xspc   pbias        ngate        drainp       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4  ad={drain_area(40,4)} as={source_area(40,4)} pd={drain_perim(40,4)} ps={source_perim(40,4)} m=4
xsp1   drainp       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xsp2   drainp       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xsp3   drainp       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xsp4   drainp       ngate        vss          vss  sky130_fd_pr__nfet_01v8     w=32   l=8    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xdp1   pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=1          ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xdp2   pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=1          ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xdp3   pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=1          ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xdp4   pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=1          ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xclp   pbias        pdb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}

*-------------------------------------------------------------------------------
* Common-mode levels
*-------------------------------------------------------------------------------
* The string runs on V_GS/R of an lvt device rather than on the core current,
* because the constant-gm current moves by about 40% over the corners. A tenth
* of the level comes from a core copy, which cancels the remaining corner drift.

* V_GS over R
xswa   follow_head  pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xma    follow       pgate        follow_head  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4    nf=4  ad={drain_area(32,4)} as={source_area(32,4)} pd={drain_perim(32,4)} ps={source_perim(32,4)}
xmgs   follow       vgsref       vss          vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1          ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xmfol  refgate      follow       vgsref       vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=1          ad={drain_area(10,1)} as={source_area(10,1)} pd={drain_perim(10,1)} ps={source_perim(10,1)}
xrg1   vgsref       rg1          vss               sky130_fd_pr__res_high_po   w=0.35 l=10                                                  $ 65 kOhm in all
xrg2   rg1          rg2          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg3   rg2          rg3          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg4   rg3          rg4          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg5   rg4          rg5          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrg6   rg5          vss          vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xswq   refgate_head pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xmq    refgate      refgate      refgate_head vdd  sky130_fd_pr__pfet_01v8_lvt w=64   l=4    nf=8  ad={drain_area(64,8)} as={source_area(64,8)} pd={drain_perim(64,8)} ps={source_perim(64,8)}

* string
xswv   string_head  pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xswt   trim_head    pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xmt    string_top   pgate        trim_head    vdd  sky130_fd_pr__pfet_01v8_lvt w=2.78 l=4          ad={drain_area(2.78,1)} as={source_area(2.78,1)} pd={drain_perim(2.78,1)} ps={source_perim(2.78,1)}  $ core copy, a tenth of the level
xmv    string_top   refgate      string_head  vdd  sky130_fd_pr__pfet_01v8_lvt w=61.4 l=4    nf=8  ad={drain_area(61.4,8)} as={source_area(61.4,8)} pd={drain_perim(61.4,8)} ps={source_perim(61.4,8)}  $ sets string_top to 0.90 V
xrv1   string_top   tap1         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv2   tap1         vcm_in       vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv3   vcm_in       tap3         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv4   tap3         tap4         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
xrv5   tap4         tap5         vss               sky130_fd_pr__res_high_po   w=0.35 l=10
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
xswr   ramp_head    pd_buf       vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}
xmr    ramp         refgate      ramp_head    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=10         ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}  $ 0.12 uA at tt
xcr    ramp         vss                            sky130_fd_pr__cap_mim_m3_1  w=43   l=43                                                  $ ready 39 us after pd falls at tt
xrrst  ramp         pd_buf       vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad={drain_area(0.42,1)} as={source_area(0.42,1)} pd={drain_perim(0.42,1)} ps={source_perim(0.42,1)}

* Schmitt trigger
xstp1  schmitt_p    ramp         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xstp2  late         ramp         schmitt_p    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xstp3  schmitt_p    late         vss          vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xstn1  schmitt_n    ramp         vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xstn2  late         ramp         schmitt_n    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xstn3  schmitt_n    late         vdd          vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5        ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}

* gate with pd
xnrp1  nor_mid      late         vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}
xnrp2  done         pd_buf       nor_mid      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad={drain_area(2,1)} as={source_area(2,1)} pd={drain_perim(2,1)} ps={source_perim(2,1)}
xnrn1  done         late         vss          vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad={drain_area(0.5,1)} as={source_area(0.5,1)} pd={drain_perim(0.5,1)} ps={source_perim(0.5,1)}
xnrn2  done         pd_buf       vss          vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad={drain_area(0.5,1)} as={source_area(0.5,1)} pd={drain_perim(0.5,1)} ps={source_perim(0.5,1)}
xi1p   doneb        done         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad={drain_area(1,1)} as={source_area(1,1)} pd={drain_perim(1,1)} ps={source_perim(1,1)}
xi1n   doneb        done         vss          vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad={drain_area(0.5,1)} as={source_area(0.5,1)} pd={drain_perim(0.5,1)} ps={source_perim(0.5,1)}

* drivers
xrbp   readyb       done         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35       ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}
xrbn   readyb       done         vss          vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
xrdp   ready        doneb        vdd          vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.5        ad={drain_area(8,1)} as={source_area(8,1)} pd={drain_perim(8,1)} ps={source_perim(8,1)}  $ long channel, low leakage in pd
xrdn   ready        doneb        vss          vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15       ad={drain_area(4,1)} as={source_area(4,1)} pd={drain_perim(4,1)} ps={source_perim(4,1)}
.ends bias
