# Crossing corners and stress runs

This record is generated. `make crossings` (`benches/crossings/run.py`) runs the cases and keeps each part's results in `benches/crossings/results/`, and `benches/crossings/record.py` writes this file from them, so every part keeps the date of its own run. The runs are outside CI and are not a sign-off. Each part names the netlists that it simulated, schematic or extracted, from its run folders. Every run is one nominal sample, and no mismatch is run at the crossings.

## 1 Corners

The crossings pair the ends of the specification's ranges that CI does not pair. Slow transistors against fast passives lose the most gain, so that pair runs hot at low supply. Fast transistors against slow passives have the most gain and the least headroom, so that pair runs cold at high supply. The stress runs and the large-signal steps also use ss_cold (ss, wcs, 3.0 V, -40 C) of the sign-off corners. The corners are the following.

| Corner | MOS | Resistors, capacitors | HBT | VDD33 (V) | VREG, core alone (V) | Temperature (C) |
|---|---|---|---|---|---|---|
| ff_cold | ff | bcs, bcs | bcs | 3.6 | 2.05 | -40 |
| ff_hot_low | ff | bcs, bcs | bcs | 3.0 | 1.95 | 85 |
| ss_cold_high | ss | wcs, wcs | wcs | 3.6 | 2.05 | -40 |
| ss_rcbcs_hot | ss | bcs, bcs | wcs | 3.0 | 1.95 | 85 |
| ff_rcwcs_cold | ff | wcs, wcs | bcs | 3.6 | 2.05 | -40 |
| ss_cold | ss | wcs, wcs | wcs | 3.0 | not run | -40 |

## 2 Limits

Each figure is held to the limit below. A limit of the specification is its row in the sign-off configuration. The project's own are the power-down current at every crossing (the specification states it at fast, 85 C and 3.6 V only) and the highest VREG in a stress run, which must stay within the regulated range. Figures with no limit are shown for comparison with the sign-off corners.

| Figure | Unit | Limit | Whose |
|---|---|---|---|
| S21, worst 0.3 to 3 GHz | dB | ≥ 13 | specification |
| S11, worst 0.3 to 3 GHz | dB | ≤ -10 | specification |
| Noise figure, worst 0.3 to 3 GHz | dB | ≤ 4 | specification |
| Regulator phase margin | deg | ≥ 45 | specification |
| VREG, operating point | V | 1.95 to 2.05 | specification |
| Supply rejection, 1 to 100 MHz | dB | ≥ 26 | specification |
| Pair's loop phase margin | deg | ≥ 45 | specification |
| Power-down current | uA | ≤ 2 | project |
| Gain at 1 GHz after wake-up | dB | ≥ 13 | specification |
| Wake-up to within 0.5 dB | ns | ≤ 1000 | specification |
| Largest HBT Vce | V | ≤ 1.5 | specification |
| VREG after wake-up | V | 1.95 to 2.05 | specification |
| VREG, highest in the run | V | ≤ 2.05 | project |

## 3 Blocks

Each block runs its short benches from the design bench set once at every crossing, those that finish in a few seconds, together with the drawn core's own S-parameter bench. The core block benches feed the core from an ideal 2.0 V rail, and the regulator and power-control benches drive their blocks from bench fixtures, as the block benches do at the sign-off corners. The drawn core alone is fed at the edge of the VREG range that goes with the crossing's supply. The three longer block benches (core_wake, ldo_start and control_seq, 20 s to a minute each) are not run here, because the macro's wake and power-down runs cover the same transients. The results are the following.

Run on 2026-12-25 15:16 UTC by `make crossings PART=blocks`, in 2.1 min with 2 runs at a time. Netlists, from the run folders: extracted lna_core; schematic ldo_error_amp, ldo_output_stage; schematic power_control.

