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

The replica bias is a 1:5 copy of T1 fed with a constant-gm current. A PTAT cell sets the delta-Vbe of two npn13G2 groups (QA at four times QB's current in a quarter of its area, so ln 16) across RPTAT, five units of RC1's own resistor, and a PMOS mirror passes 0.5 mA of it to the replica. The loop gain gm1·RC1 is then the ratio 100·ln 16·RC1/RPTAT, about 27.7, at every corner and temperature, and the match moves only with RF's own corner. The RC1 drop is PTAT instead, 0.57 V at -40 C to 0.88 V at 85 C. The cell also rests at zero current, and two all-MOS start-ups pull the mirror gate (pg) down until one mirror unit outruns a 2 uA sink. One runs from VREG and acts whenever the cell is off with the rail up. The other takes its gate drive from FAST, which is at VDD33 from the enable edge, so it holds pg low from the first instant of a wake-up whatever the rail's ramp rate, and QB never holds the ramping rail. The cell's current then follows the rail's headroom up, so Ic1 does not lead the rail. In the wake runs of section 3 it reached half its final value as VREG passed 0.85 to 0.96 V and 90 % by 1.24 to 1.35 V, and QB carried at most 0.97 V. The row bias_startup holds the current within 10 % of final from 1 us after EN at every corner.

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

VREF must be present before EN rises. With VREF late, the precharge ends at once and VREG follows VREF up at the loop's pace. In the stress run at ss_cold with VREF rising from 200 to 300 ns after the EN edge, the gain was back within 0.5 dB 991.5 ns after the edge, 8.5 ns inside the wake-up limit (the deck wake_vref_low run alone with `signoff sim` on 2026-12-27, circuits of commit 985889b), with every Vce at or below 1.22 V and VREG at or below 2.025 V. EN may be tied to VDD33, and the rail then starts once VDD33 passes about 2.64 V.

## 3 Results

The table below comes from the run of `signoff run signoff/lna.toml` in the clean-clone CI run of commit 2678057 on 2026-12-27 (`.ci/run` with an empty HOME and CI=true, started 17:05 UTC), at the five corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_hot (3.6 V, 85 C) and ff_cold (3.6 V, -40 C). Every bench simulated the drawn core's extracted netlist (capacitance only, signoff's own extraction with each device's parallel MOS fingers merged, section 6) inside the macro, with the regulator and control blocks as schematics with estimated wire loads. The signoff tool's own table marks these rows 'met on the schematic', and its report lists the three undrawn blocks as simulated from their SPICE netlists. The column From says whether a figure comes from the extracted core or from the behavioural model (section 4). The macro's run ended SIGNOFF PASS, every row of the specification and of the project met at every corner, and the core's configuration SIGNOFF PASS (section 6). The table is written by `python3 doc/results.py build/signoff/lna` from the run's spec/values.csv. No run of the whole configuration on the core's schematic was made for this commit, so the table has no schematic column; the hot mismatch rows on the schematic are a record of their own (below).

The largest Vce of an ordinary wake-up is the cascode's (c1 to e1c) during the precharge at every corner but ss_hot, where T2's is 5 mV higher, 1.04 to 1.14 V. QB of the PTAT cell carries at most 0.97 V (ff_cold, as EN falls), since the start from FAST holds the mirror gate low from the enable edge (section 1). The -8 dBm row reads 1.457 V at ss_hot, 1.417 V at ff_hot and 1.386 V at ff_cold. At ss_hot the tone's own swing sets it in the settled state (section 5), 43 mV inside the limit, and ten fixed-seed mismatch samples of that run read 1.443 to 1.474 V (`signoff sim` of the wake_level bench with ten samples, 2026-12-27, circuits of commit 2678057). The same samples ended their wake window with VREG at 1.934 to 1.969 V (1.951 V without mismatch), below the regulated range in some of them, which the -8 dBm rows do not judge (the design review's DR35, section 9). Ten wake_mismatch samples at ff_cold, where QB had stood 12 mV inside the limit before the start from FAST, read 1.129 to 1.154 V (`signoff sim` with the bench's own seeds, 2026-12-27, circuits of commit 985889b). The other figures within 50 mV of a limit had ten fixed-seed mismatch samples run at their corner as well (`signoff sim` with ten samples, 2026-12-27, circuits of commit 2678057). The wake bench kept VREG's peak at 2.006 to 2.033 V and the settled rail at 1.982 to 2.007 V at ss_cold, and 2.001 to 2.025 V and 1.996 to 2.020 V at ff_cold. At tt, ss_hot and ff_hot the peak stayed at or below 2.025 V and the settled rail between 1.985 and 2.018 V. Two rows miss under mismatch and stand in section 9. The power-up row read 2.029 to 2.052 V at ff_hot and 3.6 V, two samples above 2.05 V. The core's clamp_knee row read 0.203 to 0.487 V at ff_hot, two samples under 0.4 V. The mismatch samples moved against the run of 8c3cd35 (S11 of the hot samples from -11.10 to -10.53 dB at worst, the settled Vce from 1.190 to 0.987 V): the fixed seeds now draw the MOS mismatch of 20 merged devices instead of 17. The active power at 3.6 V exceeds 32 mW at ff_hot (36.1 mW), where the specification does not hold it. The power-up row read 2.0335 V at 3.0 V and 2.0398 V at 3.6 V, the table giving the worse.

<!-- results table, written by doc/results.py -->
| Figure | Limit | Unit | From | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz after wake-up, typical corner | ≥ 13 | dB | extracted | 16.84 |  |  |  |  |
| Gain at 1 GHz after wake-up | ≥ 13 | dB | extracted | 16.84 | 16.58 | 16.35 | 17.07 | 17.24 |
| S21, 0.3 to 3 GHz | ≥ 13 | dB | extracted | 16.48 | 16.24 | 15.9 | 16.54 | 16.68 |
| S11, 0.3 to 3 GHz | ≤ -10 | dB | extracted | -14.74 | -13.42 | -12.37 | -13.65 | -13.04 |
| Noise figure from .noise, 0.3 to 3 GHz | ≤ 4 | dB | extracted | 2.173 | 1.991 | 2.803 | 2.461 | 1.76 |
| Output ripple below ripple on the 3.3 V pin, 1 to 100 MHz | ≥ 26 | dB | extracted | 46.07 | 46.77 | 46.12 | 45.43 | 44.45 |
| Enable edge to gain at 1 GHz within 0.5 dB of final | ≤ 1000 | ns | extracted | 420.5 | 524.5 | 628.5 | 352.5 | 261.5 |
| Largest HBT collector-emitter voltage, settled and during wake-up and power-down | ≤ 1.5 | V | extracted | 1.092 | 1.125 | 1.08 | 1.038 | 1.139 |
| Power-down current from the 3.3 V pin | ≤ 2 | uA | extracted |  |  |  | 0.01248 |  |
| Active power from the 3.3 V pin | ≤ 32 | mW | extracted | 26.41 |  |  |  |  |
| Regulated rail after wake-up | 1.95 to 2.05 | V | extracted | 1.998 | 1.993 | 2.002 | 2.005 | 2.007 |
| Phase margin of the feedback pair's loop, source open and 50 ohm | ≥ 45 | deg | extracted | 70.43 | 70.04 | 71.29 | 70.81 | 70.31 |
| Phase margin of the regulator loop | ≥ 45 | deg | extracted | 73.02 | 74.53 | 68.19 | 72.27 | 78.72 |
| Model gain at 1 GHz against the transistors | ≤ 0.5 | dB | model against extracted | 1.271e-05 | 0.0002602 | 0.000534 | 0.0003948 | 0.0005812 |
| Input IP3 at 1 GHz, from the model (stretch) | ≥ -10 | dBm | model | -10.64 | -12.01 | -11.72 | -9.514 | -10.43 |
| S21, 0.3 to 3 GHz, mismatch (20 samples, worst) | ≥ 13 | dB | extracted | 15.74 |  |  |  |  |
| S11, 0.3 to 3 GHz, mismatch (20 samples, worst) | ≤ -10 | dB | extracted | -12.6 |  |  |  |  |
| Largest settled HBT collector-emitter voltage, mismatch (20 samples, worst) | ≤ 1.5 | V | extracted | 1 |  |  |  |  |
| Largest HBT collector-emitter voltage through wake-up and power-down with a -24 dBm input at 1 GHz | ≤ 1.5 | V | extracted |  |  | 1.239 | 1.266 | 1.211 |
| Largest HBT collector-emitter voltage through wake-up and power-down with a -8 dBm input at 1 GHz | ≤ 1.5 | V | extracted |  |  | 1.457 | 1.417 | 1.386 |
| Largest HBT collector-emitter voltage through wake-up and power-down with a -20 dBm input at 1 GHz | ≤ 1.5 | V | extracted | 1.249 | 1.243 | 1.297 | 1.269 | 1.209 |
| Largest HBT collector-emitter voltage through wake-up and power-down, mismatch, slow and cold (10 samples, worst) | ≤ 1.5 | V | extracted |  | 1.141 |  |  |  |
| Largest VREG from EN rising to EN falling | ≤ 2.05 | V | extracted | 2.008 | 2.017 | 2.005 | 2.008 | 2.012 |
| S21, 0.3 to 3 GHz, mismatch, hot (20 samples, worst) | ≥ 13 | dB | extracted |  |  | 15.12 | 15.77 |  |
| S11, 0.3 to 3 GHz, mismatch, hot (20 samples, worst) | ≤ -10 | dB | extracted |  |  | -10.53 | -12.69 |  |
| Largest settled HBT collector-emitter voltage, mismatch, hot (20 samples, worst) | ≤ 1.5 | V | extracted |  |  | 0.9819 | 0.9872 |  |
| Largest HBT collector-emitter voltage through wake-up and power-down, mismatch, slow and hot (10 samples, worst) | ≤ 1.5 | V | extracted |  |  | 1.147 |  |  |
| Edwards-Sinsky mu of the macro, lowest from 1 MHz to 30 GHz | ≥ 1 |  | extracted | 1 | 1.001 | 1.001 | 1 | 1 |
| Largest error of the PTAT cell's current from 1 us after EN rises to EN falling | ≤ 10 | % | extracted | 0.1464 | 0.1883 | 0.1404 | 0.1245 | 0.2723 |
| Largest VREG through a 10 us VDD33 ramp with EN tied to VDD33 | ≤ 2.05 | V | extracted |  |  |  | 2.04 |  |
<!-- end of results table -->

Rows of the project's own close the table: the -24 and -8 dBm wake runs at ff_hot, ss_hot and ff_cold, the -20 dBm wake run, the wake runs with mismatch at ss_cold and ss_hot (ten samples each, on the wake_mismatch bench at a 50 ps step), VREG's peak through wake-up, the hot mismatch rows (20 samples at ss_hot and ff_hot), mu from 1 MHz to 30 GHz, the PTAT cell's start-up, and the power-up with EN tied to VDD33 (ff_hot at 3.0 and 3.6 V). The locked mismatch rows run 20 fixed-seed samples at tt. The extracted netlist holds the replica's four instances as one device with one mismatch draw (section 9), so its mismatch rows overstate the replica's spread.

The same hot mismatch rows on the core's schematic, where every npn13G2 instance draws its own mismatch, are the record `make schematic_mismatch` (`doc/schematic_mismatch.md`, started 2026-12-26 18:38 UTC on commit 6c23ec2, before the PTAT cell's start from FAST, ended SIGNOFF FAIL). Its ten wake samples at ss_hot read 1.230 to 1.259 V, against 1.315 to 1.348 V on the extracted core in the CI run of that design. One S-parameter sample (ff_hot, sample 5) found no operating point on the schematic, so its three S-parameter rows have no figure (section 9).

