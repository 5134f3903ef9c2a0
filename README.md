# Inductorless wideband LNA macro for IHP SG13G2

## 1 Design

The macro is a low-noise amplifier for 0.3 to 3 GHz in the receive path of a duty-cycled radio. A two-stage npn13G2 shunt-series feedback pair gives a 50 ohm input and about 16 dB of gain without inductors. Its own LDO makes a quiet 2.0 V rail (VREG) from the chip's shared 3.3 V rail, and a power-control block turns everything off from the EN pin and brings the gain back within 1 us of the enable edge.

```
VDD33 ─┬───────────────────────┬────────────────────────────┐
       │                       │                            │
  ┌────┴──────────┐  ENA  ┌────┴───────────┐ GATE  ┌────────┴─────────┐
EN┤ power_control ├──────►│ ldo_error_amp  ├──────►│ ldo_output_stage │
  │ EN, PRE latch │  PRE  │ 2-stage Miller │◄──────┤ PMOS pass, FB    │
  └───┬───────────┘──────►│ soft start     │  FB   │ divider, bank,   │
      │  FB sense         └────┬───────────┘       └────────┬─────────┘
      │                        VREF pin                     │ VREG 2.0 V
      │                                   ┌─────────────────┴──────────┐
      └──────────────── FAST ────────────►│ lna_core (drawn)           │
                                RFIN ────►│ Cin, T1 + cascode T1C, T2  │────► RFOUT
                                          │ with its sink, RF with CF, │
                                          │ replica bias, c1 clamp,    │
                                          │ fast start, Cout           │
                                          └────────────────────────────┘
```

The pair's DC and RF paths are split. RF is AC-coupled through CF, so the T2 emitter level is free of the T1 base, and T1 carries a common-base cascode. T2 takes its DC current from a sink of its own at its emitter (ve2), and its series feedback RE is AC-coupled through 12.3 pF, so T2's current and headroom follow neither Ic1 nor the drop on RC1. Together they keep every collector-emitter voltage near 1.0 V from a 2.0 V rail, settled and through wake-up and power-down, while the loop still sets the match. A 3 fF phantom-zero capacitor across RF adds to the loop's margin with the source open (the placement sweep in `doc/design_review.rst`).

