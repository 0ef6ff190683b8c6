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

The preamp and the bias block are drawn (section 8). Every whole-loop figure
in this document is simulated on their netlists as extracted by Magic
(capacitance only), with each device's parallel fingers merged into one
multi-finger device by ``layout/merge.py`` and every capacitance kept. The
other blocks are schematics carrying junction areas and wire-load estimates.
Block-bench figures of the preamp and bias are extracted as well. Unless
another command is named, figures come from ``signoff run
signoff/umbel.toml`` at revision 045eebc, with the chop running.

The signal path is drawn below.

::

   vx ─────────── refcap 100 fF ──┐ (ref_en)
   electrode drive ── sample ─────┤
                                  ▼
   in ──●──► preamp ══╤══► downconv I ─► integrator I ─► vi_p/vi_n ─► upconv I ─┐
        ▲    (A_pre)  │     (lo_i)                                    (lo_i/3.7)│
        │             └══► downconv Q ─► integrator Q ─► vr_p/vr_n ─► upconv Q ─┤
        │                   (lo_q)                                    (lo_q/3.7)▼
        └──────── C_F 200 fF ◄──── fbp ◄──── feedback (res_high_po load) ◄─────┘
                                   fbn ───► dummy 200 fF ─► vss
                        level loop: fbp/fbn midpoint ─► srcgate of both upconvs
   in ◄── R_dc 5 MOhm ◄── dcloop ◄── pre_p - pre_n at DC (in - vcm_in while ready is low)
   chop ─► chopclk ─► CHa (V-to-I inputs) and CHb (LO to attenuator) of both upconvs
   chop ─► chopclk ─► four-step ramp from the fast string to the selected one, after the timer
   bw1, bw0 ─► R_int string of both integrators, fast string until the ramp
   bias: constant-gm reference, start-up, pd, ready, fast-start timer, levels for every block

The macro holds no logic beyond the transistor-level gates and latches of
``pd``, ``ref_en``, ``ready``, the fast-start timer, the bandwidth decoders
and ``chopclk``. It therefore has no synthesised netlist, no OpenROAD flow
and no logic fault.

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
     - sense electrode, virtual ground at 0.70 V, DC current up to 100 nA
       of either sign (section 4.6)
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
     - 1 powers the macro down; held at 1 until the supply has settled
       (section 4.3)
   * - chop
     - digital
     - chopper clock of the up-converters, f_mod/N with N an integer, 50%
       duty, near 100 kHz, its edges 20 ns +- 20 ns before a zero crossing of lo_i
       (section 4.4); held at either level, the up-converters run unchopped
   * - bw1, bw0
     - digital, static
     - loop bandwidth setting: 00 the specification's 20 kHz at 5 pF, 01
       fast, 10 and 11 narrow (section 4.5)
   * - vi_p, vi_n
     - analog
     - imaginary part, differential DC around 0.9 V, positive for a
       capacitance; no external load (see below)
   * - vr_p, vr_n
     - analog
     - real part, differential DC around 0.9 V, positive for a conductance;
       no external load (see below)

The excitation electrode of the sample is driven by the system from a source
of its own, in phase with vx and of the same amplitude. For the reference
reading the system mutes that drive alone and keeps vx on, because the
reference capacitor hangs on vx.

The outputs drive the up-converters alone. A few pF of external load fails
``integrator_pm``, so an ADC must sample them through a buffer.

3. Operating conditions
=======================

The macro is specified over the following ranges. The locked corners of the
sign-off are tt 27 C 1.80 V, ss 0 C 1.62 V with resistors and MIM high, and
ff 85 C 1.98 V with them low. The crossings of process, supply, temperature
and passives are run by ``make crossed`` (section 7).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply
     - 1.62 V to 1.98 V
   * - temperature
     - 0 C to 85 C
   * - process
     - tt, ss, ff, sf, fs, resistors and MIM low or high
   * - input capacitance on in
     - 1 pF to 10 pF
   * - excitation
     - 0.5 MHz to 10 MHz, 0.2 V peak

4. Operation
============

4.1 Readings and calibration
----------------------------

A measurement takes three readings R = V_R + j V_I, each averaged over whole
chop periods after the loop has settled: the zero reading R_0 with the
excitation off, the reference reading R_ref with ``ref_en`` high and the
electrode drive muted, and the sample reading R_x. The calibrated admittance
in units of the reference is

   X = (R_x - R_0) / (R_ref - R_0),

so that two reference units read X = 2. The zero reading removes offsets and
the reference reading removes gain and phase, both taken at the same corner.
There is no trim. The recovery bench takes the readings in the following
order, and a system should do the same.

1. Release ``pd`` and wait for ``ready`` and the loop to settle (70 us from
   the release at 5 pF).
2. With the excitation off, average V_R and V_I over one or more whole chop
   periods (10 us at 1 MHz and N = 10): R_0.
3. Raise ``ref_en`` and switch vx on with the electrode drive muted, wait
   40 us and average again: R_ref.
4. Lower ``ref_en``, switch the electrode drive on, wait 40 us and average
   again: R_x.
5. Compute X. Its real part is the capacitance in units of the reference's
   100 fF, and its imaginary part is -G / (2 pi f C_ref) for a conductance G.

The reading is relative to the reference unit, a 100 fF cap_mim_m3_1. The
MIM's absolute value moves by about -13% and +15% between the kit's cap
corners, so a 200 fF electrode reads between 175 and 231 fF in absolute
terms. Absolute accuracy needs an external standard at system level.

4.2 Up-converter level loop
---------------------------

