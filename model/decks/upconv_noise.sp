Up-converter noise for the loop model
*-------------------------------------------------------------------------------
* upconv_noise.sp   Up-converter noise with the LO held at a peak or balance
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param dlo=0.08 vid=0 fnoise=1meg cin=5p f_low=0.1 f_high=50 f_chop=100k harmonics=16
.csparam dlo={dlo} fnoise={fnoise} f_low={f_low} f_high={f_high} f_chop={f_chop} harmonics={harmonics}

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vpd   pd    0  0
xbias vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias
vready   ready    0        {vdd}
vreadyb  readyb   0        0

*-------------------------------------------------------------------------------
* inputs
*-------------------------------------------------------------------------------
* The I quad gates are held from the cell's own gate level. dlo is their
* difference: 0 at balance, and 0.08 V at a peak of the attenuated LO.
vsig  sig   0  dc 0 ac 1
bip   inp   0  v = v(vcm_out) + {vid/2} + 0.5*v(sig)
bin   inn   0  v = v(vcm_out) - {vid/2} - 0.5*v(sig)
vlo   lo    0  0.9
vgp   xupi.gp xupi.vq dc {dlo/2}
vgn   xupi.gn xupi.vq dc {-dlo/2}

* chop held straight (cha = chb = vdd)
xupi  vdd 0 inp inn lo lo fbp fbn nbias pbias srcgate ready readyb vdd 0 vdd 0 upconv
xupq  vdd 0 vcm_out vcm_out lo lo fbp fbn nbias pbias srcgate ready readyb vdd 0 vdd 0 upconv
xfb   vdd 0 fbp fbn in nbias pd srcgate feedback
cin   in    0  {cin}
rdc   in    vcm_out 1g

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
op

* baseband response of the V-to-I and the quad on its held LO
ac dec 20 1k 100meg
let u = (v(fbp) - v(fbn))/v(sig)
let u_re = real(u)
let u_im = imag(u)
set wr_singlescale
set wr_vecnames
wrdata upconv_baseband.dat u_re u_im

* fbp density at the excitation
noise v(fbp) vsig lin 1 $&fnoise $&fnoise
let e_fbp = onoise_spectrum
echo "e_fbp = $&e_fbp"

* input-referred noise from 0.1 to 50 Hz, each device's share
noise v(fbp,fbn) vsig dec 10 $&f_low $&f_high 1
echo "plot $curplot"
print all

* densities at f_chop and its odd harmonics, each device's share
let f_top = (2*harmonics - 1)*f_chop
noise v(fbp,fbn) vsig lin $&harmonics $&f_chop $&f_top 1
setplot previous
set filetype=ascii
write upconv_chop_noise.raw
.endc
.end