| Case | Corner | Figure | Value | Limit | Meets |
|---|---|---|---|---|---|
| drawn core alone, S-parameters | ff_cold | S21, worst 0.3 to 3 GHz (dB) | 17.2 | ≥ 13 | yes |
| drawn core alone, S-parameters | ff_cold | S11, worst 0.3 to 3 GHz (dB) | -8.992 | ≤ -10 | **no** |
| drawn core alone, S-parameters | ff_cold | S22, worst 0.3 to 3 GHz (dB) | -4.821 |  |  |
| drawn core alone, S-parameters | ff_cold | Current from VREG (mA) | 7.326 |  |  |
| drawn core alone, S-parameters | ff_hot_low | S21, worst 0.3 to 3 GHz (dB) | 15.4 | ≥ 13 | yes |
| drawn core alone, S-parameters | ff_hot_low | S11, worst 0.3 to 3 GHz (dB) | -12.3 | ≤ -10 | yes |
| drawn core alone, S-parameters | ff_hot_low | S22, worst 0.3 to 3 GHz (dB) | -4.789 |  |  |
| drawn core alone, S-parameters | ff_hot_low | Current from VREG (mA) | 7.299 |  |  |
| drawn core alone, S-parameters | ss_cold_high | S21, worst 0.3 to 3 GHz (dB) | 16.6 | ≥ 13 | yes |
| drawn core alone, S-parameters | ss_cold_high | S11, worst 0.3 to 3 GHz (dB) | -12.6 | ≤ -10 | yes |
| drawn core alone, S-parameters | ss_cold_high | S22, worst 0.3 to 3 GHz (dB) | -3.994 |  |  |
| drawn core alone, S-parameters | ss_cold_high | Current from VREG (mA) | 6.084 |  |  |
| drawn core alone, S-parameters | ss_rcbcs_hot | S21, worst 0.3 to 3 GHz (dB) | 14.9 | ≥ 13 | yes |
| drawn core alone, S-parameters | ss_rcbcs_hot | S11, worst 0.3 to 3 GHz (dB) | -12.6 | ≤ -10 | yes |
| drawn core alone, S-parameters | ss_rcbcs_hot | S22, worst 0.3 to 3 GHz (dB) | -4.771 |  |  |
| drawn core alone, S-parameters | ss_rcbcs_hot | Current from VREG (mA) | 7.182 |  |  |
| drawn core alone, S-parameters | ff_rcwcs_cold | S21, worst 0.3 to 3 GHz (dB) | 17.1 | ≥ 13 | yes |
| drawn core alone, S-parameters | ff_rcwcs_cold | S11, worst 0.3 to 3 GHz (dB) | -11.3 | ≤ -10 | yes |
| drawn core alone, S-parameters | ff_rcwcs_cold | S22, worst 0.3 to 3 GHz (dB) | -4.008 |  |  |
| drawn core alone, S-parameters | ff_rcwcs_cold | Current from VREG (mA) | 6.177 |  |  |
| core block, S-parameters | ff_cold | S21, worst 0.3 to 3 GHz (dB) | 17.1 | ≥ 13 | yes |
| core block, S-parameters | ff_cold | S11, worst 0.3 to 3 GHz (dB) | -9.292 | ≤ -10 | **no** |
| core block, S-parameters | ff_cold | Largest HBT Vce (V) | 0.968 | ≤ 1.5 | yes |
| core block, S-parameters | ff_hot_low | S21, worst 0.3 to 3 GHz (dB) | 15.3 | ≥ 13 | yes |
| core block, S-parameters | ff_hot_low | S11, worst 0.3 to 3 GHz (dB) | -12.3 | ≤ -10 | yes |
| core block, S-parameters | ff_hot_low | Largest HBT Vce (V) | 0.876 | ≤ 1.5 | yes |
| core block, S-parameters | ss_cold_high | S21, worst 0.3 to 3 GHz (dB) | 16.4 | ≥ 13 | yes |
| core block, S-parameters | ss_cold_high | S11, worst 0.3 to 3 GHz (dB) | -13.0 | ≤ -10 | yes |
| core block, S-parameters | ss_cold_high | Largest HBT Vce (V) | 0.953 | ≤ 1.5 | yes |
| core block, S-parameters | ss_rcbcs_hot | S21, worst 0.3 to 3 GHz (dB) | 15.0 | ≥ 13 | yes |
| core block, S-parameters | ss_rcbcs_hot | S11, worst 0.3 to 3 GHz (dB) | -12.5 | ≤ -10 | yes |
| core block, S-parameters | ss_rcbcs_hot | Largest HBT Vce (V) | 0.873 | ≤ 1.5 | yes |
| core block, S-parameters | ff_rcwcs_cold | S21, worst 0.3 to 3 GHz (dB) | 17.0 | ≥ 13 | yes |
| core block, S-parameters | ff_rcwcs_cold | S11, worst 0.3 to 3 GHz (dB) | -11.7 | ≤ -10 | yes |
| core block, S-parameters | ff_rcwcs_cold | Largest HBT Vce (V) | 0.940 | ≤ 1.5 | yes |
| core block, noise | ff_cold | Noise figure, worst 0.3 to 3 GHz (dB) | 1.586 | ≤ 4 | yes |
| core block, noise | ff_hot_low | Noise figure, worst 0.3 to 3 GHz (dB) | 2.376 | ≤ 4 | yes |
| core block, noise | ss_cold_high | Noise figure, worst 0.3 to 3 GHz (dB) | 1.758 | ≤ 4 | yes |
| core block, noise | ss_rcbcs_hot | Noise figure, worst 0.3 to 3 GHz (dB) | 2.745 | ≤ 4 | yes |
| core block, noise | ff_rcwcs_cold | Noise figure, worst 0.3 to 3 GHz (dB) | 1.433 | ≤ 4 | yes |
| core block, rail ripple | ff_cold | VREG to RFOUT rejection, 1 to 100 MHz (dB) | 19.8 |  |  |
| core block, rail ripple | ff_hot_low | VREG to RFOUT rejection, 1 to 100 MHz (dB) | 22.3 |  |  |
| core block, rail ripple | ss_cold_high | VREG to RFOUT rejection, 1 to 100 MHz (dB) | 21.7 |  |  |
| core block, rail ripple | ss_rcbcs_hot | VREG to RFOUT rejection, 1 to 100 MHz (dB) | 22.4 |  |  |
| core block, rail ripple | ff_rcwcs_cold | VREG to RFOUT rejection, 1 to 100 MHz (dB) | 21.3 |  |  |
| regulator block, loop | ff_cold | Regulator phase margin (deg) | 67.0 | ≥ 45 | yes |
| regulator block, loop | ff_cold | Regulator crossover (MHz) | 3.210 |  |  |
| regulator block, loop | ff_cold | VREG, operating point (V) | 1.998 | 1.95 to 2.05 | yes |
| regulator block, loop | ff_hot_low | Regulator phase margin (deg) | 71.3 | ≥ 45 | yes |
| regulator block, loop | ff_hot_low | Regulator crossover (MHz) | 1.601 |  |  |
| regulator block, loop | ff_hot_low | VREG, operating point (V) | 1.997 | 1.95 to 2.05 | yes |
| regulator block, loop | ss_cold_high | Regulator phase margin (deg) | 74.1 | ≥ 45 | yes |
| regulator block, loop | ss_cold_high | Regulator crossover (MHz) | 2.190 |  |  |
| regulator block, loop | ss_cold_high | VREG, operating point (V) | 1.999 | 1.95 to 2.05 | yes |
| regulator block, loop | ss_rcbcs_hot | Regulator phase margin (deg) | 72.9 | ≥ 45 | yes |
| regulator block, loop | ss_rcbcs_hot | Regulator crossover (MHz) | 1.336 |  |  |
| regulator block, loop | ss_rcbcs_hot | VREG, operating point (V) | 1.997 | 1.95 to 2.05 | yes |
| regulator block, loop | ff_rcwcs_cold | Regulator phase margin (deg) | 73.9 | ≥ 45 | yes |
| regulator block, loop | ff_rcwcs_cold | Regulator crossover (MHz) | 2.567 |  |  |
| regulator block, loop | ff_rcwcs_cold | VREG, operating point (V) | 1.999 | 1.95 to 2.05 | yes |
| regulator block, power-down | ff_cold | Power-down current (uA) | 0.000783 | ≤ 2 | yes |
| regulator block, power-down | ff_hot_low | Power-down current (uA) | 0.0114 | ≤ 2 | yes |
| regulator block, power-down | ss_cold_high | Power-down current (uA) | 5.04e-05 | ≤ 2 | yes |
| regulator block, power-down | ss_rcbcs_hot | Power-down current (uA) | 0.00767 | ≤ 2 | yes |
| regulator block, power-down | ff_rcwcs_cold | Power-down current (uA) | 0.000783 | ≤ 2 | yes |
| regulator block, ripple | ff_cold | Regulator rejection, 1 to 100 MHz (dB) | 21.4 |  |  |
| regulator block, ripple | ff_hot_low | Regulator rejection, 1 to 100 MHz (dB) | 15.1 |  |  |
| regulator block, ripple | ss_cold_high | Regulator rejection, 1 to 100 MHz (dB) | 22.2 |  |  |
| regulator block, ripple | ss_rcbcs_hot | Regulator rejection, 1 to 100 MHz (dB) | 14.1 |  |  |
| regulator block, ripple | ff_rcwcs_cold | Regulator rejection, 1 to 100 MHz (dB) | 22.5 |  |  |
| power control, comparator | ff_cold | FB threshold, share of VREF (%) | 91.4 |  |  |
| power control, comparator | ff_hot_low | FB threshold, share of VREF (%) | 89.0 |  |  |
| power control, comparator | ss_cold_high | FB threshold, share of VREF (%) | 91.9 |  |  |
| power control, comparator | ss_rcbcs_hot | FB threshold, share of VREF (%) | 88.9 |  |  |
| power control, comparator | ff_rcwcs_cold | FB threshold, share of VREF (%) | 91.9 |  |  |
| power control, power-down | ff_cold | Power-down current (uA) | 0.000626 | ≤ 2 | yes |
| power control, power-down | ff_hot_low | Power-down current (uA) | 0.00153 | ≤ 2 | yes |
| power control, power-down | ss_cold_high | Power-down current (uA) | 0.000708 | ≤ 2 | yes |
| power control, power-down | ss_rcbcs_hot | Power-down current (uA) | 0.00123 | ≤ 2 | yes |
| power control, power-down | ff_rcwcs_cold | Power-down current (uA) | 0.000626 | ≤ 2 | yes |

