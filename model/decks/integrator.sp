Integrator response and noise for the loop model
*-------------------------------------------------------------------------------
* integrator.sp   Integrator transfer from 10 mHz to 100 MHz and input noise
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param f_low=0.1 f_high=50 bw1=0 bw0=0
.csparam f_low={f_low} f_high={f_high}

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vpd    pd     0      0
vbw1   bw1    0      {bw1*vdd}
vbw0   bw0    0      {bw0*vdd}
xbias  vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias
vrdy   ready  0      {vdd}
vrdyb  readyb 0      0

*-------------------------------------------------------------------------------
* input through the down-converter's output resistance
*-------------------------------------------------------------------------------
* The 8 kOhm sources stand for the down-converter loads and are noiseless
* here, because the down-converter's own noise run counts them. The servo
* (1e6 s) only holds the DC point of an integrator without DC feedback.
* The transfer is taken from the input pins, because the down-converter's
* gain is already measured into R_int and the 8 kOhm would count twice.
vsig   sig    0      dc 0 ac 1
bsrv   vsrv   0      v=v(outp)-v(outn)
rsrv   vsrv   srv    1e6
csrv   srv    0      1
bip    ip_s   0      v=0.45+0.5*v(sig)+0.5*v(srv)
bin    in_s   0      v=0.45-0.5*v(sig)-0.5*v(srv)
rip    ip_s   inp    8k noisy=0
rin    in_s   inn    8k noisy=0

xdut   vdd 0 inp inn outp outn nbias pbias vcm_out ready readyb bw1 bw0 vdd vdd vdd vdd integrator
clp    outp   0      250f
cln    outn   0      250f

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
op
let offset = v(srv)
echo "offset_v = $&offset"

ac dec 10 10m 100meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata integrator_ac.dat h_re h_im

noise v(outp,outn) vsig dec 10 $&f_low $&f_high 1
setplot noise2
let e_int = inoise_total
echo "e_int_rms = $&e_int"
.endc
.end
