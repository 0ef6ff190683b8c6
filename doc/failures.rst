=================
Design failures
=================

Each entry gives what was seen, its cause and the fix. Block entries come
from block benches and probes at the named corner, loop entries from the
whole-loop benches.

1. Bias
=======

1.1 Bias current followed the supply
   The first core (l = 1 devices, ratio 4) moved its current by about 45% per
   volt, and ramp_start_us was 9.3 at tt. The drain sensitivity of the
   mirrors was multiplied by the constant-gm loop. Longer channels (lvt pfet
   l = 4, nfet l = 8), ratio 8 and low-voltage lvt cascodes on the NMOS
   mirror brought it to about 5% per volt and 7.3 us.

1.2 Levels spread with the core current
   vcm_in came out at 468, 563 and 729 mV over the corners while the string
   ran on the constant-gm current, which moves with temperature and process.
   The string now runs on V_GS/R of an lvt device plus a tenth from a core
   copy, and vcm_in stays within 500 to 503 mV. A standard-threshold V_GS
   first put its follower in triode at ss 1.62 V.

1.3 No zero-current state at ff 85 C
   With the start-up disconnected, about 100 nA of lvt leakage started the
   core after 50 us, so the start-up could not be shown to be needed. Small
   NMOS hold-off devices, switched by the start-up's kick node, now absorb
   that leakage while the core is off. The V_GS/R stage self-biased on
   leakage in the same way and got the same hold-off.

1.4 Ready delay spread
   ready rose 34, 21 and 13 us after pd fell at ss, tt and ff, from a narrow
   charging device on the core current. The charging current now comes from
   the V_GS/R reference through a w = 2, l = 10 copy, giving 28.1, 25.9 and
   23.0 us.

1.5 Weak start-up at ss
   ramp_start_us was 9.5 at ss, because a standard pfet pull-up needs more
   than 1.1 V at 0 C. The pull-up is now lvt behind a standard head switch,
   with a stronger start device. Moving the start device's source to ngate
   stopped the ss ramp start entirely and was taken back.

1.6 ready floated early in a ramp
   ready sat near half the supply early in a supply ramp, while the logic
   was below threshold and the gate loads coupled it to vdd. The devices that
   are on in pd are now lvt, and ready stays low from 0.45 V of supply.

1.7 Power-down current of one device
   0.36 uA of the 0.55 uA in power-down at ff came from the short pull-up of
   the ready logic. With l = 0.5 on it and on the pd input stage, the bias
   block takes 0.15 uA.

2. Integrator
=============

2.1 Common-mode loop broken at the wrong place
   The common-mode loop gain, broken at the CMFB input, showed a phase of
   +260 degrees. The input pair's common-mode path through C_int and the
   tail's output conductance close a second loop that such a break leaves
   intact. Both loops are now broken at the op-amp outputs, which needs the
   op-amp and its network as separate subcircuits.

2.2 Open-loop gain read high
   A0 read 76 dB instead of 69 dB when taken as output over input while the
   output was driven through its own output resistance. A separate probe at
   the op-amp inputs gives A0 now.

2.3 Bench copy railed under mismatch
   The loop copy of the bench railed under mismatch (A0 of 19 to 37 dB),
   because an integrator has no DC feedback. The bench holds it with a servo
   of 1e6 s.

2.4 Slow common mode after power-down
   Wake-up of the integrator took 6.2 us at ss. The virtual ground followed
   the output common mode through C_int to 0.9 to 1.6 V, the PMOS pair cut
   off, and R_int restored it with 5 us. Four of the five R_int units are now
   bypassed in reset.

2.5 Differential error at release
   The pair's offset drove the output stage against the output short in
   reset and left a differential charge on C_int (sigma about 4 mV). The
   first-stage outputs are shorted too, the output short is stronger and the
   loads weaker, giving sigma of about 1.5 mV.

2.6 Integrator noise
   Input noise from 0.1 to 50 Hz was 14 uV rms, mostly 1/f of the first-stage
   loads. Long, weak fixed loads with a small CMFB-controlled part and a
   160 um^2 pair bring it to 3.8 uV rms, at the cost of common-mode phase
   margin (72 to 64 degrees) and wake-up time.

2.7 Matched devices sharing a draw
   Devices written with m= share one mismatch draw, which made the mismatch
   runs look wrong. Matched devices are single instances with nf.

3. Up-converter and feedback
============================

3.1 Reset tie that never turned on
   The quad gates sat 0.23 V below their level and starved the tail sinks.
   The reset ties were nfet_01v8 devices, which barely turn on with a gate at
   vdd and a source near 1 V after body effect. The ties are now
   pfet_01v8_lvt, on while ready is low.

3.2 Feedback load shunted by the quad
   The feedback swing was half the expected value. The l = 0.15 quad loaded
   fbp with about 1.2 kOhm of output resistance, against the 3.6 kOhm load.
   NMOS cascodes now sit between the quad and fbp.

3.3 Cascoded DC sources out of headroom
   Cascoding the PMOS DC sources left the cascode in triode, because fbp
   with its swing sits within 0.45 V of vdd at tt. The sources are now single
   l = 0.5 devices whose output resistance is part of the load.

3.4 V-to-I tails in triode at full swing
   With G_up = 0.5 the integrator swings 0.29 V a side at 300 fF, which
   leaves the V-to-I tail sink below saturation. The degeneration was cut to
   8.6 kOhm for G_up near 1, which halves the swing.

