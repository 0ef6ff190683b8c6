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
       attenuated to about 90 mV, PMOS DC sources
     - G_up 0.99, h3 2.5%, fbp lag 0.48 degree at 1 MHz
   * - feedback
     - 3.6 kOhm res_high_po loads, C_F and dummy of two MIM units each
     - fbp pole about 120 MHz with the up-converters
   * - refcap
     - one MIM unit switched between in and vcm_in
     - switch about 1 kOhm

RESULTS_SECTION
