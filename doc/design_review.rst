=====================
Umbel design review
=====================

1. Findings
===========

The plan was broken by concrete cases before any circuit was drawn. Each
finding below is kept with its failing case, its severity, the fix that was
taken and the run that covers it. Rows named in the last column are rows of
``signoff/umbel.toml``; benches are decks under ``benches/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An up-converter stacked under its quad leaves the V-to-I stage with
       25 to 35 mV of V_DS at the quad gate levels the feedback node allows,
       so its sink loses half its current.
     - blocking
     - Folded up-converter: a degenerated NMOS V-to-I whose currents are
       mirrored into an NMOS quad with its own cascodes, and G_up raised to
       about 1 so that the V-to-I swing halves.
     - row ``upconv_margin`` (bench ``upconv``, smallest margin at +-300 fF);
       rows ``full_scale_swing`` and ``no_foldback``
   * - DR2
     - A hard reset switch on an LO coupling node stores the instantaneous LO
       and keeps it for seconds, so gain drops and wake-up stretches for most
       release phases.
     - blocking
     - Every AC-coupled node is tied to its level through a resistance with
       a time constant of 2 to 4 us while ready is low.
     - bench ``wakeup`` with ``lo_phase`` at 0, 90 and 45 degrees
   * - DR3
     - Drain leakage at ff 85 C into a very high pseudo-resistance moves in
       and the second gate apart by tens of mV, which saturates the preamp.
     - blocking
     - Biased MOS returns of about 1 GOhm from a replica, and a dummy
       diffusion on the second gate that matches the leakage on in.
     - row ``in_gate_match`` (bench ``preamp``)
   * - DR4
     - Both quads switching hard on 300 mV put the feedback fundamental 4 to
       6% low, below the function row.
     - major
     - The up-converter multiplies an LO attenuated on chip to about
       85 mV, so its h3 stays under 3%.
     - row ``upconv_h3``; bench ``downconv`` prints h3 and h5; row
       ``function``
   * - DR5
     - The preamp's second gate follows in through C_gs when it has no AC
       ground, and the gain falls by a third.
     - major
     - The second gate is decoupled to vss by at least 5 pF of MIM.
     - row ``preamp_gain`` (bench ``preamp``)
   * - DR6
     - Shorting each integrating capacitor in reset puts the op-amp inputs at
       0.9 V, where the PMOS pair is cut off at ss 0 C 1.62 V.
     - major
     - In reset the outputs are shorted together and the inputs together,
       and most of R_int is bypassed so the common mode settles in 1 us.
     - row ``wakeup``; bench ``integrator`` prints the state after release
   * - DR7
     - A DC step at in after reset or a reference edge lasts for the return's
       time constant and turns into ripple on V_I.
     - major
     - AC coupling between the preamp and the down-converters, tied while
       ready is low.
     - row ``loop_stability`` at 1 pF; bench ``refsample``
   * - DR8
     - A standard-threshold constant-gm core at ss 0 C 1.62 V regulates only
       late in a 10 us supply ramp.
     - major
     - Core of pfet_01v8_lvt with standard-threshold head switches for pd.
     - rows ``bias_startup_ramp`` and ``bias_ramp_1us``
   * - DR9
     - Switching the reference on with 200 fF still present asks for 300 fF
       of feedback, past the planned per-side swing.
     - major
     - The reference reading is taken with the electrode drive muted (a
       system rule in the datasheet), and the loop is kept linear to 300 fF.
     - bench ``refsample``; row ``upconv_margin``
   * - DR10
     - The resolution budget had no term for the down-converter quads' 1/f
       noise and no lower band edge.
     - major
     - Band of 0.1 to 50 Hz, quads of at least 70 um^2, and the quad term
       in the model.
     - row ``resolution`` (model): the quad line is 3.45, 3.45 and 4.37 aF
       at tt, ss and ff; the row itself is unmet because of the up-converter's
       current sources (doc/failures.rst 8.2 to 8.5)
   * - DR11
     - The down-converter gain of 5 needs more g_m/I_D than its pair reaches.
     - minor
     - R_int C_int is sized from the simulated loop gain.
     - rows ``phase_margin`` and ``model_agreement`` (model): K from the
       block runs is 0.63 to 1.30 and f* 49 to 67 kHz at 5 pF, the phase
       margin at least 74.2 degrees and the agreement within 0.12%
   * - DR12
     - A 100 MHz feedback pole puts the real part over its target at ss, and
       clamped-off low-threshold devices leak the power-down budget away.
     - minor
     - Feedback pole kept above 120 MHz, and no low-threshold device is the
       off switch of a current path.
     - rows ``real_part_1mhz`` and ``powerdown_current``