3.5 Margins at the slow and fast corners
   The up-converter bench gives 44 mV of saturation margin at tt but misses
   at ss (-66 mV) and ff (-1 mV) with +-300 fF of input. fbp follows vdd
   through its load, so the slow corner squeezes the NMOS cascodes and the
   fast corner the PMOS sources. This stays open.

4. Preamp and down-converter
============================

4.1 Preamp gain of 4 instead of 7
   The pair had its well on its tail and l = 0.35, which left it 0.135 V of
   V_DS and a cascode gain of only 6.5. Pair and cascode wells now sit on
   vdd, whose body effect lifts the tail by 0.115 V, with l = 0.5, a pair of
   W = 640 and the cascode gate at 0.2 V.

4.2 Operating point failed at ss 0 C
   An nfet_01v8 of exactly w = 0.42, l = 20 returned NaN at ss, a model bin
   edge. Long devices are now series strings of l = 10 units.

4.3 Return resistance read wrongly
   Junction leakage, and the default gmin of 1e-12 S a junction, are as large
   as the current of a 1 GOhm return at 0.5 V. The resistance is taken as
   dI/dV, and leakage is checked with gmin = 1e-15.

4.4 in and the second gate apart at ff 85 C
   Without a dummy diffusion the two gates differed by -1.68 mV. A copy of
   the reference switch drain on the second gate brings them to within
   0.2 mV.

4.5 Down-converter input tie out of its window
   A triode NMOS tie on a node that moves from 0.55 to 0.9 V over corners
   changed by a factor of four. The replica-biased return now doubles as the
   tie, with three times its replica current while ready is low, giving 2.6
   to 3.5 us at every corner.

4.6 Return replica gate near 1.5 V
   Body effect pushed the replica gate so high that it starved the pbias
   source at ss. The replica and returns are now nfet_01v8_lvt.

4.7 Quad gate level at 0.05 V at ss
   Quads of l = 1.2 with wells on vdd needed 0.7 to 0.76 V of V_SG. Quads and
   their replica are now W = 140, l = 0.5, with wells on their own sources,
   and the level stays between 0.24 and 0.64 V.

4.8 Down-converter gain stuck near 3.2
   The lower pair at l = 0.35 had 18 kOhm of output resistance against the
   quads' 2 kOhm source impedance. l = 0.5, an output level of 0.47 V and
   3 pF coupling bring G_down to 3.6.

4.9 MIM units over 40 um
   The KLayout deck flags capm wider than 40 um (capm.6). Every MIM is split
   into units of 30 um or less.

5. Whole loop
=============

5.1 Loop too slow at the fast corner
   With C_int of 20 units the loop time constant was 4.5 us at tt but about
   12 us at ff 85 C, where A_pre, G_down and G_up all fall, so wakeup_10p
   took 118 us at ff and the readings at ff had not settled after 70 us.
   C_int is now 10 units (R_int C_int of 2.5 us). wakeup_10p is 81 us at ff
   and the overshoot at 1 pF stays under 0.4%.

5.2 Excitation reaching the integrators through vcm_out
   With one reference unit as the sample, X read 0.9935 at ss instead of 1.
   With vx muted during the sample reading it read 1.0000, and 50 pF on
   either vcm_in or vcm_out removed the error. The reference capacitor,
   switched off, puts 2.7 mV of excitation on vcm_in; the bias string carried
   2.2 mV of it to vcm_out, and the integrators' CMFB passed it on. vcm_out
   now leaves the string through a 500 kOhm, 4 pF filter.

5.3 V-to-I curvature at ss
   With the ripple on vcm_out gone, recovery_1mhz reads 0.55% at tt, 1.47%
   at ss and 0.01% at ff. With the sample drive alone (vx muted) two units
   read 2.029 at ss, so the loop needs 1.5% more V_I per fF at 200 fF than
   at 100 fF. At ss the bias unit is 8 uA, and the degenerated pair runs at
   d = 0.56 of its 0.33 V full scale at 200 fF, where the V_GS term bends by
   about that much. A flipped-voltage-follower V-to-I was tried and taken
   back: its input device left saturation at ff (-58 mV) and the cascodes
   at ss (-127 mV), with the input range that the integrators give. This
   stays open inside the 2% limit.

5.4 V-to-I curvature, third attempt
   The pair now runs at 120 uA a side, three times what the quads need, and
   an 80 uA sink takes the surplus off before the x10 mirror, so the signal
   swings the tail by about a sixth at full scale. An intermediate change
   that widened the V-to-I tails for headroom doubled their current,
   because a wider mirror output is a larger ratio, and G_up fell to 0.3.
   It was taken back at once.

5.5 Compression at ff
   With the surplus-sink V-to-I, recovery_1mhz read -0.14% at tt and +0.04%
   at ss but -2.44% at ff 85 C 1.98 V. The quads carry 600 uA a tail there
   and leave weak inversion, so their converted current grows only as the
   root of the tail current. Quads of twice the width (w = 80) bring ff to
   -1.26%, and the reference added to 200 fF then reads 1.460 at ff against
   1.47 to 1.53. The wider quads raise the up-converter's h3 to 4.5% at ss.
   Both stay open in signoff/pending.

