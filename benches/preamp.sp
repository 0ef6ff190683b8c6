Preamp testbench
*-------------------------------------------------------------------------------
* preamp.sp   preamplifier gain, pole, noise and input balance
*-------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/downconv.spice

.param vdd=1.8
.param cin=5p

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
* own supply source for the preamp current
vdd      vdd      0        {vdd}
vddpre   vddpre   0        {vdd}

vpd      pd_s     0        0
rpd      pd_s     pd       50
xbias    vdd 0 pd ready readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

*-------------------------------------------------------------------------------
* Input node
*-------------------------------------------------------------------------------
* test signal through the feedback capacitor
vfb      fb_s     0        dc 0.9 ac 1
rfb      fb_s     fb       50
cfb      in       fb       200f

cin      in       0        {cin}

* reference capacitor switch, off
xmref    in       0        vcm_in 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*-------------------------------------------------------------------------------
* Device under test and load
*-------------------------------------------------------------------------------
xdut     vddpre 0 in outp outn nbias pbias vcm_in ready readyb preamp

* two down-converters with the LO at rest, and wiring
vlo      lo_s     0        0.9
rlo      lo_s     lo       50
xdci     vdd 0 outp outn lo lo dci_p dci_n nbias pbias ready readyb downconv
xdcq     vdd 0 outp outn lo lo dcq_p dcq_n nbias pbias ready readyb downconv
cwirep   outp     0        30f
cwiren   outn     0        30f
vvg      vg       0        0.45
rdci_p   dci_p    vg       500k
rdci_n   dci_n    vg       500k
rdcq_p   dcq_p    vg       500k
rdcq_n   dcq_n    vg       500k

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1

* operating point for the gate balance and the current
* The figures are printed only with ready asserted by the bias at this
* operating point, because a zero-current or still-resetting bias would give
* gains that the loop never sees.
op
let vsup     = v(vdd)
let ready_v  = v(ready)
let ready_ok = (v(ready) gt 0.9*vsup) and (v(readyb) lt 0.1*vsup)
let in_gate  = 1000*(v(in) - v(xdut.in_ref))
let out_cm   = 500*(v(outp) + v(outn))
let ipre     = -1e6*vddpre#branch
set ready_v    = $&ready_v
set ready_ok   = $&ready_ok
set in_gate_mv = $&in_gate
set out_cm_mv  = $&out_cm
set ipre_ua    = $&ipre

* gain and pole
ac dec 40 100k 2g
let gain     = (v(outp) - v(outn))/v(in)
let gain_mag = mag(gain)
meas ac gain_1meg find gain_mag at=1meg
let gain_3db = gain_1meg/sqrt(2)
meas ac f_3db when gain_mag=$&gain_3db fall=1
let pole     = f_3db/1e6
set a_pre    = $&gain_1meg
set pole_mhz = $&pole

* input noise at 1 MHz
noise v(outp,outn) vfb lin 1 1meg 1meg
setplot noise1
let en = 1e9*onoise_spectrum/$a_pre
set en_nv = $&en

echo "ready_v = $ready_v"
if $ready_ok > 0.5
  echo "a_pre = $a_pre"
  echo "pole_mhz = $pole_mhz"
  echo "en_nv = $en_nv"
  echo "in_gate_mv = $in_gate_mv"
  echo "out_cm_mv = $out_cm_mv"
  echo "ipre_ua = $ipre_ua"
else
  echo "ready is not asserted at the operating point: no figures"
end
.endc

.end
