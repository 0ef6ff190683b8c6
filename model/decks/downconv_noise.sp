Down-converter noise for the loop model
*-------------------------------------------------------------------------------
* downconv_noise.sp   Down-converter noise with the LO held at a peak or balance
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param dlo=0.28 fnoise=1meg f_low=0.1 f_high=50
.csparam dlo={dlo} fnoise={fnoise} f_low={f_low} f_high={f_high}

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vpd      pd       0        0
xbias    vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias
vready   ready    0        {vdd}
vreadyb  readyb   0        0

*-------------------------------------------------------------------------------
* input and LO
*-------------------------------------------------------------------------------
* The quad gates sit behind the LO coupling, so they are held from the cell's
* own gate level. dlo is their difference: 0 at balance, and 0.28 V at a peak
* of the LO as it reaches the gates.
vsig     sig      0        dc 0 ac 1
binp     inp      0        v = 0.55 + 0.5*v(sig)
binn     inn      0        v = 0.55 - 0.5*v(sig)
vlo      lo       0        0.9
vgp      xdut.lo_gate_p xdut.lo_level dc {dlo/2}
vgn      xdut.lo_gate_n xdut.lo_level dc {-dlo/2}

xdut     vdd 0 inp inn lo lo outp outn nbias pbias ready readyb downconv
vvg      vg       0        0.45
rip      outp     vg       500k
rin      outn     vg       500k
cip      outp     0        20f
cin      outn     0        20f

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
op
let vcm = (v(outp) + v(outn))/2
alter vvg dc = $&vcm
op
let id_q1 = @m.xdut.xm_q1.msky130_fd_pr__pfet_01v8_lvt[id]
let id_q2 = @m.xdut.xm_q2.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_q1 = @m.xdut.xm_q1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_q2 = @m.xdut.xm_q2.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_current = abs(id_q1) + abs(id_q2)
let pair_gm = (gm_q1 + gm_q2)/2
echo "pair_current_a = $&pair_current"
echo "pair_gm_s = $&pair_gm"

* input-referred density at the excitation
noise v(outp,outn) vsig lin 1 $&fnoise $&fnoise
let e_rf = inoise_spectrum
echo "e_rf = $&e_rf"

* output noise from 0.1 to 50 Hz, each device's share
noise v(outp,outn) vsig dec 10 $&f_low $&f_high 1
echo "plot $curplot"
print all
.endc
.end