5.6 Compression at ff traced to the up-converter
   The upconv bench with its input set to the loop's readings at
   ff_085C_1v98 (`signoff sim signoff/umbel.toml upconv --corner
   ff_085C_1v98 --at vid=0.125,0.25,0.375 --schematic` at 38392b8) gives
   0.799, 0.809 and 0.832 V of fbp fundamental per volt of V_I. The 1.2%
   rise from the reference reading (125 mV) to the test reading (250 mV)
   is the -1.12% that recovery reads there on the schematic, and the 2.9%
   rise to 375 mV is the ref_with_sample shortfall. At tt the readings are
   81 and 162 mV, where the curve is flat. The quads' inversion coefficient
   is about 1.2 to 1.6 at ff 85 C (300 uA a device, I_spec of about 250 uA
   at w = 80, l = 0.15), so their converted current grows faster than the
   tail. Weak inversion there needs quads about four times wider, which
   the fbp pole (123 MHz against 120) and upconv_h3 can't give. It is not
   mended; recovery at ff stays inside the 2% limit and outside the 1%
   design target, which is listed in signoff/pending.

6. Corners and crossings
========================

6.1 Loop dead at sf
   At sf 27 C 1.62 V fbp and fbn sat at the supply and the quad tails at
   2.5 mV, so the loop gave -49.9%. The open-loop fbp level is the
   difference of two mirrored currents through 3.6 kOhm. The level loop of
   the design review (section 2) now holds the midpoint.

6.2 Quad gates not reset at sf
   With the level loop in, sf 0 C 1.62 V was still dead after a pd
   release, because the lvt pfet reset ties could not pull the quad gates
   up to vq. An nfet tie on readyb now sits beside each.

6.3 Level amplifier out of its range
   With an lvt input pair the amplifier's output could not go below its
   own sources (0.58 V), and srcgate must reach 0.49 V at sf, so the loop
   saturated and fbp rose 300 mV. A standard-threshold pair fixed it, and
   a low-threshold mirror keeps the other drain in saturation. Low-threshold
   DC sources were tried too and taken back: their lower r_o across the load
   cut G_up by a third.

6.4 Level loop margin and the fbp pole
   8 pF on srcgate with 10 kOhm of degeneration left a 44 degree phase
   margin, because the mirror's long devices put a pole near 20 MHz. 30
   kOhm brought the crossover to 7 to 11 MHz and the margin to 67 degrees.
   DC sources of w = 296 for headroom pulled the fbp pole to 99 MHz at ss;
   they are now w = 176 with cascodes of w = 60, and the pole is 124 MHz.

6.5 Preamp out of saturation at ff on the real bias
   On the bias block the preamp drew 595 uA at ff 85 C 1.98 V, its
   outputs sat at 0.71 V, and the pair and cascodes left saturation (gain
   4.3). The constant-gm current makes the load drop proportional to
   absolute temperature. vcm_in moved from 0.50 to 0.70 V, two string taps
   up, which leaves the stack room; the gain is now 7.2 to 7.7 at the three
   corners.

6.6 Preamp gain across the crossings
   `make crossed` read A_pre 8.30 at fs 0 C 1.98 V and 6.20 at fs 85 C
   1.62 V, a spread of 1.34 against the 1.33 that 6 to 8 allows. At fs
   85 C 1.62 V the cascodes sat at V_DS = 0.09 V against a V_DSAT of
   0.23 V, since the hot load drop lifts the outputs to 0.69 V. The
   cascode gate string went from 19 to 25 um (0.20 to 0.27 V at tt),
   which moves the stack's room from the pair to the cascode; 30 and
   36 um starved the pair and lost more gain. The loads then went from
   2.7 to 2.5 kOhm to centre the range. The preamp bench over all 24
   crossings (`signoff sim sweeps/crossed.toml preamp --corner ... --schematic`
   at 7921a7a) reads 6.52 (sf 0 C 1.62 V) to 7.79 (fs 0 C 1.98 V).

6.7 Up-converter quad gates released off their level
   The sign-off run at 7921a7a failed ref_release at ff 85 C 1.98 V with
   -0.69%, against +0.18% on the schematics and -0.31% with Magic's
   unmerged extraction. Probing the refsample deck there showed the I
   up-converter's gates gp and gn stepping by -31 and +11 mV against vq
   when ready rose, then creeping back by about 8 mV in 300 us, while
   V_I drifted by -0.017 mV/us. The step depends on the LO's phase at the
   instant the reset ties let go: the ties hold each gate with 1 to 2 us
   against a 1 us LO period, so the gate carries part of the LO's
   high-pass error, which stays as DC once they open. The instant of
   ready differs by about 2 us between the schematic and extracted bias,
   which is why the three netlists disagree. The returns must stay
   above 90 us for the LO path's 0.1 degree, so the offset can't be
   removed quickly, and a tie weak enough to leave no offset can't set
   the gate within the 25 us before ready. The attenuator's units are
   now 2.5 times larger at the same ratio, which makes the same ties hold
   each gate for about 5 us. The refsample deck at 80188bf plus that
   change reads the gates 19 mV apart after ready at ff 85 C 1.98 V (from
   42), 6 and 10 mV at tt, and 1 mV at ss, where the gates still settle
   by 3 mV in the last 2 us before ready, so the units can't grow
   further. ref_release reads -0.10% at ff, recovery_1mhz -1.15% there
   (from -1.44%) and conductance_ratio 0.861 (from 0.851). Design review
   DR23.