## 4 Macro, small signal

The macro's loop, S-parameter, noise and supply-ripple benches run unchanged at every crossing, with the sign-off post scripts. Each is an operating point and an AC analysis and takes seconds. The results are the following.

Run on 2026-12-25 15:18 UTC by `make crossings PART=small_signal`, in 0.9 min with 2 runs at a time. Netlists, from the run folders: extracted lna_core and schematic ldo_error_amp, ldo_output_stage, power_control.

| Case | Corner | Figure | Value | Limit | Meets |
|---|---|---|---|---|---|
| macro loops | ff_cold | Pair's loop phase margin (deg) | 71.8 | ≥ 45 | yes |
| macro loops | ff_cold | Regulator phase margin (deg) | 89.5 | ≥ 45 | yes |
| macro loops | ff_hot_low | Pair's loop phase margin (deg) | 79.6 | ≥ 45 | yes |
| macro loops | ff_hot_low | Regulator phase margin (deg) | 89.8 | ≥ 45 | yes |
| macro loops | ss_cold_high | Pair's loop phase margin (deg) | 71.7 | ≥ 45 | yes |
| macro loops | ss_cold_high | Regulator phase margin (deg) | 91.1 | ≥ 45 | yes |
| macro loops | ss_rcbcs_hot | Pair's loop phase margin (deg) | 77.0 | ≥ 45 | yes |
| macro loops | ss_rcbcs_hot | Regulator phase margin (deg) | 89.0 | ≥ 45 | yes |
| macro loops | ff_rcwcs_cold | Pair's loop phase margin (deg) | 72.8 | ≥ 45 | yes |
| macro loops | ff_rcwcs_cold | Regulator phase margin (deg) | 91.0 | ≥ 45 | yes |
| macro S-parameters | ff_cold | S21, worst 0.3 to 3 GHz (dB) | 17.1 | ≥ 13 | yes |
| macro S-parameters | ff_cold | S11, worst 0.3 to 3 GHz (dB) | -9.324 | ≤ -10 | **no** |
| macro S-parameters | ff_cold | Largest HBT Vce (V) | 0.968 | ≤ 1.5 | yes |
| macro S-parameters | ff_cold | Stability factor mu, 0.1 to 10 GHz | 1.332 |  |  |
| macro S-parameters | ff_hot_low | S21, worst 0.3 to 3 GHz (dB) | 15.3 | ≥ 13 | yes |
| macro S-parameters | ff_hot_low | S11, worst 0.3 to 3 GHz (dB) | -12.4 | ≤ -10 | yes |
| macro S-parameters | ff_hot_low | Largest HBT Vce (V) | 0.876 | ≤ 1.5 | yes |
| macro S-parameters | ff_hot_low | Stability factor mu, 0.1 to 10 GHz | 1.335 |  |  |
| macro S-parameters | ss_cold_high | S21, worst 0.3 to 3 GHz (dB) | 16.4 | ≥ 13 | yes |
| macro S-parameters | ss_cold_high | S11, worst 0.3 to 3 GHz (dB) | -13.0 | ≤ -10 | yes |
| macro S-parameters | ss_cold_high | Largest HBT Vce (V) | 0.953 | ≤ 1.5 | yes |
| macro S-parameters | ss_cold_high | Stability factor mu, 0.1 to 10 GHz | 1.264 |  |  |
| macro S-parameters | ss_rcbcs_hot | S21, worst 0.3 to 3 GHz (dB) | 15.0 | ≥ 13 | yes |
| macro S-parameters | ss_rcbcs_hot | S11, worst 0.3 to 3 GHz (dB) | -12.6 | ≤ -10 | yes |
| macro S-parameters | ss_rcbcs_hot | Largest HBT Vce (V) | 0.873 | ≤ 1.5 | yes |
| macro S-parameters | ss_rcbcs_hot | Stability factor mu, 0.1 to 10 GHz | 1.323 |  |  |
| macro S-parameters | ff_rcwcs_cold | S21, worst 0.3 to 3 GHz (dB) | 17.0 | ≥ 13 | yes |
| macro S-parameters | ff_rcwcs_cold | S11, worst 0.3 to 3 GHz (dB) | -11.8 | ≤ -10 | yes |
| macro S-parameters | ff_rcwcs_cold | Largest HBT Vce (V) | 0.940 | ≤ 1.5 | yes |
| macro S-parameters | ff_rcwcs_cold | Stability factor mu, 0.1 to 10 GHz | 1.270 |  |  |
| macro noise | ff_cold | Noise figure, worst 0.3 to 3 GHz (dB) | 1.587 | ≤ 4 | yes |
| macro noise | ff_hot_low | Noise figure, worst 0.3 to 3 GHz (dB) | 2.376 | ≤ 4 | yes |
| macro noise | ss_cold_high | Noise figure, worst 0.3 to 3 GHz (dB) | 1.759 | ≤ 4 | yes |
| macro noise | ss_rcbcs_hot | Noise figure, worst 0.3 to 3 GHz (dB) | 2.747 | ≤ 4 | yes |
| macro noise | ff_rcwcs_cold | Noise figure, worst 0.3 to 3 GHz (dB) | 1.433 | ≤ 4 | yes |
| macro supply ripple | ff_cold | Supply rejection, 1 to 100 MHz (dB) | 48.7 | ≥ 26 | yes |
| macro supply ripple | ff_hot_low | Supply rejection, 1 to 100 MHz (dB) | 50.6 | ≥ 26 | yes |
| macro supply ripple | ss_cold_high | Supply rejection, 1 to 100 MHz (dB) | 51.8 | ≥ 26 | yes |
| macro supply ripple | ss_rcbcs_hot | Supply rejection, 1 to 100 MHz (dB) | 50.9 | ≥ 26 | yes |
| macro supply ripple | ff_rcwcs_cold | Supply rejection, 1 to 100 MHz (dB) | 50.1 | ≥ 26 | yes |