Both up-converters drive the loads ``fbp`` and ``fbn`` with a quad current
from which PMOS sources take most of the DC. The sources share one gate,
``srcgate``, driven by a level amplifier in the feedback block that holds
the midpoint of ``fbp`` and ``fbn`` at 0.63 vdd. The NMOS cascodes below
and the PMOS sources above then keep their saturation margin with 0.3 V of
swing at every corner. The level bench's single voltage injection at the
amplifier's input overstates the phase margin, because the sense string
drives that gate from 50 kOhm. With double injection the loop is stable at
every corner, and ``level_pm`` fails its 60 degrees at ff. The ``fbp`` pole
stays at 126 MHz or above.

4.3 Power-down and wake-up
--------------------------

With ``pd`` high the bias core stops, every mirror gate is clamped to its off
rail by a standard-threshold device, the level loop's target string is open
and ``srcgate`` is pulled to vdd, and ``ready`` is low. When ``pd`` falls the
bias starts within about 1 us, and ``ready`` rises 37 to 45 us (42 us at tt, extracted) later. While
``ready`` is low the integrators hold their outputs and their inputs shorted,
every AC-coupled node is tied to its level through a resistance, never
through a hard switch, and the DC loop acquires any DC current into ``in``
against the tie of ``in`` (section 4.6). The ready delay is long enough for
vcm_in and the preamp's second gate to settle, because the tie of ``in``
must carry no current when it opens. The loop then settles from zero
output in the fast bandwidth setting.

A second timer in the bias block runs out a fixed delay after ``ready`` and
is held in power-down. The delay is 64, 80 and 50 us at tt, ss and ff (row
``fast_start_delay``). Over the process, supply and temperature crossings
with typical passives it stays within 3% of tt on the schematic, because
both the charging current and the trip point follow a V_GS, and the
res_high_po and MIM corners, whose product sets it, move it by -24% to
+27%.

Until the timer runs out both integrators run in the fast setting 01.
``chopclk`` then moves them to the setting of ``bw1`` and ``bw0`` in four
steps, on the first rising edge of ``chop`` after the timer and the three
edges that follow (section 4.5), so that the fast start ends 15 to 25 us
after the timer with the chop at 100 kHz. With ``chop`` held at either
level there are no edges, and the four steps come together 17.7, 22.6 and
14.0 us after the timer at tt, ss and ff (row ``ramp_held``, sign-off run
at 045eebc).

The wake-up rows run in the specification's setting 00 and pass through
the fast start, and their figures are given in section 5.1. They judge the
reading V_R + j V_I against its final value, which is taken after the end
of the fast start. The fast setting's f* after wake-up, from a fit to V_I's
settling in the wake-up bench, reads 86.3, 62.9 and 51.7 kHz at 5 pF at tt,
ss and ff (sign-off run at 045eebc). The outputs are averaged over a
sliding chop period, as every reading is (section 4.1). Averaged over an LO
period alone they carry the fast setting's ripple at the chop frequency
(section 4.5), and at tt they fail the 1% band at 100 us.

Hold ``pd`` high until the supply has settled within its range, then
release it. With ``pd`` low through a slow supply ramp the macro was seen
to stay off its operating point.

4.4 Chopper
-----------

The up-converters sit in the feedback path behind the integrators, so their
input-referred noise reaches the reading one to one. Their V-to-I stages are
therefore chopped. CHa swaps the integrator outputs at the V-to-I's inputs,
and CHb swaps the LO pins' connection to the attenuator's input capacitors.
The signal passes both swaps and is unchanged, while the V-to-I's offset
and 1/f noise pass CHb alone and leave ``fbp`` at f_mod +- k f_ch for odd k.
The down-converter returns them at k f_ch, and every reading averages over
whole chop periods, so they leave the 50 Hz band. CHb never sits at the quad
gates, whose capacitance would carry charge from one gate to the other at
each edge (DR25).

``chopclk`` buffers the pin ``chop`` into break-before-make phases for both
up-converters and delays CHb's edges behind CHa's by the V-to-I's own delay.
In power-down the clock is stopped inside ``chopclk`` and every node is
static. The pin must meet the following conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - frequency
     - f_ch = f_mod / N, N an integer, f_ch near 100 kHz (N = 10 at 1 MHz)
   * - duty cycle
     - 50%, from a synchronous division of the LO
   * - phase
     - every edge 20 ns +- 20 ns before a zero crossing of lo_i
   * - held
     - at either level the up-converters run unchopped

Each edge leaves a short gain deficit in the ``fbp`` envelope, and because
every edge falls at one phase of the LO the deficit acts on the
fundamental. With the edges at the stated phase the deficit falls where the
I up-converter's output crosses zero, so it is a small gain loss of the Q
up-converter and no rotation, and calibration removes it. The phase, the
held levels, the suppression of the up-converted offset and the quad gates
with the edges on an LO peak are held by the rows ``recovery_chop_held``,
``recovery_chop_held_high``, ``real_part_chop_shift``,
``chop_suppression``, ``chop_gate_pumping``, ``chop_gain_peak`` and
``upconv_margin_chop`` of section 5.2. Every other row of section 5 is
taken with the chop running at the stated phase.

4.5 Bandwidth settings
----------------------

The loop bandwidth f* = K / (2 pi R_int C_int) is set by R_int, which is
three strings in each half of each integrator. The pins ``bw1`` and ``bw0``
select the string, and its own switch connects its end to the amplifier
input, where it carries no swing. The strings beyond the selected tap hang
from the virtual ground without a current, and one switch is always on. The
settings are given in the following table as f* at 1, 5 and 10 pF from the
loop model (sign-off run at 045eebc), each as the lowest and highest over tt, ss and ff
with tt in parentheses.