6.8 Quad margin under mismatch at ss
   `make mismatch` at 0d4aa4a left one of 30 up-converter samples at
   ss 0 C 1.62 V with -2.8 mV of margin, on quad xqa1 (mean 35 mV, sigma
   11 mV). The quads' V_DS is set by the replica that holds the cascode
   gate above the quad gates. Its resistor went from 21.8 to 24 um (0.21 to
   0.23 V), which gives the upconv bench 82 / 56 / 33 mV at tt / ss / ff
   (from 69 / 41 / 32), with the V-to-I tails still the limit at ff, and
   the worst of the same 30 samples at ss 13 mV
   (`signoff sim sweeps/crossed.toml upconv --corner ss_000C_1v62
   --samples 30 --schematic`).

7. Sign-off run time
====================

7.1 Whole-loop benches on the extracted blocks
   With the preamp and bias on Magic's extraction, one recovery run took
   5 minutes against 72 s on the schematics, and CI took 45 minutes.
   Magic writes each finger as a device of its own (338 in the preamp,
   184 in the bias). layout/merge.py now joins fingers that share all four
   nets into one multi-finger device and keeps every capacitance: 130 s a
   run, with recovery at tt equal to the unmerged extraction within 0.001%
   (-0.1368% against -0.1368%). The KLU solver took another 18% off, but
   ngspice refuses .noise with KLU, which the preamp bench runs, so it was
   taken back.

8. Loop model
=============

8.1 Block decks started off their levels
   The first down-converter deck of the model drove the LO and the input as
   cosines from t = 0, so the operating point stored half the LO swing on
   the 5 pF LO couplings. The quad gates then carried 0.28 V of differential
   offset that the 4 MOhm returns took 20 us to remove, and G_down read
   40.8, 33.7 and 35.3 mV per 10 mV at 3, 7 and 21 us. Every source of the
   model's decks now holds its DC level until a delay and starts from it, as
   the block benches do, and ready is held high from t = 0 so that no
   return is still settling. The readings then agree within 0.3% from 3 to
   21 us.

8.2 Up-converter 1/f noise
   The first model run put the resolution at 135 aF at tt against the 10 aF
   limit (179 aF at ss, 81 aF at ff). Every other line is 4.4 aF or less.
   The up-converters' input-referred noise is 108 uV rms from 0.1 to 50 Hz,
   and the reading carries it whole, because the loop holds the up-converter
   output and not its input. It comes from the V-to-I tails (49 uV each),
   the surplus sinks (47 uV), the x10 mirror diodes (26 uV) and the PMOS
   fold mirrors (13 to 14 uV); the input pair adds 3.4 uV. Each of these
   sources carries a DC current several times the signal current, and each
   side has its own device, so its 1/f noise is differential. The plan's
   budget counted the input pair alone. Three attempts follow, each measured
   with the model bench at tt and the upconv, level and recovery benches at
   the three corners.

8.3 First attempt: longer current sources (taken)
   The tails, surplus sinks, PMOS fold mirrors and x10 mirrors moved from
   l = 1 to l = 4 at sixteen times the area, with every current and ratio
   kept (tails and sinks at w/l = 30, because an l = 4 device on the l = 1
   bias diode carries 1.6 times more at the same w/l). The l = 4 tails need
   35 mV more V_DS, which left upconv_margin_hot at -10.9 mV at ff, so the
   pair was made twice as wide to lift its sources. The input-referred noise
   fell from 108 to 31 uV and the resolution at tt from 135 to 38.5 aF. What
   is left is the same sources (tails 14.6, sinks 13.6, x10 diodes 7.1 uV),
   which fall only as the square root of area, and the x10 mirror's gate
   pole is already down at 2.8 MHz. Every other row holds, and recovery at
   ff moved from -1.12% to -0.67% because the quad tails carry less current
   there. This circuit is the one in circuits/upconv.spice.

8.4 Second attempt: source degeneration (branch upconv-noise-b)
   Resistors were put under every current source of the V-to-I and fold
   stages, the tails and sinks biased from degenerated copies in the cell,
   and the devices widened for a lower V_DSAT. The input-referred noise fell
   to 26 uV and the resolution at tt to 32.8 aF. Each resistor drop is set
   by the headroom at ff 85 C, so g_m R stays between 1 and 5, and
   upconv_margin fell to 17 mV at ff. The new gate lines have no power-down
   clamp and discharge slowly, which raised powerdown_current from 1.47 to
   4.00 uA. It was not taken for those two margins.

8.5 Third attempt: V-to-I at the quad current (branch upconv-noise-c)
   The pair was run at the current the quads need, with the surplus sinks
   removed, one shared tail behind a split degeneration so that the tail's
   noise is common-mode, and x5 mirrors. The input-referred noise fell to
   31 uV and the resolution at tt to 39.5 aF. Without the surplus, each side
   of the pair swings by half its current at 300 fF and compresses G_up by
   2 to 3%, which moved recovery_1mhz to +0.77 to +0.95% and ref_with_sample
   to 1.531 at ff against 1.53. It was not taken.

   The resolution row stays unmet at 38.5 aF (tt) with the first attempt's
   circuit. What remains in all three is the 1/f noise of current sources
   that carry the DC bias of the signal path. Reaching 10 aF needs about
   7 uV in total, which needs that DC current kept out of the signal path or
   chopped, as the specification's later work foresees.