## 5 Macro, wake and power-down

The macro's wake and power-down benches run unchanged at every crossing, with the sign-off post script. The results are the following.

Run on 2026-12-25 15:19 UTC by `make crossings PART=macro`, in 9.6 min with 2 runs at a time. Netlists, from the run folders: extracted lna_core and schematic ldo_error_amp, ldo_output_stage, power_control.

| Case | Corner | Figure | Value | Limit | Meets |
|---|---|---|---|---|---|
| macro wake | ff_cold | Gain at 1 GHz after wake-up (dB) | 17.3 | ≥ 13 | yes |
| macro wake | ff_cold | Wake-up to within 0.5 dB (ns) | 250 | ≤ 1000 | yes |
| macro wake | ff_cold | Largest HBT Vce (V) | 1.070 | ≤ 1.5 | yes |
| macro wake | ff_cold | VREG after wake-up (V) | 1.999 | 1.95 to 2.05 | yes |
| macro wake | ff_cold | Active power (mW) | 26.3 |  |  |
| macro wake | ff_hot_low | Gain at 1 GHz after wake-up (dB) | 15.5 | ≥ 13 | yes |
| macro wake | ff_hot_low | Wake-up to within 0.5 dB (ns) | 390 | ≤ 1000 | yes |
| macro wake | ff_hot_low | Largest HBT Vce (V) | 0.962 | ≤ 1.5 | yes |
| macro wake | ff_hot_low | VREG after wake-up (V) | 1.999 | 1.95 to 2.05 | yes |
| macro wake | ff_hot_low | Active power (mW) | 23.6 |  |  |
| macro wake | ss_cold_high | Gain at 1 GHz after wake-up (dB) | 16.7 | ≥ 13 | yes |
| macro wake | ss_cold_high | Wake-up to within 0.5 dB (ns) | 383 | ≤ 1000 | yes |
| macro wake | ss_cold_high | Largest HBT Vce (V) | 1.055 | ≤ 1.5 | yes |
| macro wake | ss_cold_high | VREG after wake-up (V) | 2.000 | 1.95 to 2.05 | yes |
| macro wake | ss_cold_high | Active power (mW) | 21.8 |  |  |
| macro wake | ss_rcbcs_hot | Gain at 1 GHz after wake-up (dB) | 15.3 | ≥ 13 | yes |
| macro wake | ss_rcbcs_hot | Wake-up to within 0.5 dB (ns) | 431 | ≤ 1000 | yes |
| macro wake | ss_rcbcs_hot | Largest HBT Vce (V) | 0.955 | ≤ 1.5 | yes |
| macro wake | ss_rcbcs_hot | VREG after wake-up (V) | 1.999 | 1.95 to 2.05 | yes |
| macro wake | ss_rcbcs_hot | Active power (mW) | 23.1 |  |  |
| macro wake | ff_rcwcs_cold | Gain at 1 GHz after wake-up (dB) | 17.2 | ≥ 13 | yes |
| macro wake | ff_rcwcs_cold | Wake-up to within 0.5 dB (ns) | 339 | ≤ 1000 | yes |
| macro wake | ff_rcwcs_cold | Largest HBT Vce (V) | 1.056 | ≤ 1.5 | yes |
| macro wake | ff_rcwcs_cold | VREG after wake-up (V) | 2.000 | 1.95 to 2.05 | yes |
| macro wake | ff_rcwcs_cold | Active power (mW) | 22.2 |  |  |
| macro power-down | ff_cold | Power-down current (uA) | 0.00308 | ≤ 2 | yes |
| macro power-down | ff_hot_low | Power-down current (uA) | 0.00851 | ≤ 2 | yes |
| macro power-down | ss_cold_high | Power-down current (uA) | 0.00243 | ≤ 2 | yes |
| macro power-down | ss_rcbcs_hot | Power-down current (uA) | 0.00423 | ≤ 2 | yes |
| macro power-down | ff_rcwcs_cold | Power-down current (uA) | 0.00316 | ≤ 2 | yes |