.. list-table::
   :header-rows: 1

   * - bw1 bw0
     - R_int
     - f* at 1 pF (kHz)
     - f* at 5 pF (kHz)
     - f* at 10 pF (kHz)
     - Use
   * - 00
     - 1.7 MOhm
     - 41 to 56 (56)
     - 14.2 to 19.4 (19.4)
     - 7.8 to 10.7 (10.7)
     - the specification's setting, in which the wake-up and stability rows run
   * - 01
     - 0.5 MOhm
     - 137 to 188 (188)
     - 47 to 65 (65)
     - 26 to 36 (36)
     - fast tracking of short transits, and every wake-up until the end of the fast start
   * - 10, 11
     - 6.7 MOhm
     - 10.3 to 14.1 (14.1)
     - 3.6 to 4.9 (4.9)
     - 2.0 to 2.7 (2.7)
     - narrow, for spectroscopy; 11 selects the same string, because a narrower one would double the strings' area

Changing the setting leaves the charge on C_int, so the outputs keep their
value and only their rate changes. With the chop running, however, the
outputs in the fast setting follow a ripple at the chop frequency. Each
chop edge leaves a step of a few percent of the reading whose sign follows
the edge, and the up-converters' chopped offsets add a square wave under
mismatch. A single change of R_int freezes that ripple, and the chop-period
mean of the outputs then moves by up to 2% of the reading at tt, and by
more under mismatch, set by where in the chop period the change falls.

The change from the fast start is therefore made in four steps of equal
conductance on four successive chop edges, through taps of the R_int string
at 0.61, 0.77 and 1.06 MOhm. Steps on edges of opposite polarity cancel
most of the ripple's effect. Each step is switched a few gate delays after
the edge of ``chop``, ahead of the deficit that the swap leaves, and in 10
and 11 the last step goes to the slow string. The rows
``setting_change_vi`` and ``setting_change_vr`` hold the move across the
four steps within the 1% band of the wake-up rows, and the row
``wakeup_chop_phase`` releases ``pd`` at four points of the chop period.

Every wake-up starts in the fast setting 01, and the selected setting takes
over only at the end of the ramp (section 4.3), so the wake-up at 10 pF
keeps the fast setting's time constant. The wake-up and stability rows run
in 00. The rows of static accuracy run in 01, because the integrator's DC
gain does not depend on the setting, and each deck says which setting it
uses. The row ``loop_bandwidth`` takes f* in 00 at 5 pF from the settling
of V_I after the reference is switched off (bench ``bandwidth``).

Resolution depends on the setting through R_int's own noise, which grows
with its value. The model gives 6.37, 7.09 and 6.84 aF at tt, ss and ff in 00, 6.08, 6.76 and 6.54 aF in 01, and 7.25, 8.09 and 7.77 aF in 10 (sign-off run at 045eebc).

4.6 DC input current
--------------------

The preamp returns ``in`` to vcm_in through about 1.3 GOhm, so a DC current
into ``in`` from a leaky electrode or the pad's protection would move it off
the preamp's second gate and saturate the preamp. The block ``dcloop``
removes that current. It integrates the preamp's output difference on a
Miller integrator of 40 pF and returns a current to ``in`` through R_dc,
5 MOhm of res_high_po drawn as twenty sections, from the integrator's
output. The loop's gain at the excitation is small, its far end is quiet
behind C_int, and it draws no current in power-down, where it leaves ``in``
on its tie.

Its loop integrates into R_dc and the capacitance on ``in``, so it cannot
settle faster than 1 / (2 R_dc C_in) after ``ready``. It therefore
acquires the current in reset. While ``ready`` is low, a transconductor of
its own drives the integrator to null the drop across the tie of ``in``,
so that the tie carries no current when it opens, and at ``ready`` the
integrator changes to its run input without a step. The acquisition is
sensitive to offset: each millivolt left across the tie at ``ready`` is
3.3 nA that the run loop must take back, and moves ``in`` by about 13 mV
at 1 pF 20 us later.

The macro works with the DC current into ``in`` given in the following
table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - DC current into in, either sign
     - up to 100 nA
   * - in against the second gate in run, at 100 nA
     - -0.01 to +0.04 mV (bench ``dcloop``, sign-off run at 045eebc)
   * - phase margin of the loop, 1 to 10 pF
     - 64.8 degrees or more (66.8, 70.5 and 64.8 at tt, ss and ff)

The system's electrode drive must keep the DC current within that range.
With a sample of DC conductance G between the excitation electrode and
``in``, the drive's DC level V_drive must satisfy
G |V_drive - 0.70 V| <= 100 nA, so a sample of 1 uS allows 0.1 V of
difference and a perfectly blocking electrode any level. Leakage of the
pad's protection at 85 C counts against the same 100 nA.

5. Electrical characteristics
=============================

5.1 Main figures
----------------

The following table gives every row of the specification with the figures
at the three locked corners, from ``signoff run signoff/umbel.toml`` at
revision 045eebc (the run of ``.ci/run`` on a clean clone) with the preamp
and bias extracted and the chop running. The tables of this section and of
the README are written by ``doc/tables.py`` from that run's folders. The
``_mismatch`` rows give the range over the run's five fixed-seed samples at
tt. The column 'Mismatch at tt' gives the range over the 30 samples of
``make mismatch`` at 2edaa3d, whose circuits are those of 045eebc, for the
rows whose bench it runs without a row condition (section 7). 'Netlist'
says whether a figure comes from the extracted preamp and bias, from
schematics, from both (the whole loop), or from the loop model.

