===================
Umbel datasheet
===================

1. Description
==============

Umbel reads the admittance of an electrode pair at 0.5 to 10 MHz. The sense
electrode ``in`` is held at virtual ground by a lock-in loop: the preamp
amplifies the electrode error, two Gilbert cells down-convert it in I and Q,
two Miller integrators hold the result at DC, and two Gilbert cells
up-convert it again into the feedback node ``fbp``, which returns through
C_F = 200 fF to ``in``. The integrator outputs are the read-out. A
capacitance C_x driven by the excitation V_x reads as

   V_I = C_x V_x / (C_F G_up),

and a conductance G reads on V_R in the same way with G / (2 pi f) in place
of C_x. G_up is the up-converter gain, about 1 V peak at ``fbp`` per volt of
differential integrator output at the typical corner.

Every figure in this document is from the schematic netlists (transistor
level, kit devices with junction areas and wire-load estimates), run through
``signoff run signoff/umbel.toml`` unless another command is named. No block
is drawn yet, so no figure is from an extracted layout.

2. Pins
=======

The pins are those of ``circuits/umbel.spice``. They are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, 0 V and substrate
   * - in
     - analog
     - sense electrode, virtual ground at 0.50 V, 0.65 pF of gate load
   * - vx
     - analog
     - excitation of the on-chip reference, 0.2 V peak sine
   * - lo_i_p, lo_i_n
     - analog
     - LO in phase with vx, 300 mV differential peak, AC-coupled inside
   * - lo_q_p, lo_q_n
     - analog
     - LO lagging vx by 90 degrees, otherwise as lo_i
   * - ref_en
     - digital
     - 1 connects the 100 fF reference between vx and in
   * - pd
     - digital
     - 1 powers the macro down
   * - vi_p, vi_n
     - analog
     - imaginary part, differential DC around 0.9 V, positive for a capacitance
   * - vr_p, vr_n
     - analog
     - real part, differential DC around 0.9 V, positive for a conductance

The excitation electrode of the sample is driven by the system from a source
of its own, in phase with vx and of the same amplitude. For the reference
reading the system mutes that drive alone and keeps vx on, because the
reference capacitor hangs on vx. A sample left on during the reference
reading adds to it (section 5).

3. Operation
============

3.1 Readings and calibration
----------------------------

A measurement takes three readings R = V_R + j V_I, each averaged over whole
LO periods after the loop has settled: the zero reading R_0 with the
excitation off, the reference reading R_ref with ``ref_en`` high and the
electrode drive muted, and the sample reading R_x. The calibrated admittance
in units of the reference is

   X = (R_x - R_0) / (R_ref - R_0),

so that two reference units read X = 2. The zero reading removes offsets and
the reference reading removes gain and phase, both taken at the same corner.
There is no trim.

3.2 Power-down and wake-up
--------------------------

With ``pd`` high the bias core stops, every mirror gate is clamped to its off
rail by a standard-threshold device, and ``ready`` is low. When ``pd`` falls
the bias starts within 1 us, and ``ready`` rises about 26 us later (23 to
28 us over corners, from the startup bench). While ``ready`` is low the
integrators hold their outputs and their inputs shorted, and every AC-coupled
node is tied to its level through a resistance of 2 to 4 us, never through a
hard switch. The loop then settles from zero output.

4. Blocks
=========