## 6 Stress runs at ss_cold

The wake and power-down benches run at ss_cold with the fastest and slowest VDD33 ramps taken as realistic, 100 ns and 10 us. The 10 us ramp is ten times the longest internal settling (the precharge timeout of about 500 ns and the soft start), so a slower ramp is quasi-static and behaves as it does. While the rail ramps EN comes from logic on the same rail, so its high level follows the ramp. EN is toggled before the rail settles, low again during the precharge and then high again. In the wake runs the wake-up time counts from the later of the last EN rise and VDD33 reaching 99 % of its level, and the 10 us wake run takes a 50 ps step limit, which reads the gain about 0.07 dB low. The power-down current is the larger of the settled averages in the 2 us before and after the last aborted burst. PRE's level as EN first falls shows whether that fall came during the precharge (PRE high, at VDD33), and the time of PRE's last fall places the VREF step after it. The cases are the following.

| Case | VDD33 ramp | EN | VREF |
|---|---|---|---|
| wake, 100 ns ramp, EN toggled | 100 ns | rises at 60 ns, low from 200 to 300 ns, falls at 1600 ns | 1.2 V |
| wake, 10 us ramp, EN toggled | 10 us | rises at 9.3 us, low from 9.5 to 9.7 us, falls at 11.4 us | 1.2 V |
| wake, VREF low at EN rise | none | 100 to 2400 ns | 0 V until 300 ns, 1.2 V from 400 ns |
| wake, VREF 1.1 to 1.2 V after PRE | none | 100 to 2400 ns | 1.1 V, 1.2 V from 810 ns |
| power-down, 100 ns ramp | 100 ns | 150 ns burst at 4 us | 1.2 V |
| power-down, 10 us ramp | 10 us | 150 ns burst at 14 us | 1.2 V |
| power-down, 100 ns ramp, EN toggled | 100 ns | high 60 to 200 ns and 300 to 450 ns, 150 ns burst at 4 us | 1.2 V |
| power-down, 10 us ramp, EN toggled | 10 us | high 7 to 7.2 us and 7.4 to 7.55 us, 150 ns burst at 14 us | 1.2 V |
| power-down, VREF 1.1 to 1.2 V | 1 us | 150 ns burst at 6 us | 1.1 V, 1.2 V from 7.01 us |