.. tables.py locked

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt 27 C 1.80 V
     - ss 0 C 1.62 V
     - ff 85 C 1.98 V
     - Mismatch at tt
     - Netlist
     - Run
     - Status
   * - recovery_1mhz
     - -2 to 2 %
     - -0.063
     - -0.063
     - -0.680
     - -0.838 to 0.396 (30)
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - recovery_1mhz_mismatch
     - -2 to 2 %
     - -0.625 to 0.454
     -  
     -  
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - real_part_1mhz
     - -2 to 2 %
     - -0.205
     - -1.164
     - -0.589
     - -1.363 to 0.197 (30)
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - real_part_1mhz_mismatch
     - -2 to 2 %
     - -0.936 to -0.102
     -  
     -  
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - function_tt
     - -2 to 2 %
     - -0.063
     -  
     -  
     - -0.838 to 0.396 (30)
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - function
     - 190 to 210 mV
     - 199.0
     - 198.5
     - 199.2
     - 191.9 to 209.4 (30)
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - supply_power
     - at most 14 mW
     - 6.50
     -  
     -  
     - 6.27 to 6.94 (30)
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - full_scale_swing
     - 237.5 to 262.5 mV
     - 248.7
     - 245.9
     - 251.9
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - no_foldback
     - at least 1
     - 1.990
     - 2.015
     - 2.435
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - wakeup
     - at most 100 us
     - 57.0
     - 63.0
     - 58.0
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - loop_stability
     - at most 5 %
     - 0.12 to 4.33
     - 0.00 to 0.01
     - 0.00 to 0.06
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - integrator_pm
     - at least 60 deg
     - 80.7
     - 82.3
     - 77.7
     - 80.2 to 81.2 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - integrator_cm_pm
     - at least 45 deg
     - 66.3
     - 69.2
     - 62.2
     - 65.5 to 67.0 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - bias_startup
     - at most 10 us
     - 1.06
     - 1.20
     - 0.91
     -  
     - extracted
     - sign-off 045eebc
     - met
   * - bias_startup_ramp
     - at most 10 us
     - 7.33
     - 8.19
     - 6.63
     -  
     - extracted
     - sign-off 045eebc
     - met
   * - powerdown_current
     - at most 5 uA
     -  
     -  
     - 1.02
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - recovery_10mhz
     - -5 to 5 %
     - 0.05
     - 0.16
     - -0.59
     -  
     - model
     - sign-off 045eebc
     - met
   * - phase_margin
     - at least 45 deg
     - 75.9
     - 71.7
     - 78.5
     -  
     - model
     - sign-off 045eebc
     - met
   * - resolution
     - at most 10 aF
     - 6.37
     - 7.09
     - 6.84
     -  
     - model
     - sign-off 045eebc
     - met
   * - model_agreement
     - -1 to 1 %
     - 0.096
     - 0.218
     - 0.060
     -  
     - model
     - sign-off 045eebc
     - met
   * - recovery_20mhz
     - -5 to 5 %
     - 0.05
     - 0.17
     - -0.61
     -  
     - model
     - sign-off 045eebc
     - stretch, met
   * - resolution_3af
     - at most 3 aF
     - 6.368
     - 7.087
     - 6.841
     -  
     - model
     - sign-off 045eebc
     - stretch, missed

.. tables.py end

The figures of ``integrator_pm`` hold with no external load on the outputs
(section 2).

5.2 Rows of the design review
-----------------------------

The project's own rows, which hold the findings of the design review
(``doc/design_review.rst``), are listed in the following table from the same
run.