9. Chopper
==========

9.1 Real part with the swap at the zero crossing
   With chopclk's CHb edge 57 ns after CHa's and on a zero crossing of lo_i,
   real_part_1mhz read -0.90% at tt against -0.56% with the chop held, and
   -1.21% with the edges 20 ns late (recovery bench, schematic). The
   swapped signal turns through the V-to-I's 2.8 MHz mirror pole after
   CHa's edge, so the gain deficit that each edge leaves in fbp was centred
   about 20 ns after CHb's edge, not on it. The pin's edges were first moved
   to lead the zero crossing by 80 ns. Entry 9.3 then made the deficit
   itself six times smaller, and with it this sensitivity.

9.2 LO swap resistance at ss
   CHb's first switches (nfet_01v8_lvt of w = 10 beside pfet_01v8 of
   w = 20) made lo_path_lead -0.53 degree at ss 0 C 1.62 V against 0.1
   degree, while tt read -0.03 degree. With the LO pins at 0.9 V both
   devices are nearly off at that corner, 3 kOhm and 10 kOhm. Both are now
   lvt (the pfet at its shortest length of 0.35 um) and four times wider,
   about 250 Ohm, and lo_path_lead reads -0.059 degree at ss.

9.3 Conductance ratio at ss with the chop running
   The first sign-off run with the chop running read conductance_ratio
   1.165 at ss against 1.15 (1.139 with the chop held). With the edges on a
   zero crossing of lo_i the deficit of each edge falls where the I
   up-converter's output crosses zero and on a peak of the Q one, so the Q
   gain alone fell by 3.0% (chop bench, g_ratio_peak 0.970 at tt) and V_R
   read that much high. The deficit is in proportion to the time constant of
   the V-to-I's x10 mirror, whose l = 4 devices had been chosen for their
   1/f noise, which the chop now removes. At l = 1 and the same ratio the Q
   gain falls by 0.46% (g_ratio_peak 0.995), CHb's delay was cut from 53 to
   13 ns to match, and the chopped up-converter line rose from 1.08 to
   1.41 aF at tt (resolution 5.98 aF, model bench). conductance_ratio reads
   1.143 at ss, and powerdown_current fell from 2.28 to 1.02 uA at ff
   85 C, which points to the leakage of the l = 4 mirrors, 1760 um wide on
   each side (sign-off runs at db30420 and 1db8c85).

9.4 Power-down current of the chop gates
   powerdown_current read 3.31 uA at ff 85 C 1.98 V against 2.27 uA before
   the chopper, 0.65 uA of it in chopclk (measured through a series source)
   and the rest in the up-converters' gate inverters. A pfet_01v8 at
   l = 0.15 leaks about 57 nA/um there against 2.4 pA/um at l = 0.35. Every
   pfet of those gates is now at l = 0.35 and twice as wide, and the run
   reads 2.28 uA.

9.5 Gate offset with the chop running from the start
   chop_gate_pumping read -4.38 mV at ff in the first sign-off run, with the
   held and chopped runs both carrying the offset that the reset ties leave
   on the quad gates at ready (DR23, 19.9 mV at ff with the chop held). The
   chop state at the moment of release decides the sign of the LO at the
   attenuator, so the two runs started from different offsets. The chop
   bench now holds the clock until after ready and starts it in the run,
   so the held and chopped figures share their release and the difference
   is the pumping alone (36 us at first; 48 us since entry 9.9, with the
   held figures over the chop period before the start).

9.6 Sign-off time
   The first full sign-off run with the chopper took 59.5 minutes on 8
   cores, against 14.7 before: twelve more recovery runs for the held and
   shifted rows, a chop bench with five mismatch samples, and a model bench
   of about 10 minutes whose planted fault reruns it at three corners. The
   recovery, overrange, reference and wake-up timelines were cut by a
   quarter to a third (each reading 40 us after its event, twelve loop time
   constants at ff), the model's block decks now run in three parallel
   chains beside its transistor loop, the model bench is listed first, the
   held row runs held high at tt alone, the chop bench drops a run that no
   row reads, and the whole-loop transient decks use KLU
   (12% faster on the recovery bench at tt, cap_error_pct -0.0925 against
   -0.0928). KLU stays out of every deck with .noise (entry 7.1). It was
   also kept out of the power-down deck after a run with KLU read 1.02 uA
   against 2.28 uA, but that run already carried the x10 mirror of entry
   9.3, and the sign-off runs without KLU read the same 1.02 uA, so the
   solver was not the cause. The chop
   bench stays at a 5 ns step: at 10 ns it read 2.2 mV of fbp at the LO
   with zero input and no mismatch, against 0.08 mV at 5 ns, which is
   numerical. The second full run took 40 minutes for its rows.

9.7 Planted faults that gave no figure
   Both new faults first ended as errors, not as failed rows. With the chop
   stuck the chop bench's edge-time measures had no edge to find, and with
   the down-converter outputs crossed the model's settling figure raised an
   error for a loop with no real pole. The bench no longer measures edge
   times, and the settling figure is now the dominant pole of
   s + w_c e^(-s t) = 0 through Lambert's W, which goes negative for a loop
   that grows.