The results are the following.

Run on 2026-12-25 15:29 UTC by `make crossings PART=stress`, in 16.1 min with 2 runs at a time. Netlists, from the run folders: extracted lna_core and schematic ldo_error_amp, ldo_output_stage, power_control.

| Case | Corner | Figure | Value | Limit | Meets |
|---|---|---|---|---|---|
| wake, 10 us ramp, EN toggled | ss_cold | Gain at 1 GHz after wake-up (dB) | 16.6 | ≥ 13 | yes |
| wake, 10 us ramp, EN toggled | ss_cold | Wake-up to within 0.5 dB (ns) | 338 | ≤ 1000 | yes |
| wake, 10 us ramp, EN toggled | ss_cold | Largest HBT Vce (V) | 1.048 | ≤ 1.5 | yes |
| wake, 10 us ramp, EN toggled | ss_cold | VREG after wake-up (V) | 1.999 | 1.95 to 2.05 | yes |
| wake, 10 us ramp, EN toggled | ss_cold | VREG, highest in the run (V) | 2.041 | ≤ 2.05 | yes |
| wake, 10 us ramp, EN toggled | ss_cold | PRE as EN first falls (V) | 2.850 |  |  |
| wake, 10 us ramp, EN toggled | ss_cold | PRE's last fall, time in the run (ns) | 10237 |  |  |
| wake, VREF low at EN rise | ss_cold | Gain at 1 GHz after wake-up (dB) | 16.7 | ≥ 13 | yes |
| wake, VREF low at EN rise | ss_cold | Wake-up to within 0.5 dB (ns) | 1080 | ≤ 1000 | **no** |
| wake, VREF low at EN rise | ss_cold | Largest HBT Vce (V) | 1.038 | ≤ 1.5 | yes |
| wake, VREF low at EN rise | ss_cold | VREG after wake-up (V) | 2.005 | 1.95 to 2.05 | yes |
| wake, VREF low at EN rise | ss_cold | VREG, highest in the run (V) | 2.031 | ≤ 2.05 | yes |
| wake, VREF low at EN rise | ss_cold | PRE as EN first falls (V) | 2.14e-07 |  |  |
| wake, VREF low at EN rise | ss_cold | PRE's last fall, time in the run (ns) | 185 |  |  |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | Gain at 1 GHz after wake-up (dB) | 16.7 | ≥ 13 | yes |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | Wake-up to within 0.5 dB (ns) | 722 | ≤ 1000 | yes |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | Largest HBT Vce (V) | 1.049 | ≤ 1.5 | yes |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | VREG after wake-up (V) | 1.999 | 1.95 to 2.05 | yes |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | VREG, highest in the run (V) | 1.999 | ≤ 2.05 | yes |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | PRE as EN first falls (V) | 2.13e-07 |  |  |
| wake, VREF 1.1 to 1.2 V after PRE | ss_cold | PRE's last fall, time in the run (ns) | 588 |  |  |
| wake, 100 ns ramp, EN toggled | ss_cold | Gain at 1 GHz after wake-up (dB) | 16.7 | ≥ 13 | yes |
| wake, 100 ns ramp, EN toggled | ss_cold | Wake-up to within 0.5 dB (ns) | 531 | ≤ 1000 | yes |
| wake, 100 ns ramp, EN toggled | ss_cold | Largest HBT Vce (V) | 1.046 | ≤ 1.5 | yes |
| wake, 100 ns ramp, EN toggled | ss_cold | VREG after wake-up (V) | 2.001 | 1.95 to 2.05 | yes |
| wake, 100 ns ramp, EN toggled | ss_cold | VREG, highest in the run (V) | 2.041 | ≤ 2.05 | yes |
| wake, 100 ns ramp, EN toggled | ss_cold | PRE as EN first falls (V) | 3.000 |  |  |
| wake, 100 ns ramp, EN toggled | ss_cold | PRE's last fall, time in the run (ns) | 832 |  |  |
| power-down, 10 us ramp | ss_cold | Power-down current (uA) | 0.00345 | ≤ 2 | yes |
| power-down, 10 us ramp | ss_cold | Largest HBT Vce (V) | 0.247 | ≤ 1.5 | yes |
| power-down, 10 us ramp | ss_cold | VREG, highest in the run (V) | 0.276 | ≤ 2.05 | yes |
| power-down, 10 us ramp | ss_cold | PRE as EN first falls (V) | 3.000 |  |  |
| power-down, 10 us ramp | ss_cold | PRE's last fall, time in the run (ns) | 14153 |  |  |
| power-down, 10 us ramp, EN toggled | ss_cold | Power-down current (uA) | 0.00345 | ≤ 2 | yes |
| power-down, 10 us ramp, EN toggled | ss_cold | Largest HBT Vce (V) | 0.239 | ≤ 1.5 | yes |
| power-down, 10 us ramp, EN toggled | ss_cold | VREG, highest in the run (V) | 0.267 | ≤ 2.05 | yes |
| power-down, 10 us ramp, EN toggled | ss_cold | PRE as EN first falls (V) | 2.160 |  |  |
| power-down, 10 us ramp, EN toggled | ss_cold | PRE's last fall, time in the run (ns) | 14153 |  |  |
| power-down, 100 ns ramp | ss_cold | Power-down current (uA) | 0.00345 | ≤ 2 | yes |
| power-down, 100 ns ramp | ss_cold | Largest HBT Vce (V) | 0.247 | ≤ 1.5 | yes |
| power-down, 100 ns ramp | ss_cold | VREG, highest in the run (V) | 0.276 | ≤ 2.05 | yes |
| power-down, 100 ns ramp | ss_cold | PRE as EN first falls (V) | 3.000 |  |  |
| power-down, 100 ns ramp | ss_cold | PRE's last fall, time in the run (ns) | 4153 |  |  |
| power-down, 100 ns ramp, EN toggled | ss_cold | Power-down current (uA) | 0.00468 | ≤ 2 | yes |
| power-down, 100 ns ramp, EN toggled | ss_cold | Largest HBT Vce (V) | 0.271 | ≤ 1.5 | yes |
| power-down, 100 ns ramp, EN toggled | ss_cold | VREG, highest in the run (V) | 0.301 | ≤ 2.05 | yes |
| power-down, 100 ns ramp, EN toggled | ss_cold | PRE as EN first falls (V) | 3.000 |  |  |
| power-down, 100 ns ramp, EN toggled | ss_cold | PRE's last fall, time in the run (ns) | 4153 |  |  |
| power-down, VREF 1.1 to 1.2 V | ss_cold | Power-down current (uA) | 0.00266 | ≤ 2 | yes |
| power-down, VREF 1.1 to 1.2 V | ss_cold | Largest HBT Vce (V) | 0.247 | ≤ 1.5 | yes |
| power-down, VREF 1.1 to 1.2 V | ss_cold | VREG, highest in the run (V) | 0.275 | ≤ 2.05 | yes |
| power-down, VREF 1.1 to 1.2 V | ss_cold | PRE as EN first falls (V) | 3.000 |  |  |
| power-down, VREF 1.1 to 1.2 V | ss_cold | PRE's last fall, time in the run (ns) | 6153 |  |  |

