DC loop return noise for the loop model
*-------------------------------------------------------------------------------
* dcloop_noise.sp   Noise current of R_dc into in held at AC ground
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param f_start=100k f_stop=30meg
.csparam f_start={f_start} f_stop={f_stop}

*-------------------------------------------------------------------------------
* R_dc as drawn, both ends held
*-------------------------------------------------------------------------------
* The far end is the integrator's output, quiet at these frequencies behind
* C_int. The current into in is read through a 1 ohm transresistance.
vdrv     drv      0        dc 0.7 ac 1
vin      in_s     0        0.7
vsense   in_s     in       0
xrdc     drv in 0 dcloop_rdc
hsense   sense    0        vsense 1

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
noise v(sense) vdrv dec 20 $&f_start $&f_stop
setplot noise1
let i_n = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata dcloop_noise.dat i_n
.endc
.end
