# Inductorless wideband LNA macro for IHP SG13G2

## 1 Design

The macro is a low-noise amplifier for 0.3 to 3 GHz in the receive path of a duty-cycled radio. A two-stage npn13G2 shunt-series feedback pair gives a 50 ohm input and about 17 dB of gain without inductors. Its own LDO makes a quiet 2.0 V rail (VREG) from the chip's shared 3.3 V rail, and a power-control block turns everything off from the EN pin and brings the gain back within 1 us of the enable edge.

```
VDD33 ─┬───────────────────────┬────────────────────────────┐
       │                       │                            │
  ┌────┴──────────┐  ENA  ┌────┴───────────┐ GATE  ┌────────┴─────────┐
EN┤ power_control ├──────►│ ldo_error_amp  ├──────►│ ldo_output_stage │
  │ EN, PRE latch │  PRE  │ 2-stage Miller │◄──────┤ PMOS pass, FB    │
  └───┬───────────┘──────►│ soft start     │  FB   │ divider, 150 pF  │
      │  FB sense         └────┬───────────┘       └────────┬─────────┘
      │                        VREF pin                     │ VREG 2.0 V
      │                                   ┌─────────────────┴──────────┐
      └──────────────── FAST ────────────►│ lna_core                   │
                                RFIN ────►│ Cin, T1 + cascode T1C, T2, │────► RFOUT
                                          │ RF with CF, replica bias,  │
                                          │ fast-start replica, Cout   │
                                          └────────────────────────────┘
```

The pair's DC and RF paths are split. RF is AC-coupled through CF, so the T2 emitter level is free of the T1 base, and T1 carries a common-base cascode. Together they keep every collector-emitter voltage near or below 1.2 V from a 2.0 V rail, settled, under signal and through wake-up and power-down, while the loop still sets the match. A 3 fF phantom-zero capacitor across RF adds about 12 degrees to the loop's margin with the source open (core block bench, Tian's method, all four corners).

The replica bias is a 1:5 copy of T1 fed from VREG, so Ic1 follows the rail at every instant. While FAST is high (during the precharge and in power-down) RB1 is bypassed and a second replica, eight diode-connected devices at 1 mA, holds the T1 base on the replica voltage. It has no loop, so it cannot overshoot while the rail ramps, and its offset stayed between -1.6 and +2.9 mV over 20 fixed-seed mismatch samples of the core's wake bench at ss_cold.

The error amplifier owns the pass gate at every moment. On wake-up its loop follows a soft-start reference, with a feed-forward during PRE, so the rail ramps through the pass device and there is no hand-over step when PRE ends. PRE ends once FB passes about 95 % of VREF and 20 ns more, or after a timeout of about 500 ns, and it can never outlive ENA.

## 2 Pins

The macro has six pins.

| Pin   | Direction | Function                                                     |
|-------|-----------|--------------------------------------------------------------|
| VDD33 | supply    | 3.0 to 3.6 V rail, shared with digital logic                 |
| VSS   | ground    | substrate and return                                         |
| VREF  | input     | 1.2 V reference, gate input only                             |
| EN    | input     | enable, 3.3 V CMOS levels, high is on                        |
| RFIN  | input     | 50 ohm RF input, AC-coupled inside                           |
| RFOUT | output    | RF output into 50 ohm, AC-coupled inside                     |

## 3 Results

Every figure below comes from one run of `signoff run signoff/lna.toml` on 2026-12-25, on the schematic netlists (no block is drawn yet), at the four corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). The run ended SIGNOFF OPEN, with the open items of section 6. The table gives each figure at each corner.

| Figure                                   | Limit      | tt     | ss_cold | ss_hot | ff_hot | Bench      |
|------------------------------------------|------------|--------|---------|--------|--------|------------|
| S21, 0.3 to 3 GHz, worst (dB)            | ≥ 13       | 16.90  | 17.37   | 15.71  | 16.63  | sparam     |
| S11, 0.3 to 3 GHz, worst (dB)            | ≤ -10      | -16.08 | -16.76  | -14.57 | -15.11 | sparam     |
| Noise figure, 0.3 to 3 GHz, worst (dB)   | ≤ 4.0      | 1.94   | 1.61    | 2.48   | 2.22   | noise      |
| Supply rejection, 1 to 100 MHz (dB)      | ≥ 26       | 53.8   | 53.6    | 51.6   | 53.2   | ripple     |
| Gain at 1 GHz after wake-up (dB)         | ≥ 13       | 16.97  | 17.45   | 15.86  | 16.73  | wake       |
| Wake-up to within 0.5 dB (ns)            | ≤ 1000     | 468    | 583     | 639    | 380    | wake       |
| Largest HBT Vce, whole wake run (V)      | ≤ 1.5      | 1.00   | 1.06    | 0.94   | 0.97   | wake       |
| VREG after wake-up (V)                   | 1.95–2.05  | 2.000  | 2.001   | 2.002  | 1.999  | wake       |
| Active power (mW)                        | ≤ 32, tt   | 22.7   |         |        |        | wake       |
| Power-down current (uA)                  | ≤ 2, ff_hot|        |         |        | 0.011  | power_down |
| Pair's loop margin, worst case (deg)     | ≥ 45       | 74.3   | 72.8    | 76.5   | 75.3   | stability  |
| Regulator's loop margin (deg)            | ≥ 45       | 88.7   | 88.6    | 90.8   | 88.5   | stability  |
| Stability factor mu, 0.1 to 10 GHz, min  |            | 1.53   | 1.47    | 1.47   | 1.60   | sparam     |