9.8 Stretch attempt: baseband chop and a quieter integrator (branch baseband-chop)
   With the up-converters chopped (before entry 9.3) the model gave 5.90,
   6.51 and 6.45 aF at tt, ss and ff against the 3 aF stretch row, with the
   integrator at 4.33 aF and the down-converter quad's 1/f noise at 3.45 aF
   at tt. On the branch each down-converter got two swaps on CHa's phases,
   one between its input coupling capacitors and the lower pair's gates and
   one between its loads and R_int, and the integrator's op-amp got a four
   times larger input pair (640 um2 a side), loads at l = 20 (the longest
   the models cover) and CMFB sinks at an eighth of the load current. The
   op-amp's input-referred noise from 0.1 to 50 Hz fell from 3.77 to
   1.79 uV at tt, and the model took the quad line as chopped. The model
   gave 2.92 aF at tt (quad 0.09, integrator 2.07) and 3.46 aF at ss
   (integrator 2.42, up-converter input and output 1.54 each), so the
   stretch row was met at tt by 0.08 aF and missed at ss. The wider pair
   took about 12 degrees of the integrator's margin, 62.1 degrees at ff
   against 60. recovery_1mhz read -0.061% and real_part_1mhz -0.521% at tt,
   and powerdown_current 2.27 uA at ff. The model at ff, the other
   whole-loop benches, mismatch and the planted faults were not run on it,
   and it was not taken: the stretch row gates nothing, and the integrator's
   margin at ff would be left at 2 degrees.

9.9 Sign-off time over the 30 minutes aimed at
   The clean-clone ``.ci/run`` at ef95b96 took 33.2 minutes: 1283 s of rows
   and 589 s of planted faults. Its runs added up to 2696 s for 24 recovery
   runs, 1739 s for 15 wake-up runs, 1234 s for the model at three corners,
   1180 s for 9 up-converter runs and 1155 s for 8 chop runs, most of them
   beside seven others. Of the faults, the crossed down-converter reran the
   model bench (232 to 361 s a corner) and the stuck chop reran the five
   chop samples two at a time, four runs of 58 us each. Three changes cut
   it:

   - The chop bench became two decks, ``chop`` (zero input) and
     ``chopgain`` (200 fF), each one run that holds the chop until after
     ready and then runs it, with the held figures read over the chop
     period before the start. At tt the held fbp at the LO read 0.0772 mV
     as before, and g_ratio_peak 0.9940 as before.
   - The wake-up and conductance decks take their final values from 80 us
     and end 20 us later (the conductance zero reading 50 us after the
     mute, as before). Read that way, the 15 wake-up and 3 conductance runs
     of ef95b96 gave the same wake-up times to the microsecond, f* within
     0.6% and g_ratio within 0.0001.
   - The crossed down-converter is caught by a row of its own bench,
     downconv_gain (G_down -3.70 at tt with the fault, against the row's
     2.96 to 4.44), in under a minute a corner.

   KLU was also tried on the power-down deck and taken back: at ff, each
   beside one or two other runs, it ran in 136 s against 129 s with the
   default solver (ipd_ua 1.022 against 1.021 uA), so it saved nothing. The clean-clone ``.ci/run`` at 6451d3e,
   which still carried it, then took 22.1 minutes: 1033 s of rows and 164 s
   of faults. Its chop suppression over the five samples
   read 53.5, 68.3, 60.2, 51.7 and 28.0 dB, against 67.4, 77.8, 61.6, 52.5
   and 55.7 dB with the start at 36 us: the held offsets are within 1%
   (0.41 mV in the fifth sample), and the running residual rose to 0.004 to
   0.016 mV. In a separate 100 us run of one mismatch draw the residual over
   four successive chop periods read 0.020, 0.010, 0.034 and 0.019 mV, with
   no trend, and over the 30 samples of ``make mismatch`` it does not follow
   the held offset (0.0001 to 0.037 mV for 0.3 to 16.7 mV), so it is
   neither a start that decays nor the offset left unchopped. Its cause was
   not isolated; the row holds with 8 dB to spare.

   A second clean-clone run at 6dec809 (the power-down deck back on the
   default solver, the chop deck saving fbp alone) took 27.9 minutes:
   1380 s of rows and 165 s of faults. Every bench ran slower than at
   6451d3e, by about a third for most and about twice for the chop samples,
   with no other job on the machine, so the machine's own speed moves the
   total by about a quarter, and the 30 minutes are met with little to
   spare on a slow day.

9.10 Chop gain under mismatch read the held offset
   The first ``make mismatch`` run with the chop running read
   chop_gain_peak 0.938 to 1.040 over 30 samples at tt, against 0.95 to
   1.05, while the nominal read 0.994. The gain with the chop held was
   taken from fbp's component at the LO at +200 fF alone, and with
   mismatch that component carries the up-converter's offset at the LO
   (held_mv up to 16.7 mV over the same samples, against 242 mV of
   signal), which the chop removes. The chopgain deck now takes both gains
   from the change of that component between +200 and -200 fF, and the
   same 30 samples read 0.994 to 0.995.

10. Bandwidth settings and DC input current
===========================================