.. tables.py own

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt 27 C 1.80 V
     - ss 0 C 1.62 V
     - ff 85 C 1.98 V
     - Mismatch at tt
     - Netlist
     - Run
     - Status
   * - upconv_margin
     - at least 0 mV
     - 79.6
     - 59.8
     - 30.4
     - 52.8 to 84.0 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - upconv_margin_hot
     - at least 0 mV
     - 40.1
     - 50.5
     - 14.0
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - recovery_high_supply
     - -2 to 2 %
     - -0.077
     - 0.068
     - -0.680
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - recovery_hot_low_supply
     - -2 to 2 %
     - -0.366
     - -0.301
     - -0.731
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - level_pm
     - at least 60 deg
     - 70.4
     - 72.5
     - 68.1
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - level_gm
     - at least 6 dB
     - 11.75
     - 12.40
     - 11.13
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - fbp_pole
     - at least 120 MHz
     - 166.6
     - 125.9
     - 242.7
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - lo_path_lead
     - -0.1 to 0.1 deg
     - -0.0135
     - -0.0585
     - 0.0011
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - upconv_h3
     - at most 3 %
     - 3.149
     - 4.232
     - 1.704
     - 3.021 to 3.235 (30)
     - schematic
     - sign-off 045eebc
     - pending
   * - downconv_h3
     - -33 to 33 %
     - -12.8
     - -15.3
     - -8.4
     - -13.0 to -12.3 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - downconv_gain
     - 2.96 to 4.44
     - 3.70
     - 3.55
     - 3.68
     - 3.60 to 3.80 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - in_gate_match
     - -2 to 2 mV
     - 0.000
     - 0.000
     - 0.000
     -  
     - extracted
     - sign-off 045eebc
     - met
   * - preamp_gain
     - 6 to 8
     - 7.18
     - 6.67
     - 7.07
     -  
     - extracted
     - sign-off 045eebc
     - met
   * - bias_ramp_1us
     - at most 10 us
     - 1.71
     - 1.88
     - 1.45
     -  
     - extracted
     - sign-off 045eebc
     - met
   * - wakeup_10p
     - at most 100 us
     - 67.0
     - 72.0
     - 70.0
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - wakeup_lo_phase
     - at most 100 us
     - 62.0 to 64.0
     - 61.0
     - 57.0 to 58.0
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - wakeup_chop_phase
     - at most 100 us
     - 57.0
     - 62.0 to 63.0
     - 57.0
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - conductance_ratio
     - 0.85 to 1.15
     - 0.988
     - 1.142
     - 0.864
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - conductance_wake
     - at most 100 us
     - 58.0
     - 70.0
     - 56.0
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - ref_with_sample
     - 1.47 to 1.53
     - 1.497
     - 1.500
     - 1.475
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - ref_release
     - -0.5 to 0.5 %
     - -0.003
     - -0.005
     - 0.035
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - recovery_chop_held
     - -2 to 2 %
     - -0.058
     - -0.029
     - -0.625
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - recovery_chop_held_high
     - -2 to 2 %
     - -0.063
     -  
     -  
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - real_part_chop_shift
     - -2 to 2 %
     - -0.279 to -0.132
     - -1.297 to -1.015
     - -0.636 to -0.530
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - chop_suppression
     - at least 20 dB
     - 55.00 to 77.19
     -  
     -  
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - chop_gate_pumping
     - -2 to 2 mV
     - 0.150
     - 0.105
     - -0.145
     - 0.034 to 0.159 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - chop_gain_peak
     - 0.95 to 1.05
     - 0.994
     - 0.991
     - 0.995
     - 0.994 to 0.995 (30)
     - schematic
     - sign-off 045eebc
     - met
   * - upconv_margin_chop
     - at least 0 mV
     - 76.4
     - 59.1
     - 25.8
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - loop_bandwidth
     - 12 to 30 kHz
     - 20.71
     - 20.59
     - 15.42
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - setting_change_vi
     - -1 to 1 %
     - -0.044
     - -0.009
     - 0.124
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - setting_change_vr
     - -1 to 1 %
     - -0.122
     - 0.014
     - -0.103
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - fast_start_delay
     - 45 to 90 us
     - 63.8
     - 79.9
     - 49.6
     -  
     - extracted
     - sign-off 045eebc
     - met
   * - ramp_steps
     - 14.9 to 15.1 us
     - 15.00
     - 15.00
     - 15.00
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - ramp_step_gap
     - at most 20 ns
     - 0.09
     - 0.26
     - 0.02
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - ramp_step_lag
     - at most 20 ns
     - 1.75
     - 2.62
     - 1.30
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - ramp_held
     - at most 25 us
     - 17.66
     - 22.64
     - 14.00
     -  
     - schematic
     - sign-off 045eebc
     - met
   * - dcloop_pm
     - at least 60 deg
     - 66.8
     - 70.5
     - 64.8
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - dcloop_in_gate
     - -2 to 2 mV
     - 0.011
     - 0.010
     - 0.020
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - dc_current_range_pos
     - -5 to 5 mV
     - 0.03
     - 0.04
     - 0.04
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - dc_current_range_neg
     - -5 to 5 mV
     - 0.00
     - -0.01
     - 0.01
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - dc_current_in_gate
     - -5 to 5 mV
     - 0.00 to 0.43
     - 0.52 to 2.29
     - -0.11 to 0.13
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - recovery_dc_current
     - -2 to 2 %
     - -0.066 to -0.061
     - -0.087 to -0.062
     - -0.680
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met
   * - wakeup_dc_current
     - at most 100 us
     - 57.0
     - 63.0 to 64.0
     - 58.0
     -  
     - extracted and schematic
     - sign-off 045eebc
     - met

.. tables.py end

The level bench's single voltage injection overstates ``level_pm`` and
``level_gm`` (section 4.2), and with double injection ``level_pm`` fails at
ff.

5.3 Blocks
----------

Each block is one subcircuit in ``circuits/``. Its bench takes its bias from
the bias block with ``pd`` low. The following table gives the block figures
at the typical corner from the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Figures at tt
   * - bias
     - constant-gm core of pfet_01v8_lvt, start-up, pd, ready, fast-start
       timer, vcm_in and vcm_out
     - 0.13 mA, start 1.1 us, ready after 42 us, timer 64 us after ready,
       vcm_in 701 mV (extracted)
   * - preamp
     - PMOS lvt pair with cascodes and res_high_po loads, 1.3 GOhm returns,
       9.1 pF on the second gate
     - A_pre 7.18, pole 132 MHz, 3.4 nV/rtHz at 1 MHz, 0.41 mA (extracted)
   * - downconv
     - AC-coupled PMOS lvt Gilbert cell on the full LO
     - G_down 3.70, h3 -12.8%, h5 0.33%, 0.23 mA
   * - integrator
     - two-stage Miller op-amp with CMFB, C_int 5 pF, R_int 0.5, 1.7 or
       6.7 MOhm by ``bw1``, ``bw0`` and the steps of ``chopclk``, with taps
       at 0.61, 0.77 and 1.06 MOhm for the ramp, switched at the amplifier
       inputs
     - A0 77 dB, phase margin 81 degrees in each setting, CM margin 66
       degrees, 0.20 mA
   * - upconv
     - degenerated NMOS V-to-I at three times the quad current between the
       swaps CHa (its inputs) and CHb (the LO pins into the attenuator),
       folded through an x10 mirror into an NMOS quad with cascodes, LO
       attenuated to about 80 mV by MIM units that the reset ties hold for
       5 us, PMOS DC sources on the level loop
     - G_up 1.21, h3 3.2%, fbp lag 0.37 degree at 1 MHz, margin 80 mV at +-300 fF
   * - feedback
     - 3.6 kOhm res_high_po loads, C_F and dummy of two MIM units each, level
       loop
     - fbp/fbn midpoint 1118 mV, crossover 9.2 MHz, phase margin 70 degrees, fbp pole 167 MHz
   * - refcap
     - one MIM unit switched between in and vcm_in
     - switch about 1 kOhm
   * - dcloop
     - Miller integrator of 40 pF on a two-stage op-amp, fed from pre_p
       against the preamp's common mode in run and from a transconductor
       nulling the tie of ``in`` in reset; R_dc 5 MOhm in twenty sections
     - 11.6 uA, phase margin 85.7, 76.3 and 66.8 degrees at 1, 5 and 10 pF, R_dc noise 75 fA/rtHz at 1 MHz at ff 85 C
   * - chopclk
     - static CMOS: pd gate, break-before-make phases of CHa and CHb, CHb's
       delay from res_high_po and MIM, four step latches of the setting ramp
       set on alternate chop edges, and a missing-edge timer for a held pin
     - CHb 13 ns after CHa (``signoff sim`` of the chop bench at tt, circuits
       of db30420), ramp steps 1.75 ns after the pin's edge and 15.0 us from
       first to last (sign-off run at 045eebc), static in pd

