Reference and test admittances for the loop model
*-------------------------------------------------------------------------------
* refcap.sp   Reference path on and off, and the test capacitance
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*-------------------------------------------------------------------------------
* supply, bias and the input node held at vcm_in
*-------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vpd      pd       0        0
xbias    vdd 0 pd ready readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias
ein      hold     0        vcm_in 0 1
vsref    hold     in_r     dc 0
vsoff    hold     in_o     dc 0
vstest   hold     in_t     dc 0

*-------------------------------------------------------------------------------
* reference switched on, reference switched off, two test units
*-------------------------------------------------------------------------------
vx       vx       0        dc 0.9 ac 1
vron     ron      0        {vdd}
vroff    roff     0        0
xon      vdd 0 vx in_r vcm_in ron  refcap
xoff     vdd 0 vx in_o vcm_in roff refcap
xcx1     vx       in_t     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcx2     vx       in_t     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* Current into the input node per volt of vx, from 100 kHz to 100 MHz
.control
set num_threads=1
ac dec 40 100k 100meg
let y_on_re = real(-i(vsref))
let y_on_im = imag(-i(vsref))
let y_off_re = real(-i(vsoff))
let y_off_im = imag(-i(vsoff))
let y_test_re = real(-i(vstest))
let y_test_im = imag(-i(vstest))
set wr_singlescale
set wr_vecnames
wrdata refcap_ac.dat y_on_re y_on_im y_off_re y_off_im y_test_re y_test_im
.endc
.end