10.1 Unacquired tie current after ready
   The first DC loop nulled the preamp's output difference in reset, as in
   run, and missed in_gate within 5 mV 20 us after ready by 33 to 96 mV at
   1 pF and 5 to 30 mV at 5 pF (bench ``dcwake``, ready 26 us after pd).
   Whatever voltage the tie of ``in`` carries when it opens becomes a
   current of 3.3 nA per mV that the run loop, with its 1.3 kHz crossover,
   takes back only slowly, so 1 mV at ready moves ``in`` by about 24 mV at
   1 pF 20 us later. Two things left that voltage: vcm_in still rose by 0.1
   to 0.4 mV/us at ready, because the second gate's 9.1 pF charges through
   its tie from vcm_in's 66 kOhm, and the second gate lags vcm_in by its
   tie's 2.7 us where ``in`` at 1 pF lags by 0.8 us; and the null itself
   stood 0.4 mV off.

   Attempt 1, the loop as described: 33 to 96 mV at 1 pF.
   Attempt 2, ready moved to 39 us at tt (the ready ramp's MIM from 35 to
   43 um square): -6.1 mV at tt, -15.9 mV at ss and -2.8 mV at ff at 1 pF,
   -4.8 mV at ss at 5 pF.
   Attempt 3, with ready at 39 us, a transconductor of the loop's own nulls
   ``in`` against vcm_in in reset, so the second gate's lag no longer
   matters: within 0.9 mV at tt and 4.3 mV at ss, but 23 to 52 mV at ff,
   where the integrator's summing node sits at 0.65 V against 0.51 V at tt
   and the transconductor's mirror left 3.9 mV in the null.
   Attempt 4 (taken): the transconductor's mirror gate is driven by a small
   amplifier that holds the mirror's input drain at its output drain, which
   sits at the summing node, so the null no longer depends on that node's
   level. The null left at ready is -0.10 to 0.33 mV over the 36 cases, and
   in_gate 20 us after ready is within 1.4, 4.0 and 0.6 mV at tt, ss and ff
   (schematic runs of ``dcwake``; the sign-off figures are in section 5.2
   of the datasheet).
   Each mV of offset left in the reset null still moves ``in`` by about
   13 mV at 1 pF, so under mismatch the acquisition holds only with a null
   offset well under 0.3 mV, which a trimmed or auto-zeroed null would give.
   Moving ready later also costs wake-up time, most at the crossing with
   resistors and MIM high, where ready already came 44 us after pd. A stiffer
   vcm_in (a string of four times the current) settles within 0.02 mV by
   25 us in a schematic run and would let ready return to 26 us, but it moved
   vcm_in by -30 mV at ff and +7 mV at ss against today's levels, so it was
   not taken without a retrim of the level string.

10.2 Setting change with the chop running
   The bandwidth bench first switched the reference on after the change
   to 00, with no reading present at the change, and read a shift of 0.004%.
   The wake-up bench at 10 pF then showed V_I falling by 1 mV (0.6% of
   200 fF) where ``bwrun`` rose at tt. With the reference on across the
   change the bench reads -0.84% on V_I and +0.90% on V_R at tt, 0.14% at
   ss and -0.73% at ff, and -0.01% with the chop held. The integrator
   outputs carry a sawtooth at twice the chop frequency from the gain
   deficit of each chop edge, its size set by f*, and when the slope changes
   mid-period the sawtooth's mean moves by up to half its height times
   (1 - R_01/R_00). The loop takes it back with the 00 time constant. The
   bench now keeps the reference on across the change, and the rows hold
   the move within the wake-up rows' 1% band. Timing the change to the
   middle of a chop half-period would remove it.

10.3 Recovery under mismatch after the DC loop
   The clean-clone run at f5abb03 failed recovery_1mhz_mismatch (2.96% and
   -2.04% in samples 3 and 1) and real_part_1mhz_mismatch (2.54% in sample
   3), which read -0.41 to +0.13% before the DC loop. In sample 3 V_I rose to
   20 mV between ready and the zero reading and was still 2 mV off in it:
   the reset transconductor's random offset left a few nA unacquired, ``in``
   drifted tens of mV after ready, and the preamp's output moved with it
   while the run loop took it back. Its input pair was 40/0.35 um a side;
   at 160/1.4 um (16 times the area, a quarter of the offset) the five
   samples read -0.77 to +0.44% and -0.90 to +0.05% with the readings 40 us
   apart, and -1.10 to +0.68% with them 35 us apart and the zero reading
   5 us earlier, so the zero reading stays at 70 us.

10.4 Up-converter benches inside the later ready
   The same run read chop_gate_pumping -2.56 mV at tt, against 0.04 to
   0.17 mV before: the chop benches take their held window from 38 us, which
   the later ready (39 us at tt) now overlapped. The up-converter benches
   now release the blocks with a ready of their own at 27 us, as the bias
   block gave it before, and the row reads 0.09 mV at tt.

10.5 Sign-off time with the new rows
   The clean-clone ``.ci/run`` at f5abb03 took 41.2 minutes, of which the
   umbel rows took 2014 s and its four faults 284 s (some of its last
   minutes shared the machine with other runs). The whole-loop decks run
   27% slower per simulated microsecond than at 6451d3e: a run without the
   DC loop took 112 s against 126 s with it, and the rest is the integrator
   strings, decoders and the bias timer. Cutting the R_int strings and the
   DC loop's resistors to fewer, longer sections changed nothing (144 s
   against 145 s for three wake-up runs). The new rows add 6 recovery, 6
   wake-up, 3 bandwidth (230 us each, because ``bwrun`` comes 127 us after
   pd at ss) and 36 short runs. The recovery readings now stand 35 us apart
   and the wake-up and conductance decks keep one chop period of final
   value, which takes about a tenth off those benches. With the four-step
   ramp (10.8) the wake-up runs last 195 us, the conductance runs 245 us
   and the bandwidth runs 260 us, and ``wakeup_chop_phase`` adds twelve
   wake-up runs: the clean-clone ``.ci/run`` at 045eebc took 55.8 minutes,
   of which the umbel rows took 2895 s and its faults 340 s.

