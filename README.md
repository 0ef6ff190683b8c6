# Umbel

Umbel is an impedance read-out macro for microfluidic impedance cytometry in
SKY130, built on 1.8 V devices only. It holds the sense electrode at virtual
ground with a lock-in inside the feedback loop of a capacitive transimpedance
front end, and returns the real and imaginary admittance of the electrode pair
as the DC pair V_R and V_I. The input error is amplified, down-converted in I
and Q, integrated at DC, up-converted and fed back through C_F = 200 fF of
MIM, so the loop gain at the excitation is set by the integrators and not by
op-amp bandwidth. A capacitance then reads as C_x = C_F V_fb / V_x. The
up-converters sit in the feedback path behind the integrators, where their
1/f noise would reach the reading one to one, so they are chopped at about
100 kHz from the pin `chop`. The pins `bw1` and `bw0` set the loop bandwidth
(20 kHz at 5 pF in 00), every wake-up starting in the fast setting, and a DC
servo returns up to 100 nA of electrode leakage to the sense electrode.

## 1. Block diagram

```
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
```

## 2. Results

The locked rows of the specification and the project's own rows are judged by
`signoff run signoff/umbel.toml`. The figures below come from the run of
the clean-clone `.ci/run` at revision 045eebc, with the chop running, and
`doc/tables.py` writes them from its run folders. The wake-up and stability
rows run in the specification's bandwidth setting 00 through the fast
start, and the rows of static accuracy in the fast setting 01, each deck
naming its setting. The column 'Mismatch at tt' gives the range over the 30
samples of `make mismatch` at 2edaa3d, whose circuits are those of
045eebc, for the rows whose bench it runs without a row condition; the
`_mismatch` rows and `chop_suppression` give the range of the sign-off
run's own five samples. 'Netlist' says whether
a figure comes from the extracted preamp and bias, from schematics, from both
(the whole loop), or from the loop model. The preamp and the bias block are drawn, and every bench
simulates their extracted netlists (Magic, capacitance only, with parallel
fingers merged into multi-finger devices); the other blocks are schematics
with junction areas and wire-load estimates. The model rows come from the
loop model (`model/`), whose bench runs the block decks and the whole loop at
each corner on the same netlists; its noise lines of the switching cells are
estimates from `.noise`.

<!-- tables.py locked -->
| Row | Limit | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 85 C 1.98 V | Mismatch at tt | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|
| recovery_1mhz | -2 to 2 % | -0.063 | -0.063 | -0.680 | -0.838 to 0.396 (30) | extracted and schematic | sign-off 045eebc | met |
| recovery_1mhz_mismatch | -2 to 2 % | -0.625 to 0.454 |  |  |  | extracted and schematic | sign-off 045eebc | met |
| real_part_1mhz | -2 to 2 % | -0.205 | -1.164 | -0.589 | -1.363 to 0.197 (30) | extracted and schematic | sign-off 045eebc | met |
| real_part_1mhz_mismatch | -2 to 2 % | -0.936 to -0.102 |  |  |  | extracted and schematic | sign-off 045eebc | met |
| function_tt | -2 to 2 % | -0.063 |  |  | -0.838 to 0.396 (30) | extracted and schematic | sign-off 045eebc | met |
| function | 190 to 210 mV | 199.0 | 198.5 | 199.2 | 191.9 to 209.4 (30) | extracted and schematic | sign-off 045eebc | met |
| supply_power | at most 14 mW | 6.50 |  |  | 6.27 to 6.94 (30) | extracted and schematic | sign-off 045eebc | met |
| full_scale_swing | 237.5 to 262.5 mV | 248.7 | 245.9 | 251.9 |  | extracted and schematic | sign-off 045eebc | met |
| no_foldback | at least 1 | 1.990 | 2.015 | 2.435 |  | extracted and schematic | sign-off 045eebc | met |
| wakeup | at most 100 us | 57.0 | 63.0 | 58.0 |  | extracted and schematic | sign-off 045eebc | met |
| loop_stability | at most 5 % | 0.12 to 4.33 | 0.00 to 0.01 | 0.00 to 0.06 |  | extracted and schematic | sign-off 045eebc | met |
| integrator_pm | at least 60 deg | 80.7 | 82.3 | 77.7 | 80.2 to 81.2 (30) | schematic | sign-off 045eebc | met |
| integrator_cm_pm | at least 45 deg | 66.3 | 69.2 | 62.2 | 65.5 to 67.0 (30) | schematic | sign-off 045eebc | met |
| bias_startup | at most 10 us | 1.06 | 1.20 | 0.91 |  | extracted | sign-off 045eebc | met |
| bias_startup_ramp | at most 10 us | 7.33 | 8.19 | 6.63 |  | extracted | sign-off 045eebc | met |
| powerdown_current | at most 5 uA |  |  | 1.02 |  | extracted and schematic | sign-off 045eebc | met |
| recovery_10mhz | -5 to 5 % | 0.05 | 0.16 | -0.59 |  | model | sign-off 045eebc | met |
| phase_margin | at least 45 deg | 75.9 | 71.7 | 78.5 |  | model | sign-off 045eebc | met |
| resolution | at most 10 aF | 6.37 | 7.09 | 6.84 |  | model | sign-off 045eebc | met |
| model_agreement | -1 to 1 % | 0.096 | 0.218 | 0.060 |  | model | sign-off 045eebc | met |
| recovery_20mhz | -5 to 5 % | 0.05 | 0.17 | -0.61 |  | model | sign-off 045eebc | stretch, met |
| resolution_3af | at most 3 aF | 6.368 | 7.087 | 6.841 |  | model | sign-off 045eebc | stretch, missed |
<!-- tables.py end -->

