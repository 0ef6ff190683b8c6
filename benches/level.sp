* level.sp   Up-converter level loop: stability, fbp pole and LO path
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/upconv.spice
.include ../circuits/feedback.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* lo_step holds the I quad gates at rest (0) or at an LO peak (1), where the
* Q quad is at balance. The LO pins reach the gates through capacitors, so the
* peak is forced at the gates, and the LO path is taken on the Q side. The
* loop is opened
* at the level amplifier's input gate, which the sense string drives from
* 50 kOhm, so a series source gives the loop gain directly.
.param vdd=1.8 vlo=0.9 alo=0.15 lo_step=0

*-------------------------------------------------------------------------------
* supply, bias and levels
*-------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vpd   pd    0  0
vrd   ready 0  {vdd}
vrdb  readyb 0 0
xbias vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

* LO pins
vlip  lo_i_p 0 dc {vlo}
vlin  lo_i_n 0 dc {vlo}
vlqp  lo_q_p 0 dc {vlo} ac 1
vlqn  lo_q_n 0 dc {vlo} ac -1
vpki  xupi.gp xupi.gn dc {lo_step*0.085}

*-------------------------------------------------------------------------------
* up-converters, load and level loop
*-------------------------------------------------------------------------------
xupi  vdd 0 vcm_out vcm_out lo_i_p lo_i_n fbp fbn nbias pbias srcgate ready readyb vdd 0 vdd 0 upconv
xupq  vdd 0 vcm_out vcm_out lo_q_p lo_q_n fbp fbn nbias pbias srcgate ready readyb vdd 0 vdd 0 upconv
xnet  vdd 0 fbp fbn in sense target run                   feedback_network
vinj  amp_in sense dc 0 ac 0
xamp  vdd 0 amp_in target nbias pd run srcgate            level_amp
cin   in    0  5p
rdc   in    vcm_out 1g

* differential test current on fbp and fbn
ifp   0     fbp   dc 0 ac 0
ifn   fbn   0     dc 0 ac 0

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
foreach step 0 1
  alterparam lo_step = $step
  reset

  * loop gain
  alter @vinj[acmag] = 1
  alter @ifp[acmag] = 0
  alter @ifn[acmag] = 0
  ac dec 50 10k 1g
  let loop_gain = -v(sense)/v(amp_in)
  let gain_mag  = mag(loop_gain)
  meas ac ugf when gain_mag=1 fall=1
  let ugf_now = ugf
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac phase_at find phase_deg at=$&ugf_now
  let pm_now = 180 + phase_at
  meas ac f_180 when phase_deg=-180 cross=1
  let f180_now = f_180
  meas ac gain_180 find gain_mag at=$&f180_now
  let gm_now = -20*log10(gain_180)
  echo "case lo_step $step ugf_hz $&ugf_now pm_deg $&pm_now gm_db $&gm_now"
  set gm_$step  = $&gm_now
  set pm_$step  = $&pm_now
  set ugf_$step = $&ugf_now

  * fbp pole
  alter @vinj[acmag] = 0
  alter @ifp[acmag] = 1
  alter @ifn[acmag] = 1
  ac dec 50 1meg 2g
  let zdiff = mag(v(fbp)-v(fbn))
  meas ac z_low find zdiff at=1meg
  let z_3db = z_low/sqrt(2)
  meas ac pole when zdiff=$&z_3db fall=1
  echo "case lo_step $step fbp_pole_hz $&pole"
  set pole_$step = $&pole
end

* LO path at 1 MHz, LO at rest
alterparam lo_step = 0
reset
alter @vinj[acmag] = 0
alter @ifp[acmag] = 0
alter @ifn[acmag] = 0
ac lin 1 1meg 1meg
let lo_gain = (v(xupq.gp)-v(xupq.gn))/(v(lo_q_p)-v(lo_q_n))
let lead = 180/pi*cph(lo_gain)
let att = mag(lo_gain)

let gms   = vector(2)
let gms[0]   = $gm_0
let gms[1]   = $gm_1
let pms   = vector(2)
let ugfs  = vector(2)
let poles = vector(2)
let pms[0]   = $pm_0
let pms[1]   = $pm_1
let ugfs[0]  = $ugf_0
let ugfs[1]  = $ugf_1
let poles[0] = $pole_0
let poles[1] = $pole_1
let level_pm_deg  = vecmin(pms)
let level_gm_db   = vecmin(gms)
let level_ugf_mhz = vecmax(ugfs)/1e6
let fbp_pole_mhz  = vecmin(poles)/1e6
let lo_lead_deg   = lead
let lo_att        = att
print level_pm_deg level_gm_db level_ugf_mhz fbp_pole_mhz lo_lead_deg lo_att
.endc
.end