2. Second review
================

A second reading of the plan against the specification gave four more cases.
Each was checked against the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - Every load of the locked benches is a pure capacitance, so a dead,
       stuck or inverted conductance channel passes every row.
     - major
     - A bench with 800 kOhm in series with 200 fF, which must read V_R over
       V_I near 1 and settle both outputs.
     - bench ``conductance``, rows ``conductance_ratio`` and
       ``conductance_wake``
   * - DR14
     - The up-converter quads carry their whole DC current through the
       feedback load, which leaves no headroom for 0.3 V of swing.
     - major
     - PMOS sources in each up-converter supply three quarters of the quad current, so
       the load carries mostly signal. Their drains count in the fbp pole.
     - row ``upconv_margin``; bench ``upconv`` prints the phase lag of fbp
   * - DR15
     - The reference reading needs the electrode muted, but the reference's
       top plate and the electrode share pin vx in the first drawing.
     - major
     - The electrode drive is a source of its own, separate from vx, and it
       alone is muted for the reference reading (pin table of the
       datasheet).
     - bench ``recovery`` drives the test capacitance from its own source
   * - DR16
     - With 10 pF on in, a 4 us tie at 5 pF leaves in 170 mV low when ready
       rises, which halves the preamp gain for milliseconds.
     - major
     - The tie on in is sized for at most 4 us at 10 pF, and ready rises
       about 25 us after pd falls, seven time constants after the levels.
     - row ``wakeup_10p``
   * - DR17
     - The fbp level was the quads' current less the PMOS sources' current
       through 3.6 kOhm, open loop. At sf 27 C 1.62 V, sf 0 C 1.80 V and
       sf 85 C 1.98 V fbp and fbn sat at the supply and the loop was dead
       (recovery -49.9%), and at ss 0 C 1.98 V the error was +12.5%.
     - blocking
     - A level loop in the feedback block holds the fbp/fbn midpoint at
       0.63 vdd through the sources' common gate (section 2).
     - rows ``upconv_margin``, ``upconv_margin_hot``, ``level_pm``,
       ``level_gm``, ``recovery_high_supply``,
       ``recovery_hot_low_supply``; ``make crossed``
   * - DR18
     - The block benches ran on ideal 10 uA bias currents, so the
       constant-gm current's spread never reached upconv_margin or
       preamp_gain.
     - major
     - Every block bench takes its bias from the bias block with pd low.
       This showed the preamp leaving saturation at ff 85 C (gain 4.3),
       mended by raising vcm_in from 0.50 to 0.70 V.
     - benches ``preamp``, ``downconv``, ``integrator``, ``upconv``,
       ``level``; row ``preamp_gain``
   * - DR19
     - The V-to-I bent by about 1.5% between 0.1 and 0.2 V of feedback at
       ss, and matched pairs such as the V-to-I tails and the bias core's
       8:1 device were m= copies with one mismatch draw.
     - major
     - The V-to-I runs at three times the quad current and hands the
       surplus to a sink before the x10 mirror. Matched devices are
       separate instances or single multi-finger devices.
     - rows ``recovery_1mhz``, ``recovery_1mhz_mismatch``,
       ``ref_with_sample``; ``make mismatch``
   * - DR20
     - Wake-up at 10 pF took 90 us at ff 85 C 1.98 V with the passives
       high.
     - minor
     - Kept in view while the loop bandwidth is set, and measured over the
       crossings.
     - row ``wakeup_10p``; ``make crossed``
   * - DR21
     - The calibrated reading is C_x over the reference unit, and the MIM
       moves by -13% and +15% between its corners, so a 200 fF electrode
       reads 175 or 231 fF in absolute terms.
     - minor
     - The datasheet states it. Absolute accuracy needs an external
       standard at system level.
     - datasheet section 4
   * - DR22
     - ad, as, pd and ps were pasted, 20.6 um on a pair whose drain
       perimeter is of the order of 1,000 um.
     - minor
     - Every block computes them from its finger geometry with four
       functions inside the subcircuit.
     - extraction of the preamp and bias; every bench
   * - DR23
     - The extracted run at ff 85 C 1.98 V read the 200 fF sample 0.69%
       lower after the reference was released than before. The
       up-converter's reset ties let go of the quad gates at whatever
       phase the LO has at that instant. The ties held each gate with a
       time constant of 1 to 2 us, little more than the 1 MHz LO period,
       so the gate kept the LO's high-pass error as a DC offset: gp and gn
       sat 16 to 42 mV apart after ready, and the gigaohm returns, sized
       for the LO path's lead, take milliseconds to remove it. The
       readings drifted by up to 0.02 mV/us over the first few hundred
       microseconds.
     - major
     - Mended in part. The attenuator's units are now 2.5 times larger at
       the same ratio, so the same ties hold each gate for about 5 us:
       the gates sit 19 mV apart at ff 85 C 1.98 V, 6 to 10 mV at tt and
       1 mV at ss, and ref_release reads -0.10% at ff. Larger units would
       leave the gates unset at ss when ready rises. A tie whose strength
       does not follow the corner (a poly resistor in series with the
       switch) is the next step.
     - row ``ref_release``; doc/failures.rst 6.7