Each block is one subcircuit in ``circuits/``. The following table gives the
figures of the block benches at the typical corner, from
``signoff sim signoff/umbel.toml BENCH --corner tt_027C_1v80`` with an ideal
10 uA bias fixture.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Figures at tt
   * - bias
     - constant-gm core of pfet_01v8_lvt, start-up, pd, ready, vcm_in and
       vcm_out
     - 0.13 mA, start 0.88 us, ready after 25.9 us, vcm_in 500 mV
   * - preamp
     - PMOS lvt pair with cascodes and res_high_po loads, 1.3 GOhm returns,
       9.1 pF on the second gate
     - A_pre 7.4, pole 133 MHz, 3.2 nV/rtHz at 1 MHz, 0.40 mA
   * - downconv
     - AC-coupled PMOS lvt Gilbert cell on the full LO
     - G_down 3.6, h3 -13%, h5 0.4%, 0.11 mA
   * - integrator
     - two-stage Miller op-amp with CMFB, R_int 500 kOhm, C_int 5 pF
     - A0 77 dB, phase margin 81 degrees, CM margin 64 degrees, 0.2 mA
   * - upconv
     - degenerated NMOS V-to-I folded into an NMOS quad with cascodes, LO
       attenuated to about 85 mV, PMOS DC sources
     - G_up 0.99, h3 2.5%, fbp lag 0.48 degree at 1 MHz
   * - feedback
     - 3.6 kOhm res_high_po loads, C_F and dummy of two MIM units each
     - fbp pole about 120 MHz with the up-converters
   * - refcap
     - one MIM unit switched between in and vcm_in
     - switch about 1 kOhm

5. Performance
==============

The following table gives the main figures over corners, from
``signoff run signoff/umbel.toml`` on the schematic netlists. The complete
list of rows, with the design review's own rows, is in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 27 C 1.80 V
     - ss 0 C 1.62 V
     - ff 85 C 1.98 V
   * - 200 fF at 1 MHz behind 5 pF, calibrated error
     - within 2%
     - 0.55%
     - 1.47%
     - 0.01%
   * - same, five mismatch samples at tt
     - within 2%
     - 0.66% to 1.36%
     -
     -
   * - real part of 200 fF over its imaginary part
     - within 2%
     - -0.70%
     - -0.87%
     - -0.39%
   * - feedback swing at 200 fF
     - 190 to 210 mV
     - 199.6 mV
     - 199.1 mV
     - 199.7 mV
   * - feedback swing at 250 fF
     - 237.5 to 262.5 mV
     - 249.4 mV
     - 246.4 mV
     - 252.2 mV
   * - wake-up to 1% at 5 pF
     - at most 100 us
     - 39 us
     - 41 us
     - 55 us
   * - supply power while measuring
     - at most 14 mW
     - 5.57 mW
     - 3.73 mW
     - 8.91 mW
   * - supply current in power-down
     - at most 5 uA at ff
     -
     -
     - 0.66 uA

The loop time constant after wake-up is about 2.6 us at tt and ss and
6.5 us at ff (from the wake-up bench at 5 pF, resolved to one LO period),
so f* is about 60 kHz at tt and 24 kHz at ff. The loop gain factor K falls
by about 2.5 from ss to ff, because A_pre, G_down and G_up all fall with
temperature, and R_int C_int was chosen so that the slowest corner still
settles within the readings' windows and wakes within 100 us at 10 pF.

A reading in the same calibration also holds for a conductance: 800 kOhm in
series with 200 fF reads V_R over V_I of 0.992 at tt against 1.005 from its
values, and both outputs settle within 57 us at every corner.

6. Open items of this revision
==============================

The items below are not met or not built, and stand in ``signoff/pending``.

* The up-converter keeps +32 mV of saturation margin at tt with +-300 fF
  of input but misses by 15 mV at ff. fbp follows vdd through its load, so
  the NMOS cascodes at ss and the PMOS DC sources at ff share a window that
  is about 15 mV too narrow.
* The calibrated error grows from 0.55% at tt to 1.47% at ss, because the
  degenerated V-to-I of the up-converter bends by about 1.5% per doubling
  of the feedback on the 8 uA bias unit of the slow corner. The same curve
  puts the reference added to 200 fF at 1.553 times 200 fF alone at ss.
* The preamp gain on its block bench spans 5.8 (ff) to 8.6 (ss) against a
  plan of 6 to 8.
* The down-converter offset is about 9 mV at 3 sigma (16 samples of its
  block bench) against a plan of 5 mV. It is removed with the zero reading
  and uses less than 10% of the range.
* No block is drawn, and the model of errors and noise is not built, so
  the 10 MHz, phase margin, resolution and agreement rows are not measured.