10.6 Overshoot at 1 pF after the DC loop
   loop_stability at tt and 1 pF reads 3.71% at 8b8ba96, against 0.40% at
   6451d3e (limit 5%): V_I rises to 171.1 mV about 15 us after ready and
   settles to 165.7 mV. At 5 and 10 pF it reads 0.56% and 0.03%. The fast
   setting is the same as before, and the run's other changes at 1 pF are
   the DC loop's release at ready and the later ready. The cause was not
   isolated. With the four-step ramp it reads 4.33% at tt (sign-off run at
   045eebc): V_I's peak 56 us after the release rose by 0.9 mV, although
   the ramp acts only after 120 us. Probes at tt 1 pF put 0.54 mV of it on
   chopclk's new devices and 0.36 mV on the integrator's taps and decoder.

10.7 Benches that gave no figure or the wrong window
   With its sense inputs crossed the DC loop rails, its loop gain never
   reaches 1 and the margin measure stopped the DC loop bench with an
   ngspice error, so the planted fault ended as an error. The bench now
   prints no margin for a loop that never crosses over and keeps its other
   figures, and the fault is aimed at ``dcloop_in_gate``, which read
   1101.9 mV at tt with the fault. The first bandwidth deck stepped the
   reference at 130 us, before ``bwrun`` rose at ss (127 us with the later
   ready); the measure refused the run, and the step now comes at 150 us.

10.8 Wake-up through the change from the fast start
   With its final value taken after the change to 00 and the reading judged
   as the vector V_R + j V_I, the wake-up at 5 pF read 117 to 122 us at tt
   (``wakeup`` bench at dcf96f0), against 57 us with the final value from 100
   to 110 us, which straddled ``bwrun``. In the fast setting the loop follows
   a ripple at the chop frequency: each chop edge leaves a step of about 3%
   of the reading on V_I whose sign follows the edge, and under mismatch the
   chopped V-to-I offset adds a square wave of up to 5%. A single change of
   R_int freezes that ripple, and the chop-period mean moved by up to 2% at
   tt, set by where in the chop period the change fell (probes with the
   change driven from a source, schematic integrators, 16 phases). The 00
   loop takes that back only after the change, 105 us after the release at
   tt.

   Attempt 1, the change on a chop edge, a few gates after the pin and
   ahead of the deficit: 0.31% at tt, 0.30 to 0.44% at ff and 0.10% at ss,
   but 0.4 to 2.8% in five mismatch samples at tt, where the chopped
   offset's square wave differs most between the settings at the edge.
   Attempt 2 (taken): four steps of equal conductance on four successive
   chop edges from the first rising edge after the timer, through taps of
   the R_int string. Steps on edges of opposite polarity cancel most of the
   ripple's effect. The same probes read 0.19 to 0.25% at tt and 0.12 to
   0.63% in samples 1, 4 and 5 (the worst three of attempt 1), and the
   ``wakeup`` bench reads 57 us at tt and 62 to 63 us at ss at all four
   releases of ``wakeup_chop_phase``. Five mismatch samples (seeds 1 to 5)
   of the same four decks at tt, run by hand with mismatch switched on,
   read 56 to 78 us, each settled before the ramp and kept in the band
   through it. The ramp ends 15 to 25 us after the bias block's timer, so
   the wake-up, conductance and bandwidth decks take their final values and
   the reference step later, and the wake-up deck runs for 195 us.

10.9 Datasheet statements without their conditions
   The datasheet gave the level loop a phase margin of at least 67 degrees
   from the level bench, which breaks the loop with one voltage source at
   the level amplifier's gate. Near 10 MHz that gate's impedance is not far
   above the 50 kOhm of the sense string that drives it, so the single
   injection overstates the margin. With double injection the loop is
   stable at every corner and ``level_pm`` fails at ff. It also said that
   the chop-period average adds about 5 us against an LO-period average,
   where the LO-period average carries the fast setting's chop ripple and
   fails the 1% band at tt. It left out that ``pd`` must be held high
   through a slow supply ramp, and that the outputs take no external load
   within ``integrator_pm``. The datasheet and README now state all four;
   the level bench still uses the single injection.

10.10 Loop at fs 85 C 1.62 V
   ``make crossed`` at 2edaa3d, its first run since the bandwidth settings
   and the DC loop, reads recovery -5.61%, real part 10.1% and the wake-up at
   10 pF 146 us at fs 85 C 1.62 V, where ddc2c0e read -0.18%, -0.62% and
   57 us. After ``ready`` both outputs drift to about -24 mV with the
   excitation off and are still moving at the zero reading, and the loop
   then settles with a time constant of 10.7 us at 10 pF in the fast
   setting, where about 5 us is expected. The recovery deck on the circuits
   of 5a33fe5, before the four-step ramp, reads -5.19% at that crossing
   (``signoff sim sweeps/crossed.toml recovery --corner fs_085C_1v62
   --schematic``). The cause was not isolated. Every other crossing meets
   its limits.