The wake-up time is set by the soft-start ramp. The rail starts to move about 60 ns after the EN edge, and then approaches its final value slowly, so at ss_hot PRE ends (FB near 90 % of VREF) about 590 ns after the edge. When FAST falls, VREG steps up by about 0.1 V and the gain is within 0.5 dB of final some 10 ns later.

The curves below come from the run of the table (the clean-clone CI run of commit 2678057), drawn by `doc/plots.py` (`make plots`) from a copy of that run's folder, and the layout plot by `layout/plot_layout.py` from the GDS of the same commit.

![S-parameters over the five corners](doc/sparam.png)

![Noise figure over the five corners](doc/noise.png)

![Gain per carrier cycle and VREG through wake-up and power-down](doc/wake.png)

![Supply rejection over the five corners, with the model's](doc/ripple.png)

The crossing corners (fast and hot at 3.0 V, slow and cold at 3.6 V, and passives against transistors), the stress runs at ss_cold (slowest and fastest rail ramps, EN toggled during the precharge, VREF stepping after PRE) and the large-signal steps are judged outside CI by `signoff run` on `benches/crossings/crossings.toml`. That configuration includes the macro's sign-off configuration, so each row of the specification and of the project that holds at every corner is held at the crossings too, and adds the stress and large-signal rows and the PTAT cell's start-up under the slowest and fastest rail ramps. `benches/crossings/crossings_core.toml` does the same for the drawn core alone. `make crossings` runs both and copies their tables to `doc/crossings.md`, failures included.

Both configurations were last run whole by `make crossings`, started on 2026-12-26 at 05:02 UTC on commit 1e349c0, on the design before T2's own sink, and the paragraph below gives that run. The macro configuration now also holds slow transistors against best-case passives when cold, at 3.0 V (ss_rcbcs_cold) and 3.6 V (ss_rcbcs_cold_high), where the rail ramps fastest against the PTAT cell's start-up, with the row hbt_vce_passives_cold on the wake bench. On the present design that row reads 1.110 V and 1.141 V (signoff sim of the wake bench at the two corners on 2026-12-27, circuits of commit 985889b). The stress decks wake_ramp_fast, wake_ramp_slow, wake_vref_low, power_down_ramp_fast and power_down_toggle_fast were run alone at ss_cold in the same way and met every row of theirs, VREG peaking at 2.019 V on both rail ramps. The crossing configuration has not been run whole on the present design (section 9).

In the run on 1e349c0 the core-alone configuration ended SIGNOFF PASS, with S21 of 15.84 dB or more at the nine corners. The macro configuration ended SIGNOFF FAIL, and every row that it missed or could not measure stands in section 9. Every locked row, and every row of the project's own that the sign-off configuration holds, was met at all nine corners, except the -20 dBm row at ff_cold, whose run passed signoff's 30-minute time-out with up to thirteen simulations sharing the machine's eight cores (the other eight corners read 1.370 to 1.485 V). The supply-ramp and power-down stress runs held every limit except the VREG peak of the two rail ramps (2.0545 and 2.0547 V against 2.05 V). The stress runs with VREF low or stepping and every large-signal step at ss_cold gave no figure, because those three decks lacked the powered-down operating-point start that the wake bench has, and at ff_cold the steps from -21 dBm up passed the time-out. The decks have the start and a 60-minute time-out now. Of them only wake_vref_low was run again on that design. The model bench of that run still fitted its cubic from 1 ps tone runs at five corners, and took the 10 ps runs at the four crossing corners, because the bench changed in the working tree while the run went on.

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
| Gain at 1 GHz | dB | model | 16.85 | 16.61 | 16.32 | 17.08 | 17.25 |
| Gain at 1 GHz, whole macro | dB | extracted | 16.85 | 16.61 | 16.32 | 17.08 | 17.25 |
| IIP3 at 1 GHz, cubic | dBm | model | -10.64 | -12.01 | -11.73 | -9.514 | -10.43 |
| IIP3 at 1 GHz, two tones on the whole macro, design before T2's own sink, 1 / 10 MHz apart | dBm | extracted | -7.616 / -8.571 | -8.608 / -9.885 | -15.33 / -15.32 | -17.34 / -17.36 | -7.286 / -8.756 |
| Input 1 dB compression at 1 GHz, cubic | dBm | model | -20.05 | -21.42 | -21.09 | -18.91 | -19.9 |
| Input 1 dB compression at 1 GHz, pair alone, single tone | dBm | extracted | -25.62 | -26.56 | -26.43 | -24.9 | -25.22 |
| Noise figure at 1 GHz | dB | model | 1.785 | 1.609 | 2.285 | 1.897 | 1.3 |
| Noise figure, worst of 0.3 to 3 GHz | dB | model | 2.027 | 1.86 | 2.621 | 2.295 | 1.638 |
| Noise figure, worst of 0.3 to 3 GHz, whole macro | dB | extracted | 2.028 | 1.86 | 2.622 | 2.292 | 1.636 |
| Noise figure at 1 GHz with the mixer | dB | model | 2.124 | 1.964 | 2.609 | 2.228 | 1.665 |
| Supply rejection, worst of 1 to 100 MHz | dB | model | 47.2 | 47.96 | 47.04 | 46.42 | 45.52 |
| Supply rejection, worst of 1 to 100 MHz, whole macro | dB | extracted | 46.07 | 46.77 | 46.12 | 45.43 | 44.45 |
<!-- end of model table -->

The model's gain is within 0.001 dB of the whole macro at every corner, because the macro's RF path is the pair between its pads, and the pair's rail in its block run is the regulator block's own output (1.998 V within 1 mV at every corner). The model's noise figure matches the macro's within 0.003 dB. Both leave out the load's noise, as a cascade needs, while the sign-off noise bench of section 3 counts the 50 ohm load at the bench temperature and reads higher. The model's supply rejection reads 0.9 to 1.2 dB above the macro's. The regulator's block run drives ENA and PRE from sources where the macro has the control block, and the difference was not traced further.

The cubic comes from the pair's own tone runs, read within 30 ns of the tone's start, before the bias network (T1's base settles in about 1 us) can follow the tone. It is the pair's nonlinearity with its bias held at the operating point, and it describes the macro near small signal only. The same cubic fitted to settled runs of the whole macro, in which the bias and the rail follow the tone, is the record `make settled_tone` of section 5, since those runs take about 12 minutes each. The pair's gain stays nearly flat up to about -32 dBm and then falls more steeply than a cubic, so the cubic's compression point (-18.9 to -21.4 dBm) lies 5.1 to 6.0 dB above the pair's own single-tone compression (-24.9 to -26.6 dBm). The pair's own compression point is the one to design with. With T2's current from its sink, the output swing is bounded by that current (section 9). The stretch row for IIP3 (-10 dBm) is met by the model at ff_hot (-9.51 dBm) and missed at tt (-10.64 dBm), ss_cold (-12.01 dBm), ss_hot (-11.72 dBm) and ff_cold (-10.43 dBm). The settled-tone and two-tone records of section 5 were made on the design before T2's sink and are not compared here.

The curves below sweep the mixer's noise figure for the macro at each corner, from the run of the table. The dashed line is the 10 dB that the table assumes.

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

The settled single-tone record (`make settled_tone`) is the configuration `benches/linearity/settled_tone.toml`, which shares the five corners of the two-tone record and judges three rows of its own: the gain at -50 dBm (at least 13 dB), and, as stretch rows, the IIP3 (-10 dBm) and the input 1 dB compression (-20 dBm) of the cubic G(A) = G0 (1 + k A²) fitted to single tones at -50, -41 and -32 dBm on the whole macro. Each tone is read after 1.5 us, with `reltol=1e-6` and a 10 ps step, so the bias network and the rail have followed it. These are the runs that fitted the model's cubic until the model bench moved to the pair's short runs to fit the sign-off within its time. `make settled_tone` copies the run's tables into `benches/linearity/settled`, whatever the verdict. The record has not yet been run whole on this design. The one run that ended (started 2026-12-26 05:58 UTC on commit a681ba9, beside the crossing run, ten simulations sharing eight cores) ended SIGNOFF FAIL with no figure, because the first tone at every corner outlasted a 30-minute limit that the bench then set on each simulation. The bench now leaves the time-out to signoff, and the committed record is that failed run. Three other runs were stopped partway, to free the cores for the crossing record and the sign-off. The same three settled tones, with the same settling, step and levels, fitted the model's cubic in the clean-clone sign-off run of commit e2dbed1, on the design before T2's own sink. That run's cubic read the following.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| IIP3 at 1 GHz, cubic of settled tones (dBm) | -6.19 | -5.37 | -15.32 | -17.54 | -0.28 |
| Input 1 dB compression at 1 GHz, same cubic (dBm) | -15.79 | -15.00 | -24.94 | -27.16 | -9.57 |

The 1 MHz spacing reads 0.9 to 1.5 dB above the 10 MHz one when cold and at tt, where the beat moves the bias and the rail, and the two agree within 0.02 dB when hot, where the clamp near c1 sets the intercept. In that earlier record the stretch row (-10 dBm) is met at tt, ss_cold and ff_cold and missed at ss_hot and ff_hot. The two-tone intercept lies 1.4 to 8.5 dB below the cubic when cold and at tt, where the cubic misses the clip, and within 0.2 dB of it when hot.

The largest input comes from the level sweep (`make level_sweep`, record `doc/level_sweep.md`), which steps a 1 GHz tone from -30 to -8 dBm in 2 dB steps through wake-up and power-down at ff_hot, ss_hot and ff_cold, one run a level and corner, judged by `signoff run` on `benches/levels/level_sweep.toml`. The run started on 2026-12-26 at 23:03 UTC on commit a634c8b (on the merged extraction of section 6, but before the PTAT cell's start from FAST of section 1), five simulations at a time, and ended SIGNOFF PASS about 2 h 20 min later: every HBT stays at or below 1.5 V at every level up to -8 dBm, the top of the sweep, which is the datasheet's largest input. It has not been run on the present design, whose -24 and -8 dBm rows at the same three corners are in section 3 (section 9). In that record the largest Vce reads 1.447 V at ff_hot at every level and 1.488 to 1.489 V at ff_cold, both set by QB of the PTAT cell while the rail ramped before the cell started, and at ss_hot 1.336 V up to -18 dBm, rising to 1.377 V at -14 dBm, 1.416 V at -12 dBm, 1.435 V at -10 dBm and 1.450 V at -8 dBm, where the tone's own swing sets it in the settled state. Every run of the sweep ran through, among them the -12 to -8 dBm runs at ff_hot that stopped at QB on Magic's unmerged netlist in the earlier, stopped sweep.

## 6 Layout

The core (lna_core) is drawn by `layout/lna_core.py` from the kit's PCells, written by `make layout` to build/gds/lna_core.gds. `make extracted` then has signoff extract the core (capacitance only, `signoff extract`) and merges each set of parallel MOS fingers of that netlist into one device with the fingers' total width, their count and their summed diffusion (`layout/merge_fingers.py`, 167 fingers into 20 devices). The macro's benches simulate that merged netlist, which signoff matches against the schematic; it read the same wake-up as Magic's fingers (the output tone within 0.02 %, VREG within 0.3 mV at tt) in about half the time (`doc/failures.md`, section 5.11). The core's own configuration keeps Magic's netlist as it is. `signoff run signoff/lna_core.toml` in the clean-clone CI run of commit 2678057 ended SIGNOFF PASS, as it had on commits 8c3cd35 and a778f78: zero DRC errors in the kit's deck, an LVS match (91 devices and 5 ports), S21 of the core alone from the regulated rail (VREG 1.95 to 2.05 V) of 15.91 dB or more (ss_hot) at every corner on the extracted netlist, and the c1 clamp's knee 0.449 V (ff_hot) to 0.692 V (ss_cold) below c1's bias against the 0.4 V of the row clamp_knee.

![Drawn core, 462.5 by 286.9 um](doc/layout.png)

The drawn figures are the following.

| Figure                                  | Value                      |
|-----------------------------------------|----------------------------|
| Core size                               | 462.5 by 286.9 um, 132,691 um2 |
| MIM in the core                         | 67,514 um2 in 22 units, about 101 pF |
| MIM in the macro                        | 179,105 um2, of which 97,500 um2 is the regulator's bank and 2,500 um2 the rail damper's coupling capacitor |
| Farthest N+ area from a substrate tie   | 16.5 um (LU.b allows 20 um) |
| Smallest space beside a wide line       | 0.39 um on Metal1 (0.22 um needed), 1.065 um on Metal2, 0.40 um on Metal3 and 0.76 um on Metal4 (0.24 um needed on each), none within reach on Metal5 and TopMetal2 |

The macro's MIM now exceeds the 174,800 um2 that the kit's rule MIM.gR recommends for a whole chip, by the 12,868 um2 that RE's coupling capacitors, the sink's filter, the clamp tap's capacitor and the feed switch's capacitor added. The core's own DRC does not run that rule, and it is left to the chip's integrator. The last two rows come from `make rules` (`layout/rules.py`), which measures LU.b and the wide-metal spacing on the drawn GDS. It counts a substrate tie only where the p+ active carries a contact. T1's four instances and the replica's four form one common-centroid block, with the fast-start diodes beside them. The PTAT cell's ten npn13G2 instances stand in two rows of five with QA at the centre of each, so QA's centroid sits on QB's, and RPTAT's five units are interleaved with RC1's two in one row at the same width and orientation. The PMOS mirror, the cascode's bleed included, is one row of separate instances in a shared n-well, all fingers the same way. The start-up and the wake-up start stand in one row beside the QA/QB group, and FAST reaches the wake-up start on its own Metal4 track through the band. T2's sink and its reference diode stand in T2's row beside it, the reference between the sink's two halves, so that ve2's wiring stays short (13.6 fF extracted on ve2, 9.7 fF before the sink). The bottom plates of Cin sit on RFIN and those of Cout on RFOUT, so the base carries only the top plates. Every net of the core is labelled in its top cell, because the benches probe and cut inner nets by name. No MIM unit exceeds 5,625 um2 or 8 pF.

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

The benches are plain ngspice decks through `lna_top`. RFIN sees a 50 ohm source and RFOUT a 50 ohm load, each with 100 fF of pad capacitance, and EN is driven through 100 ohm with 1 ns edges. The benches with EN high start their operating point from `benches/settled.inc`, every node of the macro at its settled value at tt, the HBTs' thermal nodes included, which `make settled` writes from the sparam bench's operating point (`benches/nodesets.py`, `doc/failures.md` section 5.14). The transient benches start from the powered-down state (`benches/asleep.inc`).

| Bench       | Method                                                                 |
|-------------|------------------------------------------------------------------------|
| sparam      | operating point, then two-port S-parameters 1 MHz to 30 GHz, and mu over the whole sweep |
| noise       | .noise with the source resistor held at 290 K                          |
| ripple      | AC on VDD33 with EN high                                               |
| stability   | Tian's method, the pair's loop cut at the feedback capacitor's base side (found by its nets) with the source at 50 ohm and open, the regulator's loop cut at FB |
| wake        | transient with a -40 dBm tone at 1 GHz, EN high from 100 to 1400 ns, 25 ps steps to 1620 ns, and the PTAT cell's current from its emitter node |
| wake_mismatch | the wake bench at a 50 ps step with EN high from 100 to 1000 ns, for the Vce of the mismatch samples alone (`doc/failures.md`, sections 5.10 and 5.11) |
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

Longer runs are make targets outside CI: `make schematic` (every macro bench on the core's schematic), `make crossings` (the crossing corners, stress runs and large-signal steps, judged by `signoff run` and recorded in `doc/crossings.md`), `make two_tone` and `make settled_tone` (the two-tone rows and the settled single-tone cubic of section 5 at the five corners, judged by `signoff run` and recorded in `benches/linearity/results` and `benches/linearity/settled`), `make level_sweep` (the largest Vce from -30 to -8 dBm, recorded in `doc/level_sweep.md`), `make schematic_mismatch` (the hot mismatch rows on the core's schematic, recorded in `doc/schematic_mismatch.md`) and `make plots` (the curves of sections 3 and 4 and the layout plot, from the last sign-off run). The clean-clone run of `.ci/run` on commit 2678057 took 931 s for `make check`, within the 30 minutes that the project allows (2482 s on 8c3cd35, before the PTAT cell's start from FAST). Its transient runs of the whole macro, on the merged extraction and with the strong-input rows first among the project's rows, take most of it, the -8 dBm runs 7 to 13 minutes each.

## 9 Open items

Everything not yet met or not yet built stands in `signoff/pending`, which `make check` prints after the sign-off runs. The specification's programmable-gain version is not built. T2 still cuts off for part of each cycle under a strong input, which the design review asked to avoid, though its Vce no longer rises with it. The hot mismatch record on the core's schematic lacks its S-parameter figures, because one sample at ff_hot found no operating point. The crossing record has not been run whole on the present design, whose new corners (slow transistors against fast passives when cold) and five stress decks were run alone and met every row, and the earlier run's rows stand there with their cause. The level sweep was last run before the PTAT cell's start from FAST. The settled single-tone and two-tone records have not been run on the present design. Two budgets of the regulator (its crossover window and its own rejection) are missed, though no specification row checks them; under a strong input the precharge's slow pass-gate slew brings the rail up later, and a trial with a stronger precharge tail boost, not committed, is recorded with them. A row marked 'tool:' covers signoff's extraction, which merges the replica's four instances into one device and so one mismatch draw. The aims of an input 1 dB compression of -20 dBm and an IIP3 of -10 dBm (the stretch row) are missed by the model at three and four of the five corners (down to -21.4 dBm and -12.0 dBm), since T2's 2.1 to 3.2 mA bounds the output swing in RC2 and the load. The design review's DR20 to DR22, DR24 to DR28 (beyond T2's sink) and DR33 are later work, each named in `doc/design_review.rst`, and DR35 to DR41 are not yet worked. Under mismatch, the power-up row and the core's clamp_knee row each miss in two of ten samples (section 3), though both are met without it. The operating-point start of the EN-high benches (benches/settled.inc) names the extracted core's devices, so `make settled` must follow a change to the circuits or the layout, and a test fails until it does. Design failures met on the way are kept in `doc/failures.md`, and the review findings with their cover in `doc/design_review.rst`.