The figures of integrator_pm hold with no external load on the outputs.

The project's own rows hold the findings of the design review.

<!-- tables.py own -->
| Row | Limit | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 85 C 1.98 V | Mismatch at tt | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|
| upconv_margin | at least 0 mV | 79.6 | 59.8 | 30.4 | 52.8 to 84.0 (30) | schematic | sign-off 045eebc | met |
| upconv_margin_hot | at least 0 mV | 40.1 | 50.5 | 14.0 |  | schematic | sign-off 045eebc | met |
| recovery_high_supply | -2 to 2 % | -0.077 | 0.068 | -0.680 |  | extracted and schematic | sign-off 045eebc | met |
| recovery_hot_low_supply | -2 to 2 % | -0.366 | -0.301 | -0.731 |  | extracted and schematic | sign-off 045eebc | met |
| level_pm | at least 60 deg | 70.4 | 72.5 | 68.1 |  | schematic | sign-off 045eebc | met |
| level_gm | at least 6 dB | 11.75 | 12.40 | 11.13 |  | schematic | sign-off 045eebc | met |
| fbp_pole | at least 120 MHz | 166.6 | 125.9 | 242.7 |  | schematic | sign-off 045eebc | met |
| lo_path_lead | -0.1 to 0.1 deg | -0.0135 | -0.0585 | 0.0011 |  | schematic | sign-off 045eebc | met |
| upconv_h3 | at most 3 % | 3.149 | 4.232 | 1.704 | 3.021 to 3.235 (30) | schematic | sign-off 045eebc | pending |
| downconv_h3 | -33 to 33 % | -12.8 | -15.3 | -8.4 | -13.0 to -12.3 (30) | schematic | sign-off 045eebc | met |
| downconv_gain | 2.96 to 4.44 | 3.70 | 3.55 | 3.68 | 3.60 to 3.80 (30) | schematic | sign-off 045eebc | met |
| in_gate_match | -2 to 2 mV | 0.000 | 0.000 | 0.000 |  | extracted | sign-off 045eebc | met |
| preamp_gain | 6 to 8 | 7.18 | 6.67 | 7.07 |  | extracted | sign-off 045eebc | met |
| bias_ramp_1us | at most 10 us | 1.71 | 1.88 | 1.45 |  | extracted | sign-off 045eebc | met |
| wakeup_10p | at most 100 us | 67.0 | 72.0 | 70.0 |  | extracted and schematic | sign-off 045eebc | met |
| wakeup_lo_phase | at most 100 us | 62.0 to 64.0 | 61.0 | 57.0 to 58.0 |  | extracted and schematic | sign-off 045eebc | met |
| wakeup_chop_phase | at most 100 us | 57.0 | 62.0 to 63.0 | 57.0 |  | extracted and schematic | sign-off 045eebc | met |
| conductance_ratio | 0.85 to 1.15 | 0.988 | 1.142 | 0.864 |  | extracted and schematic | sign-off 045eebc | met |
| conductance_wake | at most 100 us | 58.0 | 70.0 | 56.0 |  | extracted and schematic | sign-off 045eebc | met |
| ref_with_sample | 1.47 to 1.53 | 1.497 | 1.500 | 1.475 |  | extracted and schematic | sign-off 045eebc | met |
| ref_release | -0.5 to 0.5 % | -0.003 | -0.005 | 0.035 |  | extracted and schematic | sign-off 045eebc | met |
| recovery_chop_held | -2 to 2 % | -0.058 | -0.029 | -0.625 |  | extracted and schematic | sign-off 045eebc | met |
| recovery_chop_held_high | -2 to 2 % | -0.063 |  |  |  | extracted and schematic | sign-off 045eebc | met |
| real_part_chop_shift | -2 to 2 % | -0.279 to -0.132 | -1.297 to -1.015 | -0.636 to -0.530 |  | extracted and schematic | sign-off 045eebc | met |
| chop_suppression | at least 20 dB | 55.00 to 77.19 |  |  |  | schematic | sign-off 045eebc | met |
| chop_gate_pumping | -2 to 2 mV | 0.150 | 0.105 | -0.145 | 0.034 to 0.159 (30) | schematic | sign-off 045eebc | met |
| chop_gain_peak | 0.95 to 1.05 | 0.994 | 0.991 | 0.995 | 0.994 to 0.995 (30) | schematic | sign-off 045eebc | met |
| upconv_margin_chop | at least 0 mV | 76.4 | 59.1 | 25.8 |  | schematic | sign-off 045eebc | met |
| loop_bandwidth | 12 to 30 kHz | 20.71 | 20.59 | 15.42 |  | extracted and schematic | sign-off 045eebc | met |
| setting_change_vi | -1 to 1 % | -0.044 | -0.009 | 0.124 |  | extracted and schematic | sign-off 045eebc | met |
| setting_change_vr | -1 to 1 % | -0.122 | 0.014 | -0.103 |  | extracted and schematic | sign-off 045eebc | met |
| fast_start_delay | 45 to 90 us | 63.8 | 79.9 | 49.6 |  | extracted | sign-off 045eebc | met |
| ramp_steps | 14.9 to 15.1 us | 15.00 | 15.00 | 15.00 |  | schematic | sign-off 045eebc | met |
| ramp_step_gap | at most 20 ns | 0.09 | 0.26 | 0.02 |  | schematic | sign-off 045eebc | met |
| ramp_step_lag | at most 20 ns | 1.75 | 2.62 | 1.30 |  | schematic | sign-off 045eebc | met |
| ramp_held | at most 25 us | 17.66 | 22.64 | 14.00 |  | schematic | sign-off 045eebc | met |
| dcloop_pm | at least 60 deg | 66.8 | 70.5 | 64.8 |  | extracted and schematic | sign-off 045eebc | met |
| dcloop_in_gate | -2 to 2 mV | 0.011 | 0.010 | 0.020 |  | extracted and schematic | sign-off 045eebc | met |
| dc_current_range_pos | -5 to 5 mV | 0.03 | 0.04 | 0.04 |  | extracted and schematic | sign-off 045eebc | met |
| dc_current_range_neg | -5 to 5 mV | 0.00 | -0.01 | 0.01 |  | extracted and schematic | sign-off 045eebc | met |
| dc_current_in_gate | -5 to 5 mV | 0.00 to 0.43 | 0.52 to 2.29 | -0.11 to 0.13 |  | extracted and schematic | sign-off 045eebc | met |
| recovery_dc_current | -2 to 2 % | -0.066 to -0.061 | -0.087 to -0.062 | -0.680 |  | extracted and schematic | sign-off 045eebc | met |
| wakeup_dc_current | at most 100 us | 57.0 | 63.0 to 64.0 | 58.0 |  | extracted and schematic | sign-off 045eebc | met |
<!-- tables.py end -->

