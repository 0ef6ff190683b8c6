Down-converter testbench
*-------------------------------------------------------------------------------
* downconv.sp   down-converter gain, harmonics and offset
*-------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/downconv.spice

.param vdd=1.8
.param flo=1meg  amp=10m  nharm=1  vlodc=0.9  vindc=0.55  trdy=5u

*-------------------------------------------------------------------------------
* Supply and bias fixture
*-------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vpd      pd       0        0
xbias    vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

* ready
vready   ready_s  0        pwl(0 0      {trdy} 0      {trdy+1n} {vdd})
vreadyb  readyb_s 0        pwl(0 {vdd}  {trdy} {vdd}  {trdy+1n} 0)
rready   ready_s  ready    50
rreadyb  readyb_s readyb   50

*-------------------------------------------------------------------------------
* LO and input
*-------------------------------------------------------------------------------
* Each sine holds its DC until its delay and then starts as a cosine, so the
* coupling capacitors start balanced. The input runs at nharm times the LO.
vlop     lop_s    0        sin({vlodc} 0.15     {flo}       {0.75/flo})
vlon     lon_s    0        sin({vlodc} -0.15    {flo}       {0.75/flo})
rlop     lop_s    lop      50
rlon     lon_s    lon      50

vinp     inp_s    0        sin({vindc} {amp/2}  {nharm*flo} {0.75/(nharm*flo)})
vinn     inn_s    0        sin({vindc} {-amp/2} {nharm*flo} {0.75/(nharm*flo)})
rinp     inp_s    inp      50
rinn     inn_s    inn      50

*-------------------------------------------------------------------------------
* Device under test and integrator load
*-------------------------------------------------------------------------------
xdut     vdd 0 inp inn lop lon outp outn nbias pbias ready readyb downconv

vvg      vg       0        0.45
rintp    outp     vg       500k
rintn    outn     vg       500k
cwirep   outp     0        20f
cwiren   outn     0        20f

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
save outp outn vdd#branch
set amp = 10m

* virtual ground at the output level
op
let vcm = (v(outp) + v(outn))/2
alter vvg dc = $&vcm

* no input
alterparam amp=0
reset
tran 2n 20u 0 2n
let vout = v(outp) - v(outn)
let vcom = (v(outp) + v(outn))/2
meas tran v0 avg vout from=10u to=20u
meas tran vcm0 avg vcom from=10u to=20u
meas tran isup avg vdd#branch from=10u to=20u
set v0 = $&v0
set vcm0 = $&vcm0
set isup = $&isup

* input at f, 3f and 5f
alterparam amp=$amp
alterparam nharm=1
reset
tran 2n 20u 0 2n
let vout = v(outp) - v(outn)
meas tran v1 avg vout from=10u to=20u
set v1 = $&v1

alterparam nharm=3
reset
tran 2n 20u 0 2n
let vout = v(outp) - v(outn)
meas tran v3 avg vout from=10u to=20u
set v3 = $&v3

alterparam nharm=5
reset
tran 2n 20u 0 2n
let vout = v(outp) - v(outn)
meas tran v5 avg vout from=10u to=20u
set v5 = $&v5

* figures
let g_down    = ($v1 - $v0)/$amp
let h3_pct    = 100*($v3 - $v0)/($v1 - $v0)
let h5_pct    = 100*($v5 - $v0)/($v1 - $v0)
let offset_mv = 1000*$v0
let out_cm_mv = 1000*$vcm0
let idown_ua  = -1e6*$isup
echo "g_down = $&g_down"
echo "h3_pct = $&h3_pct"
echo "h5_pct = $&h5_pct"
echo "offset_mv = $&offset_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "idown_ua = $&idown_ua"
.endc

.end
