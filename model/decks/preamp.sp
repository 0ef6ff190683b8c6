Preamp response, feedback factor and noise for the loop model
*-------------------------------------------------------------------------------
* preamp.sp   Preamp gain and phase with its load, beta and input noise
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param cin=5p fnoise=1meg
.csparam fnoise={fnoise}

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vpd      pd       0        0
xbias    vdd 0 pd ready readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

*-------------------------------------------------------------------------------
* input node as in the macro
*-------------------------------------------------------------------------------
* C_F is driven from a source in place of fbp, the reference is off and the
* test capacitance hangs on a quiet electrode drive
vfb      fb_s     0        dc 1.1 ac 1
rfb      fb_s     fb       50
xcf1     in       fb       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf2     in       fb       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cin      in       0        {cin}
vxq      vx       0        0.9
xref     vdd 0 vx in vcm_in 0 refcap
xcx1     vx       in       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcx2     vx       in       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* R_dc of the DC loop, its far end on the integrator output, which holds
* in's level and is quiet at these frequencies
erdc     rdc_far  0        vcm_in   0        1
xrdc     rdc_far in 0 dcloop_rdc

*-------------------------------------------------------------------------------
* preamp and its load, the two down-converters with the LO at rest
*-------------------------------------------------------------------------------
xpre     vdd 0 in pre_p pre_n nbias pbias vcm_in ready readyb preamp
vlo      lo_s     0        0.9
rlo      lo_s     lo       50
xdni     vdd 0 pre_p pre_n lo lo dci_p dci_n nbias pbias ready readyb downconv
xdnq     vdd 0 pre_p pre_n lo lo dcq_p dcq_n nbias pbias ready readyb downconv
cwp      pre_p    0        30f
cwn      pre_n    0        30f
vvg      vg       0        0.45
rdip     dci_p    vg       500k
rdin     dci_n    vg       500k
rdqp     dcq_p    vg       500k
rdqn     dcq_n    vg       500k

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* A_pre = (pre_p - pre_n)/in and beta = in/fb, from 100 kHz to 100 MHz for
* the harmonics of the 20 MHz excitation; the noise is referred to in, and
* the model takes R_dc's share out of it into a line of its own.
.control
set num_threads=1
op
let ready_v = v(ready)
echo "ready_v = $&ready_v"

ac dec 40 100k 100meg
let a = (v(pre_p) - v(pre_n))/v(in)
let beta = v(in)/v(fb)
let a_re = real(a)
let a_im = imag(a)
let beta_re = real(beta)
let beta_im = imag(beta)
set wr_singlescale
set wr_vecnames
wrdata preamp_ac.dat a_re a_im beta_re beta_im

let amag = mag(a)
meas ac a_mag find amag at=$&fnoise
set a_mag = $&a_mag
echo "a_mag = $a_mag"
noise v(pre_p,pre_n) vfb lin 1 $&fnoise $&fnoise 1
setplot noise1
let en = onoise_spectrum/$a_mag
echo "en_in_all = $&en"
set filetype=ascii
write preamp_noise.raw
.endc
.end