6. Loop model
=============

6.1 Method
----------

The Python package ``model/`` rebuilds the loop from block runs at one
corner. Its bench, ``model`` in ``signoff/umbel.toml``, runs the decks of
``model/decks`` through the corner's header and netlist, so the preamp and
the bias block enter as extracted, and it runs the recovery deck on the whole
loop itself, with the chop running as in every whole-loop bench. From the
block runs it takes A_pre and beta from 100 kHz to 100 MHz with the preamp's
real load, the down-converters' gain and phase from 0.2 to 20 MHz and their
third and fifth harmonic response, the up-converter's fundamental at
``fbp`` over the integrator's whole swing and from 0.2 to 20 MHz, its
harmonics, its baseband response and its gain with the chop running, the
integrator's transfer from 10 mHz (its DC gain and R_int C_int) in each
bandwidth setting, the offsets, the reference path's admittance switched on
and off, and the ``.noise`` densities of every stage. The preamp's input
node carries R_dc of the DC loop as drawn, so beta includes its
capacitance.

The baseband state z = V_I - j V_R obeys dz/dt = k (D A_pre V_in + o), with
V_in = beta (I_x / (j 2 pi f C_F) + c g U z). The loop product

   K e^(j psi) = -D A_pre beta U c g

sets the baseband pole at -2 pi f* e^(j psi), with f* = K / (2 pi R_int C_int)
and c = 1 + sum over n of (d_n u_n)/(d_1 u_1) A_pre(nf)/A_pre(f) for the
harmonics of both switching functions. U is half the difference of the
fundamentals at +0.15 V and -0.15 V of input, so that the fundamental at
zero input does not count as gain. The integrator's transfer is taken from
its input pins, because D is already measured into R_int.

The chop runs at f_ch = f / nchop, with ``freq`` and ``nchop`` read from the
recovery bench, and each of its edges leaves a deficit in the envelope at
``fbp``. The factor g is measured on the I up-converter at 1 MHz, driven
through ``chopclk`` at the timing of ``benches/chop.inc``, as the swing
between +0.15 V and -0.15 V of input with the chop running over the same
swing with it held straight, each averaged over one chop period. The
deficit is centred on a zero crossing of lo_i, where it is a gain and no
rotation, and g is applied to the loop product.

The phase margin is taken at the crossover of each sideband of the open
loop, with the integrator's measured transfer and the up-converter's
baseband response. The latter comes from an AC run with the LO held at a
peak and carries the V-to-I's own poles. f* is the crossover of a loop whose only dynamics are the integrator's.
With the lag beyond 90 degrees at the crossover taken as a delay t, the
closed loop's dominant pole solves s + w_c e^(-s t) = 0 with w_c the
crossover, so s = W_0(-w_c t) / t with W_0 the principal branch of
Lambert's W. A step then decays at f_settle = -Re(s) / (2 pi), which lies
above f* for a small lag and goes negative for a loop with no margin. The
model prints f_settle for comparison with a settling time constant.

The three readings come from the steady state of the loop on the
up-converter's measured curve, with the settling that the recovery bench
allows, and the calibration is that of section 4.1. The model's agreement
is its calibrated capacitance at 1 MHz and 5 pF against the transistor
loop's at the same corner.

The loop is rebuilt in the settings 00, 01 and 10 (11 selects the same
string as 10). The accuracy figures and the agreement come from 01, in which
the whole-loop benches run, f* is printed for each setting, the phase
margin is the worst over the three, and the resolution is that of 00, the
specification's setting, with the totals of 01 and 10 printed beside it.

The resolution is the sum of the noise lines of section 6.3. R_dc's line
comes from ``.noise`` of its twenty sections with ``in`` at AC ground
(``model/decks/dcloop_noise.sp``). A current i_n at ``in`` stands for a
voltage i_n / (2 pi f C_tot) there, so its line is
i_n sqrt(2B) / (2 pi f V_x), with the down-converter's third and fifth
harmonics folding in i_n at 3f and 5f, and R_dc's share is taken out of the
preamp's line, whose run carries R_dc on its input node. The switching
cells' lines are estimates from ``.noise`` with the LO held at a peak (the
down-converter's pair, the up-converter's V-to-I) and at balance (the
down-converter's quads, whose 1/f noise moves the switching instants and
gives 2 I v_n / (pi A) at the output). ngspice has no periodic noise
analysis, so these lines, and the chopped line of the up-converter's
V-to-I, are estimates.

6.2 Figures at the corners
--------------------------