The replica bias is a 1:5 copy of T1 fed with a constant-gm current. A PTAT cell sets the delta-Vbe of two npn13G2 groups (QA at four times QB's current in a quarter of its area, so ln 16) across RPTAT, five units of RC1's own resistor, and a PMOS mirror passes 0.5 mA of it to the replica. The loop gain gm1·RC1 is then the ratio 100·ln 16·RC1/RPTAT, about 27.7, at every corner and temperature, and the match moves only with RF's own corner. The RC1 drop is PTAT instead, 0.57 V at -40 C to 0.88 V at 85 C. The cell also rests at zero current, so an all-MOS start-up pulls the mirror gate down until one mirror unit outruns a 2 uA sink. It starts as VREG passes about 1.3 to 1.5 V, and until then QB carries the whole rail, which is the largest Vce of the wake-up at every corner (1.49 V at ff_cold). The row bias_startup holds its current within 10 % of final from 1 us after EN at every corner.

A PMOS unit of the same mirror feeds 1 mA of Ic1 into the cascode's emitter, where T1C's low impedance hides its 0.4 pF, so RC1 carries 40 % less DC and c1 sits 0.2 to 0.35 V higher while RC1 keeps its AC value. A diode-connected npn13G2 from the cascode's emitter to VSS, off by 0.2 V or more when settled, takes that current whenever a strong input cuts T1 off, which would otherwise pull the node up to VREG.

The cascode base (cb) and the clamp tap (clb) drop a further 0.5 mA PTAT current from the same mirror across RC1's resistor type, so they keep their step to c1 at every corner and hold against the base currents of a strong input. T1 keeps at least 0.56 V. A follower of Nx=4 from clb feeds c1 once a strong input drives it about a Vbe below the tap, which holds c1 above 0.54 V at -8 dBm. Settled, its 25 uA knee lies 0.45 V or more below c1's bias at every corner (row clamp_knee of the core's configuration, section 3).

T2's sink is two npn13G2 halves with 130 ohm of emitter degeneration, mirrored 7:1 from a reference diode that VREG feeds through 4.6 kohm, about 2.6 mA at tt. A 2 kohm and 4 pF filter keeps the reference's noise off the sink's bases. The sink adds about 8 fF to ve2, and its drawn wiring about 4 fF more. The reference is fed from the rail, not from the PTAT mirror, because T2's current must rise with the rail during the precharge, as it did when T2 hung on c1. Fed from the mirror it arrived only with the PTAT cell, PRE ended with the core at about half its current, and VREG sagged to 1.54 V at ff_hot (doc/failures.md, section 1.16). While a strong input cuts T2 off for part of each cycle, ve2 stays at its coupling capacitor's level less the sink's current across RE, so T2's Vce stays near VREG less ve2's bias.

While FAST is high (during the precharge and in power-down) RB1 is bypassed and a second replica, eight diode-connected devices fed 1 mA by the same mirror, holds the T1 base on the replica voltage. It has no loop, so it cannot overshoot while the rail ramps.

Above the regulator's loop crossover the rail is only its bank, and the pair's signal current on it closed a loop through RC1 that lowered mu below 1 between 4 and 9 MHz. A damper in the output stage, an NMOS transconductor of 0.20 to 0.28 mA whose gate follows VREG above 1.5 MHz and whose bias comes from rppd strings, puts a few hundred ohm of real load on the rail from 2 to 30 MHz, and the row stability_wide holds mu at 1 or more from 1 MHz to 30 GHz. Its coupling capacitor is one unit of the bank, so the MIM total is unchanged. PRE and power-down hold it off, and a 5.2 kohm drain resistor caps its current at about 1.5 times its bias during a slow supply ramp (with 3 kohm VREG reached 2.051 V at ff_hot and 3.6 V, `doc/failures.md` section 2.12).

The error amplifier owns the pass gate at every moment. On wake-up its loop follows a soft-start reference, with a feed-forward during PRE, so the rail ramps through the pass device and there is no hand-over step when PRE ends. PRE ends once FB passes about 90 % of VREF and 20 ns more, or after a timeout of about 500 ns, and it can never outlive ENA. The soft start is held at zero until 5/11 of VDD33 passes VREF (about 2.64 V), so with EN tied to a slowly rising VDD33 the rail starts only with headroom and does not overshoot.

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

VREF must be present before EN rises. With VREF late, the precharge ends at once and VREG follows VREF up at the loop's pace. In the stress run at ss_cold with VREF rising from 200 to 300 ns after the EN edge, the gain was back within 0.5 dB only 1244.5 ns after the edge (the deck wake_vref_low run alone with `signoff sim` on commit 9e86af4), with every Vce at or below 1.24 V and VREG at or below 2.03 V. EN may be tied to VDD33, and the rail then starts once VDD33 passes about 2.64 V.

## 3 Results

The present design, with T2 on its own sink, was run through `.ci/run` on a clean clone of commit c0c6ef9 (started 2026-12-26 at 13:50 UTC, empty HOME, CI=true). The core's configuration ended SIGNOFF PASS (section 6). The macro's run had not ended when this datasheet was written, because the new mismatch and strong-input rows made it longer than the session left, so its verdict and the rows still running at 14:47 UTC (the wake runs with mismatch at ss_hot, and the -24 and -8 dBm runs at ss_hot and ff_cold) are not given here. The table below holds the figures of that run's benches that had ended, read from their post scripts' output at each corner on the extracted core.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Gain at 1 GHz after wake-up (dB) | ≥ 13 | 16.85 | 16.59 | 16.44 | 17.08 | 17.25 |
| S21, 0.3 to 3 GHz (dB) | ≥ 13 | 16.49 | 16.28 | 15.94 | 16.54 | 16.68 |
| S11, 0.3 to 3 GHz (dB) | ≤ -10 | -14.86 | -13.56 | -12.48 | -13.64 | -13.04 |
| Noise figure, 0.3 to 3 GHz (dB) | ≤ 4 | 2.16 | 1.98 | 2.78 | 2.42 | 1.72 |
| Supply rejection, 1 to 100 MHz (dB) | ≥ 26 | 46.08 | 46.76 | 46.12 | 45.43 | 44.45 |
| Wake-up time (ns) | ≤ 1000 | 479.5 | 556.5 | 626.5 | 418.5 | 303.5 |
| Largest Vce through wake-up and power-down (V) | ≤ 1.5 | 1.420 | 1.419 | 1.337 | 1.449 | 1.490 |
| VREG after wake-up (V) | 1.95 to 2.05 | 1.995 | 1.992 | 2.001 | 2.003 | 2.005 |
| VREG's peak through wake-up (V) | ≤ 2.05 | 2.007 | 2.015 | 2.004 | 2.006 | 2.010 |
| Active power (mW) | ≤ 32 at tt | 26.49 | 18.33 | 24.34 | 36.39 | 27.90 |
| Largest Vce with a -20 dBm input (V) | ≤ 1.5 | 1.420 | 1.419 | 1.337 | 1.449 | 1.490 |
| Phase margin, pair / regulator (deg) | ≥ 45 | 70.0 / 71.0 | 69.6 / 72.3 | 70.9 / 66.5 | 70.4 / 70.4 | 69.9 / 76.5 |
| mu, lowest from 1 MHz to 30 GHz | ≥ 1 | 1.0005 | 1.0007 | 1.0007 | 1.0004 | 1.0003 |
| Settled Vce (V) | ≤ 1.5 | 0.888 | 0.931 | 0.905 | 0.864 | 0.953 |

The power-down current at ff_hot read 0.0116 uA (limit 2 uA). The -24 dBm runs read 1.337 V (ss_hot), 1.449 V (ff_hot) and 1.490 V (ff_cold), and the -8 dBm runs gave no figure (section 9). Five of the ten wake runs with mismatch at ss_hot had ended at 15:02 UTC, reading 1.328 to 1.345 V. With 20 mismatch samples, S21 read 15.17 dB or more at ss_hot and 15.83 dB at ff_hot, S11 -10.57 dB or less at ss_hot and -12.31 dB at ff_hot, and the settled Vce 1.019 V or less. The mismatch rows at tt (20 samples) read S21 of 15.80 dB or more, S11 of -12.72 dB or less and a settled Vce of 0.984 V or less, and nine of the ten wake samples at ss_cold that had ended read 1.405 to 1.434 V. The model bench's IIP3 read -10.62 dBm at tt, -11.69 dBm at ss_hot and -10.43 dBm at ff_cold, and its input 1 dB compression -20.03, -21.06 and -19.89 dBm at the same corners (the other two corners had not ended). The largest Vce at every corner is QB of the PTAT cell while the rail ramps and the cell has not yet started, 1.490 V at ff_cold, 10 mV inside the limit. The active power at 3.6 V exceeds 32 mW at ff_hot, where the specification does not hold it.

The table that follows is still that of the clean-clone CI run of commit 848b4d1, on the constant-gm design before T2's sink, and is kept until a whole run of the present design has ended.

The table below comes from the run of `signoff run signoff/lna.toml` in the clean-clone CI run of commit 848b4d1 on 2026-12-26 (`.ci/run` with an empty HOME), at the five corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_hot (3.6 V, 85 C) and ff_cold (3.6 V, -40 C). Every bench simulated the drawn core's extracted netlist (capacitance only) inside the macro, with the regulator and control blocks as schematics with estimated wire loads. The signoff tool's own table marks these rows 'met on the schematic', and its report lists the three undrawn blocks as simulated from their SPICE netlists. The column From says whether a figure comes from the extracted core or from the behavioural model (section 4). The run ended SIGNOFF PASS, and the items still open are in section 9. The table is written by `python3 doc/results.py build/signoff/lna` from the run's spec/values.csv. No run of the whole configuration on the core's schematic was made for this commit, so the table has no schematic column.

<!-- results table, written by doc/results.py -->
| Figure | Limit | Unit | From | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz after wake-up, typical corner | ≥ 13 | dB | extracted | 16.97 |  |  |  |  |
| Gain at 1 GHz after wake-up | ≥ 13 | dB | extracted | 16.97 | 16.75 | 16.33 | 17.02 | 17.39 |
| S21, 0.3 to 3 GHz | ≥ 13 | dB | extracted | 16.61 | 16.34 | 15.92 | 16.75 | 17.1 |
| S11, 0.3 to 3 GHz | ≤ -10 | dB | extracted | -13.29 | -12.65 | -11.73 | -12.82 | -12.27 |
| Noise figure from .noise, 0.3 to 3 GHz | ≤ 4 | dB | extracted | 1.985 | 1.811 | 2.579 | 2.233 | 1.57 |
| Output ripple below ripple on the 3.3 V pin, 1 to 100 MHz | ≥ 26 | dB | extracted | 52 | 52.5 | 52.56 | 51.31 | 49.58 |
| Enable edge to gain at 1 GHz within 0.5 dB of final | ≤ 1000 | ns | extracted | 408.5 | 529.5 | 597.5 | 387.5 | 280.5 |
| Largest HBT collector-emitter voltage, settled and during wake-up and power-down | ≤ 1.5 | V | extracted | 1.294 | 1.191 | 1.429 | 1.42 | 1.245 |
| Power-down current from the 3.3 V pin | ≤ 2 | uA | extracted |  |  |  | 0.01174 |  |
| Active power from the 3.3 V pin | ≤ 32 | mW | extracted | 24.73 |  |  |  |  |
| Regulated rail after wake-up | 1.95 to 2.05 | V | extracted | 1.993 | 1.995 | 1.992 | 1.997 | 1.998 |
| Phase margin of the feedback pair's loop, source open and 50 ohm | ≥ 45 | deg | extracted | 77.99 | 77.72 | 78.94 | 78.88 | 77.88 |
| Phase margin of the regulator loop | ≥ 45 | deg | extracted | 91.05 | 92.89 | 89.91 | 89.63 | 91.8 |
| Model gain at 1 GHz against the transistors | ≤ 0.5 | dB | model against extracted | 0.002035 | 0.001872 | 0.002319 | 0.002371 | 0.001969 |
| Input IP3 at 1 GHz, from the model (stretch) | ≥ -10 | dBm | model | -8.503 | -9.999 | -15.6 | -18.03 | -8.906 |
| S21, 0.3 to 3 GHz, mismatch (20 samples, worst) | ≥ 13 | dB | extracted | 15.83 |  |  |  |  |
| S11, 0.3 to 3 GHz, mismatch (20 samples, worst) | ≤ -10 | dB | extracted | -12.1 |  |  |  |  |
| Largest settled HBT collector-emitter voltage, mismatch (20 samples, worst) | ≤ 1.5 | V | extracted | 1.295 |  |  |  |  |
| Largest HBT collector-emitter voltage through wake-up and power-down with a -20 dBm input at 1 GHz | ≤ 1.5 | V | extracted | 1.454 | 1.403 | 1.478 | 1.478 | 1.406 |
| Largest HBT collector-emitter voltage through wake-up and power-down, mismatch, slow and cold (10 samples, worst) | ≤ 1.5 | V | extracted |  | 1.226 |  |  |  |
| Edwards-Sinsky mu of the macro, lowest from 1 MHz to 30 GHz | ≥ 1 |  | extracted | 1 | 1 | 1 | 1 | 1 |
| Largest error of the PTAT cell's current from 1 us after EN rises to EN falling | ≤ 10 | % | extracted | 0.1806 | 0.2399 | 0.1418 | 0.1418 | 0.2369 |
| Largest VREG through a 10 us VDD33 ramp with EN tied to VDD33 | ≤ 2.05 | V | extracted |  |  |  | 2.026 |  |
<!-- end of results table -->

Rows of the project's own close the table: the -20 dBm wake run, the wake run with mismatch at ss_cold, mu from 1 MHz to 30 GHz, the PTAT cell's start-up, and the power-up with EN tied to VDD33 (ff_hot at 3.0 and 3.6 V). The mismatch rows run 20 fixed-seed samples at tt. Outside CI, the sparam bench was also run at ss_hot with 20 samples on the core's schematic (circuits as at commit e2dbed1, 2026-12-25): S11 was -14.58 dB or less and S21 16.03 dB or more. The same run on the extracted core was not made for this design. The extracted netlist holds the replica's four instances as one device with one mismatch draw (section 9), so it would overstate the spread.

The wake-up time is set by the soft-start ramp. The rail starts to move about 60 ns after the EN edge, and then approaches its final value slowly, so at ss_hot PRE ends (FB near 90 % of VREF) about 590 ns after the edge. When FAST falls, VREG steps up by about 0.1 V and the gain is within 0.5 dB of final some 10 ns later.

The curves below come from the clean-clone sign-off run of commit e2dbed1 on 2026-12-25, whose circuits and layout are the present ones, drawn by `doc/plots.py` (`make plots`) from that run's folder, and the layout plot by `layout/plot_layout.py` from the same GDS. They were not drawn again from the run of the table.

![S-parameters over the five corners](doc/sparam.png)

![Noise figure over the five corners](doc/noise.png)

![Gain per carrier cycle and VREG through wake-up and power-down](doc/wake.png)

![Supply rejection over the five corners, with the model's](doc/ripple.png)

The crossing corners (fast and hot at 3.0 V, slow and cold at 3.6 V, and passives against transistors), the stress runs at ss_cold (slowest and fastest rail ramps, EN toggled during the precharge, VREF stepping after PRE) and the large-signal steps are judged outside CI by `signoff run` on `benches/crossings/crossings.toml`. That configuration includes the macro's sign-off configuration, so each row of the specification and of the project that holds at every corner is held at the crossings too, and adds the stress and large-signal rows and the PTAT cell's start-up under the slowest and fastest rail ramps. `benches/crossings/crossings_core.toml` does the same for the drawn core alone. `make crossings` runs both and copies their tables to `doc/crossings.md`, failures included.

Both configurations were run whole by `make crossings`, started on 2026-12-26 at 05:02 UTC on commit 1e349c0, with the circuits of the present design. The core-alone configuration ended SIGNOFF PASS, with S21 of 15.84 dB or more at the nine corners. The macro configuration ended SIGNOFF FAIL, and every row that it missed or could not measure stands in section 9. Every locked row, and every row of the project's own that the sign-off configuration holds, was met at all nine corners, except the -20 dBm row at ff_cold, whose run passed signoff's 30-minute time-out with up to thirteen simulations sharing the machine's eight cores (the other eight corners read 1.370 to 1.485 V). The supply-ramp and power-down stress runs held every limit except the VREG peak of the two rail ramps (2.0545 and 2.0547 V against 2.05 V). The stress runs with VREF low or stepping and every large-signal step at ss_cold gave no figure, because those three decks lacked the powered-down operating-point start that the wake bench has, and at ff_cold the steps from -21 dBm up passed the time-out. The decks have the start and a 60-minute time-out now. Of them only wake_vref_low was run again, alone at ss_cold with `signoff sim` (section 2). The model bench of that run still fitted its cubic from 1 ps tone runs at five corners, and took the 10 ps runs at the four crossing corners, because the bench changed in the working tree while the run went on.

## 4 Behavioural model

The model in `model/lna_model.py` describes the macro as a noisy two-port with a cubic and a supply-ripple path, with scikit-rf for the two-port algebra. Its parameters come from block simulations that the model bench (`benches/model.py`) runs at each corner on the extracted core, and nothing is carried over between runs. The blocks are chained as in the macro. The pair's DC current at 2.0 V loads the regulator, and the regulator's output voltage is the pair's rail.

| Part         | Block simulation                                                             | In the model                                                  |
|--------------|------------------------------------------------------------------------------|---------------------------------------------------------------|
| Two-port     | S-parameters of the pair alone, 0.1 to 10 GHz                                 | the table, with the 100 fF pads in cascade at both ports      |
| Noise        | .noise of the pair with six sources (25, 50 and 100 ohm, 50 ohm with 4 nH or 4 pF in series, 25 ohm with 2 nH), source and load noiseless | Fmin, Rn and Yopt at each frequency, F = Fmin + Rn/Gs \|Ys - Yopt\|², the input pad moving Yopt |
| Nonlinearity | single tone at 1 GHz on the pair alone at -50 to -32 dBm in five steps, read from 15 to 30 ns | G(A) = G0 (1 + k A²), fitted together with a fifth-order term |
| Supply path  | the regulator alone with the pair's DC current, and the pair alone on its rail | VREG over VDD33, divided between the regulator's output impedance and the pair, times RFOUT over VREG |

IIP3 is the available input power per tone at which the cubic's third-order product would equal the fundamental, and the compression point is where |1 + k A²| falls by 1 dB. The cascaded noise figure assumes a mixer with a noise figure of 10 dB (single sideband, for the LNA's output impedance) and a conversion gain of 6 dB, and adds it by Friis with the macro's available gain from 50 ohm. The mixer's gain does not enter a two-stage noise figure. It sets only the chain's gain.

In the same run the bench simulates the whole macro, with the pads and ports of the sparam, ripple and noise benches, and prints the model's gain error at 1 GHz against it. The specification holds that error to 0.5 dB at every corner (the model_agreement row of section 3). The table below comes from the same sign-off run as section 3, from the model bench's record at each corner, except the two-tone row (section 5).

<!-- model table, written by doc/results.py -->
| Figure | Unit | From | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz | dB | model | 16.99 | 16.78 | 16.4 | 17.08 | 17.4 |
| Gain at 1 GHz, whole macro | dB | extracted | 16.99 | 16.78 | 16.4 | 17.08 | 17.4 |
| IIP3 at 1 GHz, cubic | dBm | model | -8.503 | -9.999 | -15.6 | -18.03 | -8.906 |
| IIP3 at 1 GHz, two tones on the whole macro, 1 / 10 MHz apart | dBm | extracted | -7.616 / -8.571 | -8.608 / -9.885 | -15.33 / -15.32 | -17.34 / -17.36 | -7.286 / -8.756 |
| Input 1 dB compression at 1 GHz, cubic | dBm | model | -18.1 | -19.62 | -25.22 | -27.65 | -18.53 |
| Input 1 dB compression at 1 GHz, pair alone, single tone | dBm | extracted | -24.46 | -22.63 | -28.39 | -28.85 | -22.09 |
| Noise figure at 1 GHz | dB | model | 1.623 | 1.465 | 2.098 | 1.73 | 1.172 |
| Noise figure, worst of 0.3 to 3 GHz | dB | model | 1.834 | 1.677 | 2.388 | 2.074 | 1.459 |
| Noise figure, worst of 0.3 to 3 GHz, whole macro | dB | extracted | 1.834 | 1.678 | 2.389 | 2.074 | 1.459 |
| Noise figure at 1 GHz with the mixer | dB | model | 1.965 | 1.819 | 2.43 | 2.073 | 1.535 |
| Supply rejection, worst of 1 to 100 MHz | dB | model | 53.1 | 53.72 | 53.51 | 52.37 | 50.72 |
| Supply rejection, worst of 1 to 100 MHz, whole macro | dB | extracted | 52 | 52.5 | 52.56 | 51.31 | 49.58 |
<!-- end of model table -->

The model's gain is within 0.002 dB of the whole macro at every corner, because the macro's RF path is the pair between its pads, and the pair's rail in its block run is the regulator block's own output (1.998 V at every corner). The model's noise figure matches the macro's within 0.001 dB. Both leave out the load's noise, as a cascade needs, while the sign-off noise bench of section 3 counts the 50 ohm load at the bench temperature and reads higher. The model's supply rejection reads 0.9 to 1.2 dB above the macro's. The regulator's block run drives ENA and PRE from sources where the macro has the control block, and the difference was not traced further.

The cubic comes from the pair's own tone runs, read within 30 ns of the tone's start, before the bias network (T1's base settles in about 1 us) can follow the tone. It is the pair's nonlinearity with its bias held at the operating point, and it describes the macro near small signal only. The same cubic fitted to settled runs of the whole macro, in which the bias and the rail follow the tone, is the record `make settled_tone` of section 5, since those runs take about 12 minutes each. When cold and at tt the gain stays nearly flat up to -32 dBm and then falls steeply, more like a clip than a cubic, so the cubic's compression point lies far above the pair's own single-tone compression. When hot the clamp on c1 sits close to its bias (section 1). The pair's own compression point is the one to design with, and the two-tone record of section 5 is the intercept measured on the transistors. With the bias held, the cubic's IIP3 lies 2.3 dB (tt), 4.6 dB (ss_cold) and 8.6 dB (ff_cold) below that of the settled tones of the same circuits (section 5). When hot the two cubics agree within 0.5 dB. The two-tone intercepts lie between the two cubics when cold and at tt, and all three agree within 0.7 dB when hot. The stretch row for IIP3 (-10 dBm) is met by the model at tt, ss_cold (by 0.001 dB) and ff_cold, and missed at ss_hot and ff_hot.

The curves below sweep the mixer's noise figure for the macro at each corner, from the run of commit e2dbed1, whose model differs from the present one only in its cubic. The dashed line is the 10 dB that the table assumes.

![Cascaded noise figure against the mixer's](doc/cascade.png)

## 5 Linearity and largest input

The two-tone and settled single-tone records below were made on the constant-gm design, before T2 had its own sink and before the cascode's bleed and the stronger clamp, so they describe that design. Neither has been run on the present one. The present design's compression and IIP3 come from the model bench of the sign-off run (section 4).

The two-tone record (`make two_tone`) is the configuration `benches/linearity/two_tone.toml`, judged by `signoff run` at the five corners of the specification and at tone spacings of 1 and 10 MHz. It repeats the five sign-off corners and adds the two_tone bench and four rows of its own, so that the record is not a whole sign-off run. The bench drives the whole macro, with the extracted core, with two equal tones at 1 GHz and 1 GHz plus the spacing, and reads the fundamentals and the third-order products one spacing below and above them on exact DFT bins, with `reltol=1e-6` and a 10 ps step. Each run settles for 1.5 us and then reads whole beat periods, 200 ns at least. The slowest bias node is T1's base, fed through RB1 and loaded by Cin and by CF times the loop gain, and a 2 uA step there fell to 1/e⁵ after 1.03 us at tt and 1.20 us at ss_cold (step runs on the macro with the schematic core, 2026-12-25). The settled single tones below wait the same 1.5 us. The products rise 3 dB per dB only below about -49 dBm per tone, because fifth-order products are within 18 dB of the third-order ones near -40 dBm, so the run uses -58 and -52 dBm per tone. A third run with the first tone alone gives the numerical floor in the product bins. The rows hold the third-order slope within 3 ± 0.3, the fundamental's within 1 ± 0.1 and the products at least 20 dB above the floor, and print IIP3 against the stretch row's -10 dBm. `make two_tone` copies the run's `spec/table.md` and `spec/values.csv` into `benches/linearity/results`, with signoff's own `report.json` as `two_tone.json`, whatever the verdict.

The record below is `make two_tone` of 2026-12-25, started on the working tree of commit e2dbed1 with documents changed only, which ended SIGNOFF PASS with the stretch row printed as missed at four of the ten points. Every slope and floor row holds.

| Corner | Spacing | IIP3, worse side | IM3 slope | Fundamental slope | Products above the floor |
|---------|---------|------------------|-----------|-------------------|--------------------------|
| tt | 1 MHz | -7.62 dBm | 3.065 | 0.9999 | 65.1 dB |
| tt | 10 MHz | -8.57 dBm | 3.040 | 0.9999 | 77.9 dB |
| ss_cold | 1 MHz | -8.61 dBm | 3.110 | 0.9999 | 53.7 dB |
| ss_cold | 10 MHz | -9.89 dBm | 3.069 | 0.9999 | 68.2 dB |
| ss_hot | 1 MHz | -15.33 dBm | 3.056 | 0.9993 | 85.2 dB |
| ss_hot | 10 MHz | -15.32 dBm | 3.056 | 0.9993 | 82.3 dB |
| ff_hot | 1 MHz | -17.34 dBm | 3.051 | 0.9989 | 121.5 dB |
| ff_hot | 10 MHz | -17.36 dBm | 3.050 | 0.9989 | 113.7 dB |
| ff_cold | 1 MHz | -7.29 dBm | 3.139 | 1.0000 | 65.0 dB |
| ff_cold | 10 MHz | -8.76 dBm | 3.083 | 0.9999 | 76.6 dB |

The settled single-tone record (`make settled_tone`) is the configuration `benches/linearity/settled_tone.toml`, which shares the five corners of the two-tone record and judges three rows of its own: the gain at -50 dBm (at least 13 dB), and, as stretch rows, the IIP3 (-10 dBm) and the input 1 dB compression (-20 dBm) of the cubic G(A) = G0 (1 + k A²) fitted to single tones at -50, -41 and -32 dBm on the whole macro. Each tone is read after 1.5 us, with `reltol=1e-6` and a 10 ps step, so the bias network and the rail have followed it. These are the runs that fitted the model's cubic until the model bench moved to the pair's short runs to fit the sign-off within its time. `make settled_tone` copies the run's tables into `benches/linearity/settled`, whatever the verdict. The record has not yet been run whole on this design. The one run that ended (started 2026-12-26 05:58 UTC on commit a681ba9, beside the crossing run, ten simulations sharing eight cores) ended SIGNOFF FAIL with no figure, because the first tone at every corner outlasted a 30-minute limit that the bench then set on each simulation. The bench now leaves the time-out to signoff, and the committed record is that failed run. Three other runs were stopped partway, to free the cores for the crossing record and the sign-off. The same three settled tones, with the same settling, step and levels, fitted the model's cubic in the clean-clone sign-off run of commit e2dbed1, whose circuits are the present ones. That run's cubic read the following.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| IIP3 at 1 GHz, cubic of settled tones (dBm) | -6.19 | -5.37 | -15.32 | -17.54 | -0.28 |
| Input 1 dB compression at 1 GHz, same cubic (dBm) | -15.79 | -15.00 | -24.94 | -27.16 | -9.57 |

The 1 MHz spacing reads 0.9 to 1.5 dB above the 10 MHz one when cold and at tt, where the beat moves the bias and the rail, and the two agree within 0.02 dB when hot, where the clamp near c1 sets the intercept. The stretch row (-10 dBm) is met at tt, ss_cold and ff_cold and missed at ss_hot and ff_hot (section 9). The two-tone intercept lies 1.4 to 8.5 dB below the cubic when cold and at tt, where the cubic misses the clip, and within 0.2 dB of it when hot.

The largest input has not been swept on the present design. `make level_sweep` steps a 1 GHz tone from -30 to -8 dBm in 2 dB steps through wake-up at ff_hot, ss_hot and ff_cold and copies its table to `doc/level_sweep.md`, and it was not run (section 9). The sign-off configuration holds every Vce at or below 1.5 V at -20 dBm at every corner and at -24 and -8 dBm at ff_hot, ss_hot and ff_cold. In the clean-clone run of commit c0c6ef9 the -20 dBm run read 1.337 V (ss_hot) to 1.490 V (ff_cold), the largest again QB while the rail ramps, and the -24 dBm runs 1.337 V (ss_hot), 1.449 V (ff_hot) and 1.490 V (ff_cold). Its -8 dBm runs give no figure on the extracted core, because ngspice stops at QB of the PTAT cell as the cell starts (section 9). On the core's schematic a run through -24 and then -8 dBm at ff_hot read 1.348 and 1.409 V.

## 6 Layout

The core (lna_core) is drawn by `layout/lna_core.py` from the kit's PCells, written by `make layout` to build/gds/lna_core.gds. `signoff run signoff/lna_core.toml` in the clean-clone CI run of commit c0c6ef9 ended SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match (88 devices and 5 ports), S21 of the core alone from the regulated rail (VREG 1.95 to 2.05 V) of 15.91 dB or more (ss_hot) at every corner on the extracted netlist, and the c1 clamp's knee 0.449 V (ff_hot) to 0.692 V (ss_cold) below c1's bias against the 0.4 V of the row clamp_knee.

![Drawn core, 462.5 by 286.9 um](doc/layout.png)

The drawn figures are the following.

| Figure                                  | Value                      |
|-----------------------------------------|----------------------------|
| Core size                               | 462.5 by 286.9 um, 132,691 um2 |
| MIM in the core                         | 67,514 um2 in 22 units, about 101 pF |
| MIM in the macro                        | 179,105 um2, of which 97,500 um2 is the regulator's bank and 2,500 um2 the rail damper's coupling capacitor |
| Farthest N+ area from a substrate tie   | 16.5 um (LU.b allows 20 um) |
| Smallest space beside a wide line       | 0.39 um on Metal1 (0.22 um needed), 0.46 um on Metal2 (0.24 um needed), none within reach on Metal3 to TopMetal2 |

The macro's MIM now exceeds the 174,800 um2 that the kit's rule MIM.gR recommends for a whole chip, by the 12,868 um2 that RE's coupling capacitors, the sink's filter, the clamp tap's capacitor and the feed switch's capacitor added. The core's own DRC does not run that rule, and it is left to the chip's integrator. The last two rows come from `make rules` (`layout/rules.py`), which measures LU.b and the wide-metal spacing on the drawn GDS. It counts a substrate tie only where the p+ active carries a contact. T1's four instances and the replica's four form one common-centroid block, with the fast-start diodes beside them. The PTAT cell's ten npn13G2 instances stand in two rows of five with QA at the centre of each, so QA's centroid sits on QB's, and RPTAT's five units are interleaved with RC1's two in one row at the same width and orientation. The PMOS mirror, the cascode's bleed included, is one row of separate instances in a shared n-well, all fingers the same way. T2's sink and its reference diode stand in T2's row beside it, the reference between the sink's two halves, so that ve2's wiring stays short (13.6 fF extracted on ve2, 9.7 fF before the sink). The bottom plates of Cin sit on RFIN and those of Cout on RFOUT, so the base carries only the top plates. Every net of the core is labelled in its top cell, because the benches probe and cut inner nets by name. No MIM unit exceeds 5,625 um2 or 8 pF.

## 7 Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `cells/lna_top.sp` holds the wiring and the estimated wire loads between blocks. It is included by the benches and never listed as a cell. The currents below are rounded from the block benches at tt on the schematics (the core's from core_sparam), not from the sign-off run.

| Block            | Ports                                   | Draws at tt            |
|------------------|-----------------------------------------|------------------------|
| lna_core         | VREG RFIN RFOUT FAST VSS                | about 6.6 mA from VREG |
| ldo_error_amp    | VDD33 INP INN OUT ENA PRE VSS           | about 0.23 mA          |
| ldo_output_stage | VDD33 GATE VREG FB ENA PRE VSS          | 38 uA in the divider, 0.20 to 0.28 mA in the damper |
| power_control    | VDD33 EN FB VREF ENA PRE FAST VSS       | about 12 uA            |

Block benches used while designing are in `benches/blocks`, each run with `signoff sim benches/blocks/BLOCK.toml BENCH --corner CORNER`. They drive one block from bench fixtures, measure with ngspice's own `meas` and `let` lines, and are not part of sign-off, so none of their figures appears in section 3 and their measures have no tests of their own.

## 8 Verification

The sign-off tool `signoff`, installed on the design machines, is required. It runs the benches of `signoff/lna.toml` and `signoff/lna_core.toml` at every corner and holds each figure to the specification's limits, which each configuration includes from its locked limits file. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The benches are plain ngspice decks through `lna_top`. RFIN sees a 50 ohm source and RFOUT a 50 ohm load, each with 100 fF of pad capacitance, and EN is driven through 100 ohm with 1 ns edges.

| Bench       | Method                                                                 |
|-------------|------------------------------------------------------------------------|
| sparam      | operating point, then two-port S-parameters 1 MHz to 30 GHz, and mu over the whole sweep |
| noise       | .noise with the source resistor held at 290 K                          |
| ripple      | AC on VDD33 with EN high                                               |
| stability   | Tian's method, the pair's loop cut at the feedback capacitor's base side (found by its nets) with the source at 50 ohm and open, the regulator's loop cut at FB |
| wake        | transient with a -40 dBm tone at 1 GHz, EN high from 100 to 1400 ns, 25 ps steps to 1620 ns, and the PTAT cell's current from its emitter node |
| wake_mismatch | the wake bench at a 50 ps step, for the Vce of the mismatch samples alone (`doc/failures.md`, section 5.10) |
| wake_strong | the wake bench with a -20 dBm tone                                     |
| wake_level  | the wake bench with the tone's level set by each row, -24 and -8 dBm at ff_hot, ss_hot and ff_cold |
| power_down  | transient, VDD33 ramps with EN low, then a 150 ns EN pulse             |
| power_up    | transient, VDD33 ramps over 10 us with EN tied to it                   |
| model       | the pair and the regulator alone, the model built from them, and the whole macro (section 4) |
| core_sparam | S-parameters of lna_core alone from a regulated rail, FAST low         |

The figures are computed by `benches/post.py`, `benches/stability.py` and `benches/model.py` on top of `benches/measure.py`, and by the model in `model/lna_model.py`. Their tests in `tests/` use signals, loops and two-ports with known answers: a matched attenuator and a series resistor with known gain and noise figure, a cubic with a known intercept, and Friis with unequal stages in both orders. Three planted faults, each a patch applied to a copy, must be caught:

| Fault                                                                 | Caught by             |
|-----------------------------------------------------------------------|-----------------------|
| RFIN and RFOUT swapped in the core's instance line of the top level    | the s21 row           |
| RF written with its width and length swapped (3.9 by 1 um), layout rebuilt from it | the s11 row |
| the via between T2's base and c1 left out of the layout script         | LVS of lna_core       |

The second circuit fault moves the model as well. In a copy with it applied (circuits as at commit 74f2177, before the constant-gm bias), the model bench at tt read a gain of 8.00 dB against 16.26 dB, a cubic IIP3 of +5.2 dBm against -9.75 dBm and a noise figure at 1 GHz of 2.66 dB against 1.68 dB, and the pair no longer compressed by 1 dB up to -17 dBm. That run was outside CI and was not repeated on the present circuit.

The macro has no clocked or synthesised logic. The power control (EN level shift, precharge latch and timeout) is a transistor-level block, simulated with the other blocks in every macro bench at every corner, so no Icarus bench or OpenROAD flow applies to it and none is run.

Two commands set up and run everything on a fresh machine.

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make`       | installs the Python packages, draws the core, runs the nine macro benches at tt side by side without the mismatch samples, and prints their figures (`make CORNER=ss_cold` for another corner) |
| `make check` | the test command: installs the Python packages, draws the core, runs the tests and the rule script, then `signoff run` whole on both configurations side by side, and prints the open items; CI runs it through `.ci/run` |

Longer runs are make targets outside CI: `make schematic` (every macro bench on the core's schematic), `make crossings` (the crossing corners, stress runs and large-signal steps, judged by `signoff run` and recorded in `doc/crossings.md`), `make two_tone` and `make settled_tone` (the two-tone rows and the settled single-tone cubic of section 5 at the five corners, judged by `signoff run` and recorded in `benches/linearity/results` and `benches/linearity/settled`), `make level_sweep` (the largest Vce from -30 to -8 dBm, recorded in `doc/level_sweep.md`) and `make plots` (the curves of sections 3 and 4 and the layout plot, from the last sign-off run). The clean-clone run of `.ci/run` on commit c0c6ef9 had not ended after 46 minutes of `make check`, so the sign-off still takes longer than the 30 minutes that the project allows (section 9). The last run that ended, on commit 848b4d1 before T2's sink and the new rows, took 1948 s. The new rows add ten wake runs at ss_hot with mismatch, forty S-parameter runs with mismatch, and six strong-input wake runs.

## 9 Open items

Everything not yet met or not yet built stands in `signoff/pending`, which `make check` prints after the sign-off runs. The specification's programmable-gain version is not built. The -8 dBm row gives no figure on the extracted core, because ngspice stops at the PTAT cell's QB as the cell starts under that input, and the level sweep has not been run, so the largest input is not stated. T2 still cuts off for part of each cycle under a strong input, which the design review asked to avoid, though its Vce no longer rises with it. The crossing record has not been run on the present design, and its rows from the last run stand there with their cause. The settled single-tone record has not been run whole, and the sign-off takes longer than 30 minutes. Two budgets of the regulator (its crossover window and its own rejection) are missed, though no specification row checks them, and a row marked 'tool:' covers the extracted netlist, which merges the replica's four instances into one device and so one mismatch draw. The aims of an input 1 dB compression of -20 dBm and an IIP3 of -10 dBm (the stretch row) are missed by the model at the corners that had ended (-20.0 to -21.1 dBm and -10.4 to -11.7 dBm), since T2's 2.1 to 3.2 mA bounds the output swing in RC2 and the load. The design review's DR20 to DR22, DR24 to DR28 (beyond T2's sink) and DR33 are later work, each named in `doc/design_review.rst`. Design failures met on the way are kept in `doc/failures.md`, and the review findings with their cover in `doc/design_review.rst`.