The fixed-seed mismatch rows of the same run held too. Over 20 samples at tt, S21 was 16.38 dB or more, S11 -15.51 dB or less and the settled Vce 1.20 V or less. Over 10 samples of the wake bench at ss_cold, Vce stayed at or below 1.23 V. The model's rows (gain agreement and IIP3) are not built yet. The curves below come from the same run, written by `make plots`.

![S-parameters over the four corners](doc/sparam.png)

![Noise figure over the four corners](doc/noise.png)

![Gain per carrier cycle and VREG through wake-up and power-down](doc/wake.png)

## 4 Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `cells/lna_top.sp` holds the wiring and the estimated wire loads between blocks. It is included by the benches and never listed as a cell.

| Block            | Ports                                   | Draws at tt            |
|------------------|-----------------------------------------|------------------------|
| lna_core         | VREG RFIN RFOUT FAST VSS                | 6.7 mA from VREG       |
| ldo_error_amp    | VDD33 INP INN OUT ENA PRE VSS           | about 0.2 mA           |
| ldo_output_stage | VDD33 GATE VREG FB ENA PRE VSS          | 38 uA in the divider   |
| power_control    | VDD33 EN FB VREF ENA PRE FAST VSS       | about 12 uA            |

Block benches used while designing are in `benches/blocks`, each run with `signoff sim benches/blocks/BLOCK.toml BENCH --corner CORNER`. They drive one block from bench fixtures, measure with ngspice's own `meas` and `let` lines, and are not part of sign-off, so none of their figures appears in section 3 and their measures have no tests of their own.

## 5 Verification

The sign-off tool `signoff`, installed on the design machines, is required. It runs the benches of `signoff/lna.toml` at every corner and holds each figure to the specification's limits, which the configuration includes from the locked `signoff/lna.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The benches are plain ngspice decks through `lna_top`. RFIN sees a 50 ohm source and RFOUT a 50 ohm load, each with 100 fF of pad capacitance, and EN is driven through 100 ohm with 1 ns edges.

| Bench      | Method                                                                 |
|------------|------------------------------------------------------------------------|
| sparam     | operating point, then two-port S-parameters 0.1 to 10 GHz              |
| noise      | .noise with the source resistor held at 290 K                          |
| ripple     | AC on VDD33 with EN high                                               |
| stability  | Tian's method, the pair's loop cut at CF with the source at 50 ohm and open, the regulator's loop cut at FB |
| wake       | transient with a -40 dBm tone at 1 GHz, EN high from 100 to 1400 ns    |
| power_down | transient, VDD33 ramps with EN low, then a 150 ns EN pulse             |

The figures are computed by `benches/post.py` and `benches/stability.py` on top of `benches/measure.py`, whose tests in `tests/` use signals and loops with known answers.

Two commands set up and run everything on a fresh machine.

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make`       | installs the Python packages, runs the six benches at tt and prints their figures (`make CORNER=ss_cold` for another corner) |
| `make check` | the test command: installs the Python packages, runs the tests, then `signoff run signoff/lna.toml` whole, and prints the open items; CI runs it through `.ci/run` |

The whole of `.ci/run` took 7 min 0 s on 8 cores in the last clean-clone run, almost all of it in the sign-off run.

## 6 Open items

Everything not yet met or not yet built stands in `signoff/pending`, which `make check` prints after the sign-off run. Now that is the behavioural model with its gain agreement and IIP3 rows, the drawn core with its own rule script and its analog configuration, the planted faults, the outside-CI runs at the crossing corners, the large-signal record, and two budgets of the regulator (its crossover window and its own rejection) that no specification row checks. Design failures met on the way are kept in `doc/failures.md`, and the review findings with their cover in `doc/design_review.rst`.