The following table gives the model's figures with the chop running, from
the model bench of ``signoff run signoff/umbel.toml`` at 045eebc, with the
preamp and the bias block extracted. The
rows recovery_10mhz, phase_margin, model_agreement and resolution are met
at every corner, and the stretch row resolution_3af is not.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 27 C 1.80 V
     - ss 0 C 1.62 V
     - ff 85 C 1.98 V
   * - K at 1 MHz, 5 pF
     - 1.031
     - 1.238
     - 0.603
   * - chop gain g at 1 MHz
     - 0.9998
     - 0.9995
     - 1.0000
   * - psi at 1 MHz and 10 MHz (deg)
     - 1.1, -12.6
     - 0.3, -15.3
     - 1.5, -10.7
   * - f* in 00 at 1, 5 and 10 pF (kHz)
     - 56.0, 19.4, 10.7
     - 53.8, 19.0, 10.5
     - 41.0, 14.2, 7.8
   * - f* in 01 at 1, 5 and 10 pF (kHz)
     - 187.8, 65.1, 35.8
     - 180.1, 63.6, 35.1
     - 137.3, 47.5, 26.1
   * - f* in 10 at 1, 5 and 10 pF (kHz)
     - 14.1, 4.9, 2.7
     - 13.5, 4.8, 2.6
     - 10.3, 3.6, 2.0
   * - f_settle in 01 at 1, 5 and 10 pF (kHz)
     - 188.8, 64.7, 35.5
     - 188.0, 64.6, 35.5
     - 135.4, 46.7, 25.6
   * - phase margin, worst over the settings, 1 to 10 pF and 0.5 to 10 MHz (deg)
     - 75.9
     - 71.7
     - 78.5
   * - calibrated error of 200 fF at 1, 10 and 20 MHz (%)
     - +0.032, +0.050, +0.051
     - +0.155, +0.164, +0.167
     - -0.621, -0.595, -0.615
   * - transistor loop at 1 MHz (%)
     - -0.063
     - -0.063
     - -0.680
   * - agreement (%)
     - +0.096
     - +0.218
     - +0.060
   * - R_dc noise at 0.5, 1 and 10 MHz (fA/rtHz)
     - 62, 71, 131
     - 59, 71, 128
     - 68, 75, 138
   * - resolution in 00 at 1 MHz, 5 pF, 0.1 to 50 Hz (aF)
     - 6.37
     - 7.09
     - 6.84

The worst phase margin falls at 10 MHz and 1 pF in the fast setting at
every corner, where the preamp's and up-converter's poles, the
down-converter's input path and the V-to-I's pole lag most; the slower
settings cross over lower and keep more margin. The calibrated error
changes little with frequency, because the loop gain at the excitation is
set by the integrators, and the model's error at 1 MHz follows the
transistors' within 0.22%. Most of the error at ff is the up-converter's
gain per volt rising between the reference and the test level
(doc/failures.rst 5.6), which the model carries through the measured
transfer curve. The chop's edges change K by 0.05% or less.

The row ``loop_bandwidth`` reads f* in 00 at 5 pF from a small step in the
settled loop as 20.7, 20.6 and 15.4 kHz at tt, ss and ff, against the
model's 19.4, 19.0 and 14.2 kHz. The wake-up bench's ``fstar_khz`` is
1/(2 pi tau) of V_I's settling after ``pd`` is released, in the fast start,
and reads 86.3, 62.9 and 51.7 kHz at 5 pF against the model's 65.1, 63.6
and 47.5 kHz in 01, from the same run. Its fit spans the first
microseconds after ``ready``, from zero output, where the DC loop also
settles what its acquisition left. The agreement stays open in
``signoff/pending``.

6.3 Noise lines
---------------

The following table gives the resolution line by line in aF, from the same
runs.

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - ss
     - ff
   * - preamp, white at the excitation
     - 1.15
     - 1.27
     - 1.09
   * - R_dc of the DC loop, from its twenty sections
     - 0.57
     - 0.56
     - 0.60
   * - down-converter pair, over A_pre
     - 0.49
     - 0.49
     - 0.59
   * - down-converter quads, 1/f through 2 I / (pi A)
     - 3.49
     - 3.49
     - 4.40
   * - integrator in 00, over A_pre G_down
     - 4.76
     - 5.45
     - 4.84
   * - up-converter input, chopped (estimate)
     - 1.41
     - 1.93
     - 0.87
   * - up-converter output, white at fbp
     - 1.34
     - 1.56
     - 1.17
   * - total
     - 6.37
     - 7.09
     - 6.84
   * - up-converter input, chop held (not in the total)
     - 59.5
     - 78.3
     - 36.6

With the chop running, the V-to-I's noise and offset lie between the two
swaps and leave at the odd harmonics k of f_ch, so the up-converter's input
line is

   e^2 = B sum over odd k of 8 / (pi^2 k^2) S(k f_ch),

with B the 0.1 to 50 Hz band and 8 / (pi^2 k^2) the square wave's power in
its k-th harmonic. S is the V-to-I's density from ``.noise`` with the LO
held at a peak and the chop held straight, referred to the input with the
gain at f_ch so that the V-to-I's pole filters its harmonics as it filters
the swapped signal. S is taken for k from 1 to 31, and beyond that it is
held at the 31st harmonic's value, which overstates the tail. The line is an
estimate, because ngspice has no periodic noise analysis.

With the chop held the line comes from the 1/f noise of the up-converter's
current sources, which carry the DC bias of the signal path
(doc/failures.rst 8.2 to 8.5), and it is larger than before the chopper
because the x10 mirror is now at l = 1 (doc/failures.rst 9.3). The model prints it as
``noise_upconv_input_held_af``, outside ``resolution_af``.

6.4 Records and plots
---------------------

``make model-records`` runs the model bench at the three corners and writes
``doc/model.rst``: linearity from 0 to 500 fF, recovery from 0.5 to 20 MHz
at 1, 5 and 10 pF, and the resolution against the averaging band. Its runs
were made at revision 485932d with the chop running. ``make model-plots``
draws the following plots from those runs (model).

.. image:: model_loop.png

.. image:: model_recovery.png

.. image:: upconv_curve.png

.. image:: model_noise.png

7. Crossings and mismatch
=========================