3. Level loop
=============

The up-converters' PMOS sources share one gate, srcgate, driven by a
degenerated NMOS pair with a low-threshold mirror load in the feedback
block. The pair compares the midpoint of fbp and fbn, taken through two
100 kOhm resistors, with 0.63 vdd from a resistor string. The target
follows vdd at that ratio because the window between the NMOS cascodes
and the PMOS sources is fixed at its bottom and follows vdd at its top.
Power-down opens the string and pulls srcgate to vdd.

Before it was built in, a frozen copy of the loop was checked against the
specification at the worst crossings, apart from its design, with concrete
cases meant to break it. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LL1
     - At sf 27 C 1.62 V and sf 0 C 1.80 V the quad gates stayed near 0.4 V
       after pd release, because the lvt pfet reset ties have only 0.78 V
       of V_SG there. The tails carried 6 to 17 uA and the loop was dead.
     - blocking
     - An nfet_01v8 tie on readyb beside each pfet tie.
     - bench ``upconv`` now releases pd at 1 us; ``make crossed``
   * - LL2
     - With 100 kOhm of degeneration the amplifier's input offset had a
       sigma of 35 mV, more than the window at fs 85 C 1.62 V.
     - blocking
     - 30 kOhm of degeneration, long input, tail and mirror devices, and
       8 pF on srcgate for the bandwidth.
     - ``make mismatch`` (fbp/fbn midpoint and margin over 30 samples)
   * - LL3
     - The lvt input pair left saturation at 1.62 V, which cut the loop
       gain to 17 dB at sf 0 C.
     - major
     - A standard-threshold pair and a low-threshold mirror.
     - row ``upconv_margin``, which now includes the amplifier's devices
   * - LL4
     - The margin figure took its minimum over the whole run, before
       ready, so it reported a start-up artefact.
     - minor
     - Margins and gains are taken from 38 us, after ready, and the bench
       names the worst device.
     - bench ``upconv``
   * - LL5
     - The loop's crossover was 5.5 to 18 MHz, not near 5 MHz as stated,
       and its gain margin was not checked.
     - minor
     - Crossover 7 to 11 MHz after the changes, and a gain-margin row.
     - rows ``level_pm`` and ``level_gm``
   * - LL6
     - The target string's off switch was a low-threshold device, against
       the plan's rule for devices that are off in power-down.
     - minor
     - Standard threshold.
     - row ``powerdown_current``
   * - LL7
     - Mismatch lets the loop move the fbp fundamental by up to 0.8% and
       0.35 degree at 10 MHz.
     - minor
     - None needed: the shift is linear and the reference reading removes
       it.
     - rows ``recovery_1mhz_mismatch`` and ``recovery_10mhz``

Checked without a failing case: no stable wrong state with srcgate forced
from 0 to 1.6 V at eight corners, LO at balance or at a peak and 1 or 10 pF
of input capacitance move the phase margin by under 0.5 degree, and the fbp
pole is unchanged by the loop.

4. Chopped up-converters
========================

