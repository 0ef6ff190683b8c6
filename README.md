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
      ▲    (A_pre)  │     (lo_i)                                    (lo_i/3) │
      │             └══► downconv Q ─► integrator Q ─► vr_p/vr_n ─► upconv Q ─┤
      │                   (lo_q)                                    (lo_q/3) ▼
      └──────── C_F 200 fF ◄──── fbp ◄──── feedback (res_high_po load) ◄─────┘
                                 fbn ───► dummy 200 fF ─► vss
 bias: constant-gm reference, start-up, pd, ready, levels for every block
```

## 2. Results

RESULTS_TABLE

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

Set-up, on a machine that already carries ngspice, the PDK and signoff:

```
sudo apt-get install -y make patch python3-venv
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

CPU_TIMES

## 5. Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the top `umbel.spice` that only connects them |
| benches/ | ngspice decks, and `readings.py`, which turns their waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measures, and the planted faults |
| doc/ | design review and failure log |