``make crossed`` runs the block benches, recovery and wake-up at 10 pF at
tt, ss, ff, sf and fs, each at 1.62 and 1.98 V and at 0 and 85 C, and at ss
with the passives low and ff with them high, on the schematic netlists. Its
table is ``doc/crossed.rst``, from revision 2edaa3d with the chop running,
and the wake-up in the specification's setting 00 through the fast start.
At fs 85 C 1.62 V recovery of 200 fF reads -5.61%, the real part 10.1% and
the wake-up at 10 pF 146 us, all outside their limits. There both outputs
drift after ``ready`` and the loop settles at about half its expected
speed, and the circuits before the four-step ramp read the same. Its cause
was not isolated (doc/failures.rst 10.10). At every other crossing no
figure misses its limit: recovery is -0.68% to +0.12%, the real part
-1.21% to -0.12%, the wake-up at 10 pF 44 to 99 us, the up-converter
margin at least 23.9 mV, the level loop's phase margin from its single
injection (section 4.2) at least 67.4 degrees, the integrator's at least
77.7 degrees and A_pre 6.52 to 7.79. The 99 us is at ff 85 C 1.98 V with
the passives high, where ``ready`` comes late because its delay follows
the resistor and MIM corners.

``make crossed-wakeup`` runs the same wake-up at 10 pF alone over the same
crossings into ``doc/crossed_wakeup.rst`` (revision 2edaa3d), and reads the
same figures.

``make mismatch`` runs recovery and the block benches over 30 fixed-seed
samples at tt and ss on the schematic netlists, with the chop running, into
``doc/mismatch.rst`` (revision 2edaa3d), and no sample misses a limit.
Recovery of 200 fF spreads by a sigma of 0.26% at tt and 0.42% at ss and
stays within -0.98% to +0.73%, and the real part within -1.95% to +0.49%,
whose least value, at ss, lies 0.05% inside its limit. The chop suppresses
fbp's component at the LO by 46.3 to 83.2 dB with zero input, the gate
pumping stays within 0.03 to 0.16 mV, and the chopped gain with the edges on
an lo_i peak is 0.994 to 0.995 of the held gain. The down-converter offset
has a sigma of 2.0 to 2.3 mV, the integrator reset a sigma of 1.9 mV at tt
and 2.4 mV at ss, the fbp/fbn midpoint a sigma of 10 mV, and the
up-converter margin is at least 48.9 mV.

8. Layout
=========

The preamp and the bias block are drawn by ``layout/draw.py`` from kit
layers and checked by ``signoff run signoff/preamp.toml`` and
``signoff run signoff/bias.toml``: zero DRC errors in KLayout and in Magic,
an LVS match, and their own rows on the extracted netlist. The figures are
in the following table, from ``signoff run signoff/preamp.toml`` at 7921a7a
and ``signoff run signoff/bias.toml`` at 569ed19.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices (schematic / extracted)
     - Own row, tt / ss / ff
   * - preamp
     - 130.5 x 129.1 um
     - 46 / 338 fingers, merged into 24 devices for the loop benches
     - preamp_pole 132.3 / 121.9 / 133.6 MHz (at least 100)
   * - bias
     - 553.6 x 126.7 um
     - separate matched units; 207 fingers, merged into 83 devices;
       700 wiring capacitors
     - bias_startup 1.05 / 1.20 / 0.92 us (at most 10)

Each configuration carries a planted layout or circuit fault: two fingers of
the preamp's common-centroid pair on the wrong gate (caught by LVS), and the
bias start-up device's drain left off the core (caught by bias_startup).

The input pair of the preamp is a common-centroid array of two rows of 64
fingers with dummies at both ends, with ``in`` and ``in_ref`` routed
symmetrically to opposite sides. The bias core's eight-to-one pair is one
row with the reference device in the middle. The pictures are made by
``make layout-plots``.

.. image:: preamp_layout.png

.. image:: bias_layout.png

9. Open items of this revision
==============================

The items below are not met or not built, and stand in ``signoff/pending``,
or are limits of this revision that its rows do not show.

* The up-converter's third harmonic is 3.15% at tt and 4.23% at ss
  against the project's 3% row, since the quads were widened for linearity at
  ff. With the down-converter's h3 the product that the design review bounds
  at 1% is 0.40% and 0.65% (sign-off run at 045eebc).
* The wake-up bench's f* of the fast start and the model's differ by up to
  33% at tt (section 6.2).
* The clean-clone ``.ci/run`` took 55.8 minutes at 045eebc, against the 30
  aimed at (doc/failures.rst 10.5).
* The 3 aF stretch row of resolution needs the baseband chopped as well. An
  attempt that chopped the down-converters and quietened the integrator
  reached 2.92 aF at tt and 3.46 aF at ss and was not taken
  (doc/failures.rst 9.8).
* The DC loop's acquisition depends on the offset of its reset
  transconductor: each mV left in the null moves ``in`` by about 13 mV at
  1 pF 20 us after ``ready``. The five mismatch samples of the recovery
  rows read -1.10 to +0.68% with readings 35 us apart in a separate run
  (doc/failures.rst 10.3), inside their limits, and ``make mismatch`` was
  not rerun.
* At ff 85 C 1.98 V with resistors and MIM high the wake-up at 10 pF takes
  99 us against 100 us (section 7), because the ready delay follows the
  resistor and MIM corners.
* At the crossing fs 85 C 1.62 V recovery reads -5.61%, the real part
  10.1% and the wake-up at 10 pF 146 us (section 7). The cause was not
  isolated.
* The quad gates of the up-converter keep up to 19 mV of offset from the
  moment the reset ties let go at ff (DR23, mended in part); it decays over
  milliseconds.
* At ff the up-converter's gain per volt rises with the level, where its
  quads run in moderate inversion (doc/failures.rst 5.6). recovery_1mhz reads
  -0.68% there (sign-off run at 045eebc), inside its limit. The same rise
  compresses the reading of an ideal capacitance at ff by 1.2% at 200 fF and
  4.0% at 300 fF, and the integrators run out of swing at 450 fF
  (``doc/model.rst`` at 485932d). At tt and ss the error stays within 0.28%
  to 300 fF.