The up-converters are chopped to move their V-to-I's 1/f noise and offset
away from DC. CHa swaps the V-to-I's inputs and CHb swaps the LO pins'
connection to the attenuator's input capacitors, both from the pin
``chop`` through the block ``chopclk``. The plan for this was read against
the specification and the circuits as built, and two findings were fixed
before the circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - With chop at f_mod/N every edge falls at one phase of 2 f_mod. The
       gain deficit that each edge leaves in the fbp envelope then has a
       line at 2 f_mod that mixes onto the fundamental. At 200 kHz and an
       unlucky phase it adds 2.8% in quadrature, and real_part_1mhz reads
       -3.3% at tt, which the zero reading does not remove.
     - major
     - Chop near 100 kHz with 50% duty, its edges placed so that the
       deficit is centred on a zero crossing of lo_i, where the term is a
       gain for both up-converters. The datasheet states the phase and its
       tolerance, 20 ns +- 20 ns before the zero crossing. The x10 mirror
       of the V-to-I is at l = 1, which makes the deficit six times smaller
       (doc/failures.rst 9.1 and 9.3).
     - rows ``real_part_1mhz`` (chop running at the stated phase) and
       ``real_part_chop_shift`` (edges 20 ns early and late), at every
       corner; row ``conductance_ratio``, which carries the Q
       up-converter's share of the deficit
   * - DR25
     - CHb at the quad gates moves the gate capacitance's charge from gp
       to gn at each edge. With the edges at one LO phase this pumps
       gp - gn to the LO's value at the edge, and at an edge on an LO peak
       G_up falls to 0.52 to 0.58 and fbp and fbn move 0.26 V per side at
       200 fF.
     - blocking
     - CHb only swaps the LO pins' connection to the attenuator's input
       capacitors, where both sides of every switch are driven. Its
       switches count against the LO path's 0.1 degree at 1 MHz.
     - bench ``chopgain`` with the edges on an lo_i peak: rows
       ``chop_gate_pumping`` and ``chop_gain_peak``; row
       ``upconv_margin_chop``; row ``lo_path_lead``
   * - DR26
     - In the 20 kHz setting f* falls 3.4 to 3.8 times, so wakeup_10p would
       take 112 to 123 us at ff and up to 190 us at the worst crossing.
     - major
     - Every wake-up starts in the fast setting 01. A timer in the bias
       block runs out a fixed delay after ``ready`` (64 us at tt, a V_GS
       over R charging MIM to a V_GS), and only then does the selected
       setting take over.
     - rows ``wakeup``, ``loop_stability``, ``wakeup_10p``,
       ``wakeup_lo_phase`` and ``conductance_wake`` in 00 at every corner;
       row ``fast_start_delay`` (bench ``startup``); rows
       ``loop_bandwidth``, ``setting_change_vi`` and ``setting_change_vr``
       (bench ``bandwidth``); ``make crossed`` at 10 pF
   * - DR27
     - The DC loop integrates into R_dc and the node capacitance, so no pole
       decays faster than 1/(2 R_dc C_node), 64 us at 5 MOhm and 5 pF.
       Released at ``ready`` with 100 nA flowing, ``in`` would move 0.25 to
       0.36 V and still be 0.2 V off 100 us after ``pd`` falls.
     - major
     - The loop acquires the current in reset, nulling the drop across the
       tie of ``in`` at a high gain, and changes to its run input at
       ``ready`` without disturbing its integrator. ``ready`` comes 42 us
       after ``pd`` falls at tt (extracted), once vcm_in and the second gate have
       settled.
     - bench ``dcwake``: row ``dc_current_in_gate`` (+-10 nA and +-100 nA
       at 1, 5 and 10 pF); rows ``recovery_dc_current`` and
       ``wakeup_dc_current``; bench ``dcloop``: rows ``dcloop_pm``,
       ``dcloop_in_gate``, ``dc_current_range_pos`` and
       ``dc_current_range_neg``
   * - DR28
     - R_dc of 5 MOhm is a 5 mm strip whose near end is at the virtual
       ground. At 1 MHz it is a distributed line and its noise current is
       sqrt(4kT Re Y_in), not the lumped 57 fA/rtHz of the budget.
     - minor
     - The block budget is 110 fA/rtHz at 1 MHz and 85 C as drawn. R_dc is
       drawn as twenty sections, and the model's dcloop line comes from
       .noise of those sections, with R_dc's share taken out of the
       preamp's line.
     - model bench: ``dcloop_noise_0p5mhz_fa``, ``dcloop_noise_1mhz_fa``,
       ``dcloop_noise_10mhz_fa`` and ``noise_dcloop_af`` in the row
       ``resolution``
   * - DR29
     - A single R_int change freezes the fast setting's chop ripple. The
       outputs moved 2% (2.8% under mismatch) 105 us after pd at tt, and
       wake-up took 122 us.
     - major
     - Four equal-conductance steps on successive chop edges.
     - rows ``wakeup_chop_phase`` and ``ramp_steps``

Checked without a failing case: aliasing of a 50% duty chop at f_mod/N,
the chopped residual of the up-converter line (about 0.7 aF at 100 kHz),
and the load of CHa on the integrator outputs. The mean of gp - gn
with the chop held already carries the residue of DR23 (6 mV at tt), so
``chop_gate_pumping`` is the chopped mean less the held one.
