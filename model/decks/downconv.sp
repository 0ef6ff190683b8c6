Down-converter gain and phase for the loop model
*-------------------------------------------------------------------------------
* downconv.sp   I and Q down-converters against frequency and harmonics
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param flo=1meg amp=10m nharm=1 vlodc=0.9 vindc=0.55
.param t_from=10u t_to=12u tstep=0.5n
.csparam flo={flo} t_from={t_from} t_to={t_to} tstep={tstep}

*-------------------------------------------------------------------------------
* supply and bias
*-------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vpd      pd       0        0
xbias    vdd 0 pd bias_ready bias_readyb nbias pbias vcm_in vcm_out bwrun bwrunb bias

* ready held high from the start, so that the operating point is the one that
* the loop runs at and no return is still settling
vready   ready    0        {vdd}
vreadyb  readyb   0        0

*-------------------------------------------------------------------------------
* LO and input
*-------------------------------------------------------------------------------
* Each sine holds its DC level until its delay and then starts from it, so the
* coupling capacitors start balanced. From there lo_i runs as a cosine, lo_q
* as a sine and the input as a cosine at nharm times the LO.
vlip     lip_s    0        sin({vlodc} 0.15     {flo}       {0.75/flo})
vlin     lin_s    0        sin({vlodc} -0.15    {flo}       {0.75/flo})
vlqp     lqp_s    0        sin({vlodc} 0.15     {flo}       {1/flo})
vlqn     lqn_s    0        sin({vlodc} -0.15    {flo}       {1/flo})
rlip     lip_s    lo_i_p   50
rlin     lin_s    lo_i_n   50
rlqp     lqp_s    lo_q_p   50
rlqn     lqn_s    lo_q_n   50

vinp     inp_s    0        sin({vindc} {amp/2}  {nharm*flo} {0.75/(nharm*flo)})
vinn     inn_s    0        sin({vindc} {-amp/2} {nharm*flo} {0.75/(nharm*flo)})
rinp     inp_s    inp      50
rinn     inn_s    inn      50

*-------------------------------------------------------------------------------
* both down-converters on one input, integrator loads
*-------------------------------------------------------------------------------
xdni     vdd 0 inp inn lo_i_p lo_i_n dni_p dni_n nbias pbias ready readyb downconv
xdnq     vdd 0 inp inn lo_q_p lo_q_n dnq_p dnq_n nbias pbias ready readyb downconv

vvg      vg       0        0.45
rip      dni_p    vg       500k
rin      dni_n    vg       500k
rqp      dnq_p    vg       500k
rqn      dnq_n    vg       500k
cip      dni_p    0        20f
cin      dni_n    0        20f
cqp      dnq_p    0        20f
cqn      dnq_n    0        20f

*-------------------------------------------------------------------------------
* analysis
*-------------------------------------------------------------------------------
* Outputs averaged over whole LO periods, and the LO at the quad gates.
.control
set num_threads=1
save dni_p dni_n dnq_p dnq_n xdni.lo_gate_p xdni.lo_gate_n

op
let vcm = (v(dni_p) + v(dni_n))/2
alter vvg dc = $&vcm

tran $&tstep $&t_to 0 $&tstep
let out_i = v(dni_p) - v(dni_n)
let out_q = v(dnq_p) - v(dnq_n)
let gate = v(xdni.lo_gate_p) - v(xdni.lo_gate_n)
let gate_c = gate*cos(2*pi*flo*time)
let gate_s = gate*sin(2*pi*flo*time)
meas tran out_i_v avg out_i from=$&t_from to=$&t_to
meas tran out_q_v avg out_q from=$&t_from to=$&t_to
meas tran gate_c_v avg gate_c from=$&t_from to=$&t_to
meas tran gate_s_v avg gate_s from=$&t_from to=$&t_to
let lo_gate_v = 2*sqrt(gate_c_v^2 + gate_s_v^2)
echo "out_i_v = $&out_i_v"
echo "out_q_v = $&out_q_v"
echo "lo_gate_v = $&lo_gate_v"
.endc
.end
