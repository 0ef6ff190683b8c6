# Umbel

Umbel is an impedance read-out macro for microfluidic impedance cytometry in
SKY130, built on 1.8 V devices only. It holds the sense electrode at virtual
ground with a lock-in inside the feedback loop of a capacitive transimpedance
front end, and returns the real and imaginary admittance of the electrode pair
as the DC pair V_R and V_I. The input error is amplified, down-converted in I
and Q, integrated at DC, up-converted and fed back through C_F = 200 fF of
MIM, so the loop gain at the excitation is set by the integrators and not by
op-amp bandwidth. A capacitance then reads as C_x = C_F V_fb / V_x.

## 1. Block diagram

```
 vx ─────────── refcap 100 fF ──┐ (ref_en)
 electrode drive ── sample ─────┤
                                ▼
 in ──●──► preamp ══╤══► downconv I ─► integrator I ─► vi_p/vi_n ─► upconv I ─┐
      ▲    (A_pre)  │     (lo_i)                                    (lo_i/3.5)│
      │             └══► downconv Q ─► integrator Q ─► vr_p/vr_n ─► upconv Q ─┤
      │                   (lo_q)                                    (lo_q/3.5)▼
      └──────── C_F 200 fF ◄──── fbp ◄──── feedback (res_high_po load) ◄─────┘
                                 fbn ───► dummy 200 fF ─► vss
 bias: constant-gm reference, start-up, pd, ready, levels for every block
```

## 2. Results

The locked rows of the specification and the project's own rows are judged by
`signoff run signoff/umbel.toml`. The figures below come from such a run on
the schematic netlists of this revision (transistor level, kit devices with
junction areas and wire-load estimates). No block is drawn yet, so none is
from an extracted layout, and the model rows wait for the model.

| Row | Limit | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 85 C 1.98 V | Status |
|---|---|---|---|---|---|
| recovery_1mhz, 200 fF calibrated error | within ±2% | 0.55% | 1.47% | 0.01% | met |
| recovery_1mhz_mismatch, five samples at tt | within ±2% | 0.66% to 1.36% | | | met |
| real_part_1mhz, real over imaginary part | within ±2% | -0.70% | -0.87% | -0.39% | met |
| real_part_1mhz_mismatch, five samples at tt | within ±2% | -0.73% to -0.65% | | | met |
| function_tt | within ±2% | 0.55% | | | met |
| function, fbp at 200 fF | 190 to 210 mV | 199.6 mV | 199.1 mV | 199.7 mV | met |
| supply_power | at most 14 mW | 5.57 mW | | | met |
| full_scale_swing, fbp at 250 fF | 237.5 to 262.5 mV | 249.4 mV | 246.4 mV | 252.2 mV | met |
| no_foldback, 500 fF over 250 fF reading | at least 1 | 2.34 | 4.41 | 3.68 | met |
| wakeup at 5 pF | at most 100 us | 39 us | 41 us | 55 us | met |
| loop_stability, overshoot at 1, 5, 10 pF | at most 5% | 0.33% | 0.42% | 0.00% | met |
| integrator_pm | at least 60 deg | 81.6 deg | 85.9 deg | 76.3 deg | met |
| integrator_cm_pm | at least 45 deg | 64.4 deg | 67.0 deg | 61.1 deg | met |
| bias_startup | at most 10 us | 0.88 us | 0.94 us | 0.78 us | met |
| bias_startup_ramp, 10 us ramp | at most 10 us | 7.31 us | 8.14 us | 6.63 us | met |
| powerdown_current | at most 5 uA | | | 0.66 uA | met |
| recovery_10mhz, phase_margin, resolution, model_agreement | model rows | | | | not built |

The project's own rows hold the findings of the design review.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| upconv_margin, smallest saturation margin at ±300 fF | at least 0 mV | 31.5 mV | 2.0 mV | -15.4 mV | open |
| upconv_h3 | at most 3% | 2.54% | 2.62% | 2.54% | met |
| in_gate_match, in against the second gate | within ±2 mV | 0.00 mV | 0.00 mV | 0.00 mV | met |
| preamp_gain as built | 6 to 8 | 7.37 | 8.61 | 5.76 | open |
| bias_ramp_1us | at most 10 us | 1.53 us | 1.72 us | 1.09 us | met |
| wakeup_10p | at most 100 us | 48 us | 52 us | 81 us | met |
| wakeup_lo_phase, release at 90 and 45 degrees | at most 100 us | 39 us | 40 us | 54 us | met |
| conductance_ratio, 800 kOhm with 200 fF | 0.85 to 1.15 | 0.992 | 1.127 | 0.864 | met |
| conductance_wake, V_R settled | at most 100 us | 39 us | 42 us | 57 us | met |
| ref_with_sample, reference added to 200 fF | 1.47 to 1.53 | 1.519 | 1.553 | 1.510 | open |
| ref_release, 200 fF after the reference | within ±0.5% | 0.00% | 0.00% | 0.01% | met |

Open rows stand in `signoff/pending` with their reasons, and the whole run
ends in `SIGNOFF OPEN`. The plots below are from `make plots` at the typical
corner.

![Recovery bench](doc/recovery.png)

![Wake-up](doc/wakeup.png)

## 3. Pins

The macro has one 1.8 V supply domain. Its pins are listed in the following
table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V and substrate |
| in | analog | sense electrode, virtual ground at 0.50 V |
| vx | analog | excitation of the on-chip reference, 0.2 V peak sine |
| lo_i_p, lo_i_n | analog | LO in phase with vx, 300 mV differential peak, AC-coupled inside |
| lo_q_p, lo_q_n | analog | LO lagging vx by 90 degrees, otherwise as lo_i |
| ref_en | digital | 1 connects the 100 fF reference between vx and in |
| pd | digital | 1 powers the macro down |
| vi_p, vi_n | analog | imaginary part (capacitance), differential DC around 0.9 V |
| vr_p, vr_n | analog | real part (conductance), differential DC around 0.9 V |

The excitation electrode of the sample is driven by the system from a source of
its own, in phase with vx and of the same amplitude. It is not a pin of the
macro. For the reference reading the system mutes that drive alone while vx
stays on, because the reference capacitor hangs on vx.

## 4. Use

The tools are ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with
venv, GNU make, patch and `signoff`, the project's sign-off command. Only a run
whose last line reads `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failing item listed in `signoff/pending`.

Set-up, as root on a machine that already carries ngspice, the PDK and
signoff:

```
apt-get update && apt-get install -y make patch python3-venv
make setup
```

The main bench, recovery of 200 fF at 1 MHz behind 5 pF at the typical corner:

```
make recovery
```

The tests of the project's own measures:

```
make test
```

`make signoff` runs the whole sign-off, as CI does. `make bench BENCH=wakeup
CORNER=ss_000C_1v62` runs one bench at one corner.

The whole-loop benches run on one ngspice thread. Their CPU times at one
corner, measured with `/usr/bin/time` on the decks that `signoff run` wrote
(models loaded, on this machine), are listed in the following table. A whole
`signoff run` takes about 6 minutes on 8 cores.

| Bench | Simulated time | CPU time |
|---|---|---|
| recovery (tt) | 250 us | 66 s |
| overrange (tt) | 250 us | 67 s |
| wakeup (tt, 5 pF) | 200 us | 56 s |
| conductance (tt) | 280 us | 75 s |
| refsample (tt) | 330 us | 88 s |
| powerdown (ff) | 62 us | 40 s |

## 5. Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the top `umbel.spice` that only connects them |
| benches/ | ngspice decks, and `readings.py`, which turns their waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measures, and the planted faults |
| doc/ | design review and failure log |
