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
     - row ``resolution`` (model, not built yet)
   * - DR11
     - The down-converter gain of 5 needs more g_m/I_D than its pair reaches.
     - minor
     - R_int C_int is sized from the simulated loop gain.
     - rows ``phase_margin`` and ``model_agreement`` (model, not built yet)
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