The level bench's single voltage injection at the level amplifier's input
overstates level_pm and level_gm, because the sense string drives that gate
from 50 kOhm, and with double injection level_pm fails at ff.

The drawn blocks sign off on their own with `signoff run signoff/preamp.toml`
and `signoff run signoff/bias.toml` (zero DRC errors in KLayout and Magic, LVS
match, and their rows on the extraction): preamp_pole 132.3, 121.9 and 133.6 MHz
and bias_startup 1.04, 1.20 and 0.92 us at tt, ss and ff (runs of the
clean-clone `.ci/run` at 045eebc).

Open rows stand in `signoff/pending` with their reasons, and the umbel run
ends in `SIGNOFF OPEN`. The crossings of process, supply, temperature and
passives are in `doc/crossed.rst` and, for the wake-up at 10 pF alone,
`doc/crossed_wakeup.rst`, and 30 mismatch samples at tt and ss are in
`doc/mismatch.rst`, all from `make crossed`, `make crossed-wakeup` and
`make mismatch` at 2edaa3d with the chop running (datasheet section 7).
At fs 85 C 1.62 V recovery, the real part and the wake-up at 10 pF miss
their limits, and the cause was not isolated; every other crossing and
every mismatch sample meets its limits. The model's records are in
`doc/model.rst` (at 485932d, chop running).
The datasheet is `doc/datasheet.rst`. The plots below are from
`doc/plots.py` on the run folders of the clean-clone `.ci/run` at 045eebc
(recovery in 01 and wake-up in 00 through the fast start at tt, preamp and
bias extracted, chop running), from
`make model-plots` (model) at 485932d, and from `make layout-plots` (drawn
layout).