## 7 Large signal

The wake bench runs at ss_cold and at ff_cold with the 1 GHz tone stepped up from -30 dBm in 3 dB steps, until a Vce passes 1.5 V or the tone reaches -6 dBm. Each step gives the largest Vce over the whole run and the gain after wake-up, whose drop from the -30 dBm step is the compression. The steps are the following.

Run on 2026-12-25 16:08 UTC by `CROSSINGS_WORKERS=7 make crossings PART=large_signal`, in 35.6 min with 7 runs at a time. Netlists, from the run folders: extracted lna_core and schematic ldo_error_amp, ldo_output_stage, power_control.

| Corner | Input (dBm) | Largest Vce (V) | Gain (dB) | Compression (dB) | VREG (V) | Vce ≤ 1.5 V |
|---|---|---|---|---|---|---|
| ss_cold | -30 | 1.24616 | 16.6 | 0 | 2.001 | yes |
| ss_cold | -27 | 1.32119 | 16.3 | 0.363 | 2.001 | yes |
| ss_cold | -24 | 1.37458 | 15.5 | 1.124 | 2.000 | yes |
| ss_cold | -21 | 1.40483 | 14.5 | 2.165 | 1.999 | yes |
| ss_cold | -18 | 1.37248 | 12.7 | 3.904 | 2.000 | yes |
| ss_cold | -15 | 1.44871 | 10.1 | 6.542 | 1.999 | yes |
| ss_cold | -12 | 1.49003 | 6.942 | 9.692 | 1.998 | yes |
| ss_cold | -9 | 1.49927 | 3.512 | 13.1 | 1.998 | yes |
| ss_cold | -6 | 1.50432 | 0.0882 | 16.5 | 1.998 | **no** |
| ff_cold | -30 | 1.26500 | 17.2 | 0 | 1.999 | yes |
| ff_cold | -27 | 1.33180 | 16.9 | 0.348 | 1.999 | yes |
| ff_cold | -24 | 1.38697 | 16.2 | 1.056 | 1.999 | yes |
| ff_cold | -21 | 1.40768 | 15.2 | 1.988 | 1.999 | yes |
| ff_cold | -18 | 1.40766 | 13.8 | 3.463 | 1.999 | yes |
| ff_cold | -15 | 1.47348 | 11.2 | 5.977 | 1.999 | yes |
| ff_cold | -12 | 1.54035 | 8.270 | 8.944 | 1.999 | **no** |

The largest input at which every Vce stays at or below 1.5 V is the following.

| Corner | Largest input with every Vce ≤ 1.5 V | Sweep ended because |
|---|---|---|
| ss_cold | -9 dBm | Vce reached 1.50432 V at -6 dBm |
| ff_cold | -15 dBm | Vce reached 1.54035 V at -12 dBm |

## 8 Misses

Every figure that misses its limit, and every run that failed, is listed below.

- drawn core alone, S-parameters, ff_cold: S11, worst 0.3 to 3 GHz -8.992 dB against ≤ -10
- core block, S-parameters, ff_cold: S11, worst 0.3 to 3 GHz -9.292 dB against ≤ -10
- macro S-parameters, ff_cold: S11, worst 0.3 to 3 GHz -9.324 dB against ≤ -10
- wake, VREF low at EN rise, ss_cold: Wake-up to within 0.5 dB 1080 ns against ≤ 1000
- large signal, ss_cold, -6 dBm: largest HBT Vce 1.50432 V against ≤ 1.5
- large signal, ff_cold, -12 dBm: largest HBT Vce 1.54035 V against ≤ 1.5
