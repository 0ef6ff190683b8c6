* ramp.sp   Setting ramp of chopclk after the fast-start timer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/chopclk.spice

*-------------------------------------------------------------------------------
* conditions
*-------------------------------------------------------------------------------
* pd falls at 1 us and the bias block's timer output at t_timer, from sources
* of their own. With the chop running its first rising edge after the timer
* is at 21.23 us, and the four steps come on it and the three edges that
* follow. With chop_on = 0 the pin is held and the missing-edge timer sets
* the steps.
.param vdd=1.8 freq=1meg nchop=10 t_timer=20u t_stop=50u
.csparam t_timer={t_timer}
.csparam t_stop={t_stop}
.csparam half={vdd/2}
.csparam half_chop={nchop/freq/2}

*-------------------------------------------------------------------------------
* sources
*-------------------------------------------------------------------------------
vdd   vdd    0  {vdd}
vpd   pd_s   0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd   pd_s   pd 50
vtm   tm_s   0  pwl(0 0 {t_timer} 0 {t_timer+1n} {vdd})
rtm   tm_s   bwtimer 50
.include chop.inc
.csparam chop_on={chop_on}

*-------------------------------------------------------------------------------
* device under test
*-------------------------------------------------------------------------------
* loads: swap gates of both up-converters and wire on each phase, and both
* integrators' decoders and wire on each step
xdut  vdd 0 chop pd bwtimer cha chax chb chbx bwstep1 bwstep2 bwstep3 bwstep4 chopclk
cla   cha     0  50f
clax  chax    0  50f
clb   chb     0  300f
clbx  chbx    0  300f
cls1  bwstep1 0  40f
cls2  bwstep2 0  40f
cls3  bwstep3 0  40f
cls4  bwstep4 0  40f

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.2n $&t_stop 0 1n

* time from the timer to the last step
meas tran t1 when v(bwstep1)=$&half rise=1
meas tran t4 when v(bwstep4)=$&half rise=1
let ramp_us = (t4 - $&t_timer) * 1e6
let spread_us = (t4 - t1) * 1e6
print ramp_us spread_us

* With the chop running: each step on the next edge, and the first one
* after the pin's rising edge.
if $&chop_on > 0.5
  meas tran t2 when v(bwstep2)=$&half rise=1
  meas tran t3 when v(bwstep3)=$&half rise=1
  meas tran tedge when v(chop)=$&half rise=1 from=$&t_timer
  let step_gap_ns = abs(t2 - t1 - $&half_chop) * 1e9
  let dev = abs(t3 - t2 - $&half_chop) * 1e9
  if dev > step_gap_ns
    let step_gap_ns = dev
  end
  let dev = abs(t4 - t3 - $&half_chop) * 1e9
  if dev > step_gap_ns
    let step_gap_ns = dev
  end
  let step_lag_ns = (t1 - tedge) * 1e9
  print step_gap_ns step_lag_ns
end
.endc
.end