![Recovery bench](doc/recovery.png)

![Loop bandwidth and phase margin](doc/model_loop.png)

![Recovery against frequency](doc/model_recovery.png)

![Resolution against band](doc/model_noise.png)

![Wake-up](doc/wakeup.png)

![Preamp layout](doc/preamp_layout.png)

## 3. Pins

The macro has one 1.8 V supply domain. Its pins are listed in the following
table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V and substrate |
| in | analog | sense electrode, virtual ground at 0.70 V, DC current up to 100 nA of either sign |
| vx | analog | excitation of the on-chip reference, 0.2 V peak sine |
| lo_i_p, lo_i_n | analog | LO in phase with vx, 300 mV differential peak, AC-coupled inside |
| lo_q_p, lo_q_n | analog | LO lagging vx by 90 degrees, otherwise as lo_i |
| ref_en | digital | 1 connects the 100 fF reference between vx and in |
| pd | digital | 1 powers the macro down; held at 1 until the supply has settled |
| chop | digital | chopper clock of the up-converters, f_mod/N with N an integer, 50% duty, near 100 kHz, edges 20 ns +- 20 ns before a zero crossing of lo_i; held at either level, the up-converters run unchopped |
| bw1, bw0 | digital, static | loop bandwidth: 00 the specification's 20 kHz at 5 pF, 01 fast, 10 and 11 narrow |
| vi_p, vi_n | analog | imaginary part (capacitance), differential DC around 0.9 V, no external load |
| vr_p, vr_n | analog | real part (conductance), differential DC around 0.9 V, no external load |

The excitation electrode of the sample is driven by the system from a source of
its own, in phase with vx and of the same amplitude. It is not a pin of the
macro. For the reference reading the system mutes that drive alone while vx
stays on, because the reference capacitor hangs on vx.

