*-------------------------------------------------------------------------------
* feedback.spice   Up-converter load, feedback capacitor and dummy
*-------------------------------------------------------------------------------
.subckt feedback vdd vss fbp fbn in

* loads
xrp  fbp  vdd  vss  sky130_fd_pr__res_high_po w=1.41 l=14.4     $ 3.6 kOhm, fbp pole near 120 MHz with the up-converters
xrn  fbn  vdd  vss  sky130_fd_pr__res_high_po w=1.41 l=14.4

* C_F, two reference units
xcf1 in   fbp       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ top plate on in, bottom plate on the driven node
xcf2 in   fbp       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* dummy, two units
xcd1 vss  fbn       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd2 vss  fbn       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends feedback