Hold pd high until the supply has settled within its range, then release
it. With pd low through a slow supply ramp the macro was seen to stay off its
operating point. The outputs drive the up-converters alone. A few pF of
external load fails integrator_pm, so an ADC must sample them through a
buffer.

## 4. Use

The tools are ngspice 45, Magic, netgen, KLayout with a Python that has its
`klayout` module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), the sky130A
PDK under `$PDK_ROOT`, Python 3 with venv, GNU make, patch and `signoff`, the
project's sign-off command. Only a run whose last line reads `SIGNOFF PASS`
is signed off. A run that ends in `SIGNOFF OPEN` has every failing item
listed in `signoff/pending`.

Set-up, as root on a machine that already carries these tools:

```
apt-get update && apt-get install -y make patch python3-venv
make setup
```

The main bench, recovery of 200 fF at 1 MHz behind 5 pF at the typical corner
(it draws the preamp and bias first):

```
make recovery
```

The tests of the project's own measures:

```
make test
```

`make signoff` runs the umbel sign-off, and `.ci/run` runs every
configuration as CI does. `make bench BENCH=wakeup CORNER=ss_000C_1v62` runs
one bench at one corner, `make layout` draws the preamp and bias into
`build/gds`, and `make crossed`, `make crossed-wakeup`, `make mismatch` and `make model-records`
run the long sweeps and records that stay out of CI (`doc/crossed.rst`,
`doc/mismatch.rst`, `doc/model.rst`). `make model-plots` draws the model's
plots from the last `make model-records`.

The whole-loop benches run on one ngspice thread. Magic extracts the drawn
preamp and bias finger by finger (338 and 207 transistors), and
`make layout` merges the fingers that share all four nets into one
multi-finger device (`layout/merge.py`, 24 and 83 devices), keeping every
capacitance; the whole-loop benches simulate that netlist. A recovery run at
tt then takes about 130 s of CPU against 72 s on the schematics and 5 minutes
on the unmerged extraction, and reads the same recovery error at tt within
0.001% (doc/failures.rst 7.1). Their simulated times are listed in the following
table.

| Bench | Simulated time |
|---|---|
| recovery | 150 us, readings 35 us apart |
| overrange | 180 us |
| wakeup | 195 us, final value from 185 us |
| conductance | 245 us |
| refsample | 230 us |
| bandwidth | 260 us, the reference switched off at 180 us, after the ramp to 00 |
| dcwake | 70 us, without LO or excitation (bias, preamp and DC loop alone) |
| ramp | 50 us, chopclk alone with the timer from a source |
| chop, chopgain | one run of 70 and 98 us, chop held to 48 and 62 us and then running (up-converters and chopclk alone, ready at 27 us from a source) |
| model | its block decks (AC, noise and short transients) in three parallel chains, and one recovery run |

`.ci/run` on a clean clone at revision 045eebc, with an empty HOME, took
55.8 minutes on 8 cores, of which `signoff run signoff/umbel.toml` took
2895 s for the rows and 340 s for the four planted faults, against the 30
minutes aimed at. At 8b8ba96, before the wake-up decks ran through the
ramp from the fast start, it took 42.3 minutes, and before the bandwidth
settings and the DC loop, at 6451d3e, 22.1 minutes. The wake-up runs now
last 195 us in place of 110 us, the row `wakeup_chop_phase` adds twelve
of them, and the conductance and bandwidth runs are longer too
(doc/failures.rst 10.5 and 10.8); the excess stands in `signoff/pending`.

## 5. Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the top `umbel.spice` that only connects them |
| benches/ | ngspice decks, and `readings.py`, which turns their waveforms into figures |
| layout/ | `draw.py` and the cell scripts that draw the preamp and bias from kit layers, and `plot.py` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration and `collect.py`, which tabulates the sweeps |
| model/ | the loop model of errors and noise, its block decks (`model/decks/`) and its records |
| tests/ | tests of the measures and of the model, and the planted faults |
| doc/ | datasheet, design review, failure log, sweep tables and plots |
