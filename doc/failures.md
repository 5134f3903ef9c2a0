# Design failures

Each note gives the failure as it was met, its cause and the fix. Block notes come from the block benches in `benches/blocks`; macro notes from the benches in `benches` through `lna_top`.

## 1. Feedback pair and bias

### 1.1 Amplifier buffer held T2 and itself above 1.5 V
The first precharge buffer was an HBT amplifier, always on. Its pair's collector sat at VREG (about 1.9 V Vce), and it had a second stable state with its output at VREG. Cascodes and a full turn-off with FAST low removed both, but the buffer then slewed during the rail ramp and overshot the base by 44 mV, which took T2 to 2.0 V at tt. In the macro's first wake run at tt, T2 reached 1.75 V and a buffer device 1.81 V. The buffer is now a second replica, eight diode-connected devices at the replica's current density, with no loop to overshoot.

### 1.2 Replica noise on the base
The replica's collector noise reached the T1 base through RB1 and gave an NF of 3.1 dB. 9.6 pF on the replica collector brought it to 2.2 dB.

### 1.3 Phantom capacitor too large
24 fF across RF gave S11 of -10.5 dB at 3 GHz, because the loop multiplies it at the input. It is 3 fF now.

### 1.4 Buffer offset from per-instance mismatch
The kit draws a 10 % area mismatch for every npn13G2 instance whatever its Nx, so one replica device and one buffer device gave an offset sigma of 2.8 mV, and one of 20 samples at ss_cold reached 1.52 V Vce. T1, the replica and the buffer are now split into 4, 4 and 8 instances.

### 1.5 Cascode base lagged the rail ramp
With its decoupling to VSS only, the T1C base trailed a rising rail and T1C reached 1.30 V at ss_cold. The decoupling is split between VSS and VREG in the ratio of the stack (1.16 V now).

### 1.6 Bypass switch charge kick
A 40 um RB1 bypass switch kicked the base at the FAST edge and gave 1.309 V in the design-target run (ss_cold, VREG 2 % high, -30 dBm). At 20 um it is 1.297 V.

### 1.7 Cascode and T2 past 1.5 V with a strong input
In the core's wake bench at ss_cold with a -20 dBm tone, T1C reached 1.565 V and T2 1.45 V. The current peaks of T1 saturated T1C, which held e1c between 0.10 and 0.33 V, while c1 swung from 0.27 to 1.89 V and T2 cut off each time c1 fell. Raising the cascode base alone gave 1.48 V, and a T1C of Nx=8 1.46 V. A follower from a tap of the cascode-bias stack (clb) now feeds c1 once it falls about 1.1 V below clb, so T1C stays out of saturation and T2 stays on, and the cascode base sits near 1.6 V. The same run then read 1.41 V (T2) and 1.15 V (T1C). The tap has since moved to a PTAT drop from VREG (section 6.2).

### 1.8 S11 margin lost to the MIM bottom plates
With the estimated bottom-plate loads in the schematic (230 fF for Cin, 46 fF for CF, 173 fF for Cout), S11 at ss_hot read -10.2 dB at 3 GHz. The input resistance was 65 ohm at ss_hot and the input node carried about 0.45 pF. RF went from 1.1 to 0.9 kohm and CF from 8 to 4 pF, with Cin's plates on RFIN. The extracted core reads -12.5 dB at ss_hot in the macro.

### 1.9 Start-up of the PTAT cell too weak when cold
The first start-up device pulled the mirror gate (pg) into QA's diode node, and a MOS with its gate on that node ended the start-up. At ss_cold the diode node rose with the start-up current itself, the start-up device ran out of gate drive and was released before the mirror conducted, so the cell started about 800 ns after EN, the fast-start buffer held the base at 0.38 V instead of the replica's 0.86 V, and the wake run at ss_cold ended at 0.93 dB of gain. The start-up device now pulls pg to VSS, and it is released only once one mirror unit outruns a 2 uA sink. The cell starts when VREG passes about 1.3 V at every corner, and the same run wakes in 530 ns.

### 1.10 Start-up flag on an HBT
A first flag device was an npn13G2 with its collector on the start-up node, which a weak PMOS pulls to VREG while the cell is off, so it would have seen the whole rail during a ramp. The start-up is all MOS.

### 1.11 Negative resistance below the band through the rail
With the constant-gm bias in place, mu of the macro still fell to 0.95 to 0.99 between 4 and 9 MHz (-0.36 at ff_cold before RF was re-centred). The Z-parameters at 8 MHz showed 5 ohm of reverse transimpedance: the output current flows through RC2 into VREG, which above the regulator's crossover is only the bank, and c1 follows VREG through RC1. RC1 on an ideal rail took it to 0.24 ohm and mu above 1, and an ideal 100 to 300 ohm resistive load on VREG above 2 MHz did the same at every corner, while 10 to 30 ohm in series with most of the bank gave only 0.987. The rail damper of section 2.11 is that resistive load.

### 1.12 Cascode bleed with no path when T1 is off
T2's sink and AC-coupled RE free T2 from c1's level, so c1 was raised by feeding 1 mA of Ic1 into the cascode's emitter from a PTAT mirror, which shrinks RC1's drop by 40 % and leaves its AC value alone. With a -8 dBm input on the core alone at ss_hot, ff_hot and ff_cold, T1 reached 1.77 to 1.98 V, because each time the input cut T1 off the bleed had nowhere to go and pulled e1c up to VREG. A diode-connected npn13G2 from e1c to VSS, 0.2 V or more below conduction when settled, now takes the bleed in those moments, and T1 stays at or below 0.92 V.

### 1.13 Bleed into c1
Fed into c1 instead, the same PMOS bleed added 0.3 pF and a conductance to the collector node. S21 fell by 0.7 dB at ss_hot and ss_cold and S11 rose to -11.8 dB, and its drain kept only 0.34 V of headroom when cold. The bleed moved to the cascode's emitter (section 1.12), where T1C's low impedance hides the capacitance.

### 1.14 Noise of the sink's reference
With the sink's reference diode feeding the sink's bases directly, the reference's PMOS, its diode and its emitter resistor made a fifth of the output noise at 0.3 GHz, and the noise figure of the core alone rose by 0.8 to 1.7 dB at the band's low edge. A 2 kohm and 4 pF filter between the reference and the bases now takes that noise out above 20 MHz. The core's noise figure then reads 0.17 to 0.24 dB above the former design's at the five corners, mostly the sink's own collector noise, with the bleed at about 0.06 dB.

### 1.15 c1 clamp too weak for -8 dBm
At -8 dBm T1's current peaks at tens of mA. With the clamp at Nx=1 and the tap string at 0.2 mA, c1 fell to 0.38 to 0.45 V, the cascode's base and the clamp's tap sagged by 0.3 V under the base currents, and the clamp (VREG - c1) and T1C reached 1.55 to 1.67 V on the core alone at ss_hot, ff_hot and ff_cold. The clamp is now Nx=4 with 2 pF on its tap, and the tap string runs at 0.5 mA with its resistors scaled down by 2.5. The same runs read 1.47 V or less.

### 1.16 T2's sink fed from the PTAT mirror
With the sink's reference fed from the PTAT mirror, T2's 2.8 mA arrived only as the PTAT cell settled, where T2 on c1 had drawn its current as soon as the rail rose. The precharge then charged the rail faster, PRE ended at 323 ns instead of 430 ns at ff_hot with the core at about half its current, and VREG sagged to 1.54 V while the loop brought the pass gate down. The wake bench on the core's schematic woke in 1044.5 ns at ss_hot and peaked VREG at 2.0955 V at ff_cold. The changes below were run at ff_hot, and where they helped there, at ss_hot and ff_cold (ngspice on the wake bench's deck and the core's schematic). None held all three. The VREG low is the lowest VREG after it first passed 1.8 V.

| Attempt | Change | ss_hot wake | ff_hot VREG low | ff_cold VREG peak |
|---------|--------|-------------|-----------------|-------------------|
| 1 | the feed switch's pull-up a 1 uA source into 1 pF, so the feed's 1 mA fades | not run | 1.40 V | not run |
| 2 | the same, and the error amplifier's tail at 20 uA after PRE too | not run | 1.55 V | not run |
| 3 | a dummy load of about 4 mA on VREG, turned off by a PTAT-mirrored current as the cell starts | 1016 ns | 1.60 V | 2.128 V |
| 4 | the regulator's feed-forward halved | 983 ns | 1.35 V | 2.008 V |
| 5 | the PRE threshold at about 97 % of VREF | 636 ns | 1.53 V | 2.098 V |
| 6 | the mirror's big gates at half length, which speeds the PTAT cell's start | 840 ns | 1.27 V | 2.003 V |

The reference now comes from VREG through 4.6 kohm, so T2's current rises with the rail as before. The same runs at the three corners then woke in 512 to 639 ns, with VREG at 1.76 V or more after PRE and at most 2.007 V. T2's current still follows neither Ic1 nor c1. It moves with VREG and Vbe instead of the PTAT law, 0.15 to 0.19 V across the sink's emitter resistors at the five corners against 0.14 to 0.22 V from the mirror.

### 1.17 PTAT cell late on a heavier mirror gate, and the feed's step back
The first clean-clone CI run of the sink design (commit c9143f7, stopped after 53 minutes once the wake runs had ended) failed two rows on the extracted core. QB of the PTAT cell reached 1.508 V at ff_cold (1.445 V at tt) 144 ns after EN, before the start-up had pulled pg down. QB holds the whole rail until the cell starts, and the bleed had added 400 um of gate to pg. VREG peaked at 2.112 V at tt and 2.097 V at ss_cold as the fast-start feed left the rail, since with T2's current rising with the rail again the precharge ends as it did before the sink. The start-up's pull-down is now 4 um wide instead of 1 um, and the feed switch's pull-up is a 1 uA source into 1 pF, so the feed's 1 mA leaves over some 300 ns.

### 1.18 PTAT cell late on a fast rail ramp
With slow MOS and HBT against best-case passives at -40 C, the wake bench read a largest Vce of 1.507 V at 3.0 V and 1.595 V at 3.6 V on the extracted core (signoff sim of the crossing configuration at ss_rcbcs_cold and ss_rcbcs_cold_high, 2026-12-27, on the circuits of commit 069640d), both QB of the PTAT cell while VREG ramped. While the cell is off, pg follows VREG at about 0.94 of its value through the mirror's gate capacitance. The start-up's flag and inverter run from VREG itself, so it pulled pg down only as VREG passed about 1.7 V, and the faster the rail rose the more of it QB held. The same cause set QB's 1.488 V at ff_cold and the 1.506 V of a mismatch sample there. The attempts below were ngspice runs of the wake deck to 450 ns on that extracted netlist with the new devices added to it, and give QB's largest Vce in the run.

| Attempt | Change | ss_rcbcs_cold | ss_rcbcs_cold_high | ff_cold |
|---------|--------|---------------|--------------------|---------|
| 1 | 0.15 pF from VREG to su, so that the inverter's output follows the ramp | 1.469 V | 1.580 V | 1.507 V |
| 2 | a second pull-down on pg whose gate FAST drives through a follower, released by the flag on ok | 0.69 V | 0.80 V | 0.94 V |

With the first, ok rose with the ramp as well and the inverter still waited for VREG, and at ff_cold the extra load on su made it later. The second is in the core. FAST is at VDD33 from the first instant of a wake-up, so pg stays low while the rail comes up, and the cell reached half its current as VREG passed 0.98 V and 1.00 V at the two crossings. On the drawn core the wake bench then read 1.110 V and 1.141 V there, the largest Vce now the cascode's during the precharge, and ten wake_mismatch samples at ff_cold read 1.129 to 1.154 V (signoff sim, 2026-12-27).

## 2. Regulator

### 2.1 Rail ramp lagged the soft-start reference
The error amplifier needs an input error in proportion to the slope of GATE, so with only the loop the rail trailed the soft-start ramp and settled late. A feed-forward current, switched on by PRE, now walks GATE down at about the rate that the ramp needs.

### 2.2 Slow hand-over from the soft-start node to VREF
The input pair had too much overdrive, so the hand-over between the two reference devices crept. The pair was widened and runs at 5 uA a side.

### 2.3 Feed-forward drew current in power-down
The first feed-forward drew 0.11 mA with ENA low (the macro's first power-down run read 160 uA at ff_hot with it) and sank current where it should source, because its output was tied to the wrong node. It now feeds the FB-side load.

### 2.4 Supply rejection of 11 dB at tt
The output sink's bias followed VDD33, so supply ripple reached GATE as gate-source voltage on the pass device. The sink's gate is now filtered (480 kohm, 1 pF), and PRE bypasses the filter so that the sink is ready at once on wake. The regulator alone then gives 21.8 dB at tt.

### 2.5 Overshoot with the feed-forward always on
With the feed-forward running after PRE, the 10 uA tail could not overrule its 20 uA and the rail rose to 2.052 V when PRE ended at 300 ns. The feed-forward is gated by PRE.

### 2.6 False operating point in the loop bench
The operating point found VREG at 3.1 to 3.4 V at tt and ff_hot. A nodeset on the rail in the bench starts the solver in the regulated state.

### 2.7 Overshoot on a slow supply ramp with EN tied high
With EN tied to VDD33 through a 10 us ramp, VREG peaked at 2.168 V at ff_hot and 3.0 V. Between about 2.0 and 2.6 V of VDD33 the loop sat in dropout with the pass gate near VSS, and about 10 uA into the 9.6 pF Miller capacitor could not lift the gate as fast as the supply rose. A first supply detector with hysteresis held the rail to 2.03 V, but the operating point of the macro then failed in the ripple and stability benches. A reference that followed VDD33 into the pair still peaked at 2.091 V. The soft start is now held at zero until 5/11 of VDD33 passes VREF (2.64 V), by a comparator with no static feedback, so there is one DC state at every supply. VREG now peaks at 1.999 V (3.0 V) and 2.009 V (3.6 V) at ff_hot.

### 2.8 Operating point lost with a high-impedance supply tap
With a 1.3 Mohm divider for the supply comparator, every stepping method failed at ss_hot in the sparam bench, and a separate hold device on the soft-start node broke the stepping even with its gate at VSS. A 132 kohm divider, switched off by ENA, and the hold merged into the existing soft-start reset converge at every corner.

### 2.9 Dead time before the rail moved
After ENA rose, the 10 uA reference took about 50 ns to charge the bias gates, and the rail did not move before it had. A 0.3 pF capacitor from ENA to NBIAS now kicks the bias most of the way at the edge.

### 2.10 Rail lift when FAST falls
The core's fast-start feed stops drawing from VREG when FAST falls, which lifts the rail by 0.14 to 0.17 V, and VREG peaked at 2.061 V at tt in the normal wake. The PRE comparator now ends the precharge with FB near 90 % of VREF (12 units against one), and the peak is 2.041 V.

### 2.11 Rail damper lifted by a slow supply ramp
The damper's gate follows VREG through 3.75 pF above 1.5 MHz. With EN tied to a 10 us VDD33 ramp the rail rose at about 2.5 V/us once the soft start let go, the coupled ramp turned the damper on hard, and VREG peaked at 2.113 V at ff_hot and 3.6 V once it let go again (2.072 V with a 50 ns gate time constant). Holding its gate low until the rail comparator had tripped took the peak to 2.008 V, but the operating point of the macro then failed at ss_cold in every stepping method, because the comparator closed a DC loop through the damper. A 3 kohm drain resistor now caps the damper's current at about twice its bias, and PRE and power-down hold it off. The peak is 2.025 V. The crossing configuration's rail-ramp stress runs at ss_cold, with EN toggled on a 10 us or a 100 ns ramp, still peak at 2.0545 and 2.0547 V, and stand in signoff/pending.

### 2.12 Power-up overshoot with the damper's rppd bias
With the damper's bias string in rppd instead of rhigh (design review DR31), the clean-clone CI run of commit 82db9a1 read VREG at 2.0507 V at ff_hot and 3.6 V on the 10 us supply ramp with EN tied high, against 2.05 V. The damper's gate rides up with the rail, RDD let it draw about 0.65 mA, and it let about 0.35 mA go as the rail arrived, while the error amplifier was still slewing the pass gate up behind the rising supply. RDD is now 5.2 kohm, one unit of the feedback divider, which caps the damper at about 1.5 times its 0.20 to 0.28 mA bias. The peak is 2.0397 V (3.6 V) and 2.0334 V (3.0 V), signoff sim of the power_up bench on 2026-12-26, with mu at 1.0003 or more and the supply rejection at 44.5 dB or more at the five corners. 4.5 and 6 kohm read 2.0421 and 2.0377 V, but 6 kohm would leave the damper's drain near 0.1 V at its largest bias.

## 3. Power control

### 3.1 Timeout short at tt
The timeout was 463 ns with 180 kohm. The resistor is now 194 kohm, which gives 498 ns at tt.

## 4. Macro

### 4.1 Operating point failed in mismatch samples
In the sparam bench, one or two of the 20 mismatch samples at tt failed their operating point. Gmin and source stepping failed, and the transient fallback stopped with a time step too small, after HBT self-heating had received a NaN in the first Newton steps. The other runs converged only by the transient fallback. A start from the settled values and a teraohm from every node to ground (`benches/settled.inc`) make every sample converge directly, with S21 and S11 at tt unchanged to six digits.

## 5. Benches

### 5.1 Noise of a hot source resistor
ngspice 45 reads a resistor's `temp=16.85` as about 317 K of noise. The noise bench sets the source resistor's `dtemp` from its own temperature instead, which gives exactly 290 K.

### 5.2 Loop-gain output names
In the stability bench, ngspice read `$source.txt` in a file name as a variable named `source.txt` and wrote nothing. The bench now writes each source case as its own block of commands.

### 5.3 No operating point with a series-capacitor noise source
The model bench's noise source with 4 pF in series left the node between that capacitor and Cin with no DC path, and the operating point failed. A noiseless 1 Gohm resistor now bridges the series capacitor, about 10^7 times its reactance in the band.

### 5.4 Cubic fitted into the clipping region
The first single-tone levels of the model bench reached -26 dBm. At ss_cold the pair's gain is flat to within 0.05 dB up to -32 dBm and then falls 0.66 dB by -26 dBm, so the fifth-order term of the fit took the compression and the cubic term came out expanding, with no 1 dB point. The cubic is now fitted from -50 to -32 dBm, and the higher levels serve only the pair's own compression point, measured on the transistors.

### 5.5 Settling of the cubic's runs
Fitted on the whole macro after 1.5 us of settling, the model bench took 34 minutes a corner at tt with five levels. Halving RB1 to 1 kohm did not shorten the settling, since a 2 uA step on T1's base still needed 1.03 us (tt) and 1.20 us (ss_cold) to fall to 1/e^5, so RB1 stayed at 2 kohm and the macro gets three of the cubic's levels.

### 5.6 Sign-off over its time budget
With the three settled tones the model bench still took 35 to 45 minutes a corner, and `make check` took 3019 s on a clean clone on 8 cores, over the 30 minutes allowed. The model's cubic is now fitted from the pair's own tone runs (-50 to -32 dBm, read from 15 to 30 ns, bias held at its operating point), which the bench already made for the pair's compression point, and those runs take a 10 ps step instead of 1 ps. At tt the step read IIP3 and both compression points within 0.012 dB of the 1 ps runs, and the model bench took 4 minutes instead of 24. The settled runs of the whole macro moved to `make settled_tone`, a record of their own beside the two-tone record.

### 5.7 Crossing decks without the powered-down start
The crossing decks wake_level, wake_vref_low and wake_vref_step start with VDD33 already at its level but did not include `benches/asleep.inc`, which the wake bench had been given for exactly this case. At ss_cold their operating point failed (timestep too small at an npn13G2 of the core) and ngspice made no run, so the crossing run started on commit 1e349c0 has no figure for any of them at ss_cold. They include the start now, and a test holds every macro deck on a steady supply to an operating-point start.

### 5.8 Strong-input runs past the bench time-out
In a clean-clone run of `.ci/run` on commit aa175ad, made while the crossing run shared the machine (thirteen simulations on eight cores), two of the five wake_strong runs had not ended after signoff's 30-minute time-out, and the row hbt_vce_strong failed for want of a figure. The macro's transient benches (wake, wake_strong, and the crossing wake decks) now have a 60-minute time-out. A run that hangs still fails.

### 5.9 The model's pair without an operating-point start
The same CI run gave no model figures at ss_cold: the pair's operating point in the model bench stopped with 'timestep too small' at QB of the PTAT cell, whose zero-current state the extracted core can fall into. The core's own S-parameter bench already started from the PTAT cell's settled values; the model's pair decks did not. They have the same start now, and the model bench at ss_cold reads a gain error of 0.0005 dB (signoff sim, 2026-12-26).

### 5.10 Mismatch wake runs at the wake bench's step
The twenty wake runs with mismatch (ten at ss_cold, ten at ss_hot) took about 10 minutes each at the wake bench's 25 ps step, and `make check` took 5739 s on a clean clone of commit 82db9a1. They read only the largest Vce, which a 50 ps step reads within 0.1 mV at tt (1.41982 against 1.41980 V) in 6.4 minutes against 11.0 (two runs beside each other), while the gain comes out 0.08 dB low (16.769 against 16.845 dB, and 16.862 dB from the S-parameters). They run on their own bench, wake_mismatch, at 50 ps; the wake bench keeps 25 ps and the gain rows. A trapezoidal 50 ps step read the gain 0.05 dB low and took as long.

### 5.11 Sign-off still over its time budget with a faster step
With the mismatch wake runs at 50 ps and the strong-input rows started first, `make check` took 6314 s on a clean clone of commit a778f78, and the -8 dBm runs at ff_hot and ss_hot stopped with 'timestep too small' at QB of the PTAT cell as VREG sagged under the tone during the precharge. Most of each transient run was the extracted core's 164 MOS fingers, each its own PSP instance. `make extracted` now merges signoff's own extraction into one device for each set of parallel fingers (same device, gate, bulk, length, finger width and the same two nets), with the fingers' total width, their count as ng and their summed diffusion (layout/merge_fingers.py, with its tests), and the macro's benches simulate that netlist, which signoff matches against the schematic. On the wake bench at tt to 700 ns the merged netlist ran in 155 s against 285 s, with the output tone within 0.02 % and VREG within 0.3 mV, and the 1.9 V crossing of VREG 0.7 ns apart (ngspice on the signoff deck, 2026-12-26). On the merged netlist the -8 dBm run at ss_hot ran through in 18 minutes and read 1.450 V, its largest Vce in the settled state after 1000 ns. The mismatch wake runs now hold EN for 900 ns, since at -40 dBm every wake run read its peak before 1000 ns; the strong-input benches keep 1400 ns.

### 5.12 The core's LVS fault with the merge in make layout
The first clean-clone CI run of the merged extraction (commit fb9c551, 2026-12-27) ended red: the macro's configuration passed, but the core's planted layout fault (the via from T2's base to c1 left out) failed as 'no catch', because its build, `make layout`, then also ran `signoff extract`, which refuses a layout that does not match its schematic. The extraction and merge moved to a make target of their own, `make extracted`, which the macro's configuration, its resistor fault and the records use; the core's fault rebuilds the layout alone. The clean-clone CI run of commit 8c3cd35 ended SIGNOFF PASS on both configurations.

### 5.13 Space between two wide lines not measured
The rule script measured a wide line only against the metal beside it, and that metal holds every wide line's own copy, which shielded a wide neighbour from the check. Two 0.5 um Metal2 lines 0.2 um apart passed as 'none', and on the drawn core the 0.40 um between the channel tracks on Metal3 and the 0.76 um between FAST and repb on Metal4 went unreported. The wide lines are now also checked among themselves, with a known-answer test of two wide lines at every tier.

### 5.14 Operating point of the sparam bench in some mismatch draws
In the first clean-clone CI run of the start from FAST (commit f1ff146, 2026-12-27), mismatch sample 15 of the sparam bench at ss_hot found no operating point (gmin and source stepping and the transient start all failed, ngspice's last trouble at QB), so the three hot mismatch rows had no figure. Setting the new node sf to its settled 0 V mended that sample, and in the next run (commit 8e604f2) sample 3 at tt failed instead. The start was fragile before the change too: with the bench's start of 25 main nets, the operating point failed in 6 of 210 further fixed-seed draws (seeds 21 to 90 at tt, ss_hot and ff_hot) on the present core and in 6 of 210 on the core before the start from FAST, always at the hot corners or tt. Skipping the plain Newton start, finer gmin steps, a larger rshunt or KLU each moved the failures to other draws (1 to 32 of 210). With every node of the macro started at its settled value at tt, the HBTs' and resistors' thermal nodes included, and the solver going straight to gmin steps of a third, none of 210 draws failed on either core, nor any of the 65 runs of the CI rows or 80 draws at ss_cold and ff_cold (ngspice on the signoff decks, operating point only). The start is benches/settled.inc, written by benches/nodesets.py from the sparam bench's operating point at tt (make settled), and a test holds every node that it names to the present netlists. Where both starts converged, the core's and the regulator's nodes agreed within 10 uV, and four leakage-held nodes of the power control's latch within 3 mV.

## 6. Limits missed after three attempts

### 6.1 S11 at fast and cold
At the crossing ff_cold (ff, bcs, -40 C, 3.6 V), S11 of the macro with the extracted core reads -9.32 dB, worst at 0.3 GHz. The input resistance of the core spans 29 ohm at ff_cold to 54 ohm at ss_hot at 1 GHz, because the loop gain rises as the temperature falls and RF moves by 10 % with the resistor corner. The corners of the sign-off run keep at least 2 dB of margin. The attempts below were run on the core alone with the estimated bottom-plate loads and 60 fF of base wiring, at the CI corners and ff_cold.

| Attempt | Change | ff_cold (dB) | ss_hot (dB) |
|---------|--------|--------------|-------------|
| 1 | RF 0.9 to 1.0 kohm, CF 4 or 8 pF, Cin 40 or 48 pF | -8.95 to -10.41 | -11.45 to -9.79 |
| 2 | replica current (VREG - k Vbe)/RREF, with a resistor across the replica, k = 1.5, 1.75 and 2 | -11.10 to -9.81 | -9.72 to -11.18, and ff_hot down to 10 dB of S21 at k = 2 |
| 3 | phantom capacitor 6 and 10 fF, RF 1.0 and 1.1 kohm | -9.82 to -10.47 | -10.16 to -8.27 |

The replica's Vbe moves only about 0.8 mV/K, so a resistor across it trades the temperature spread for a process spread. No choice of RF met both ends with that bias. The constant-gm bias of the design review's DR17 removed the cause: with gm1·RC1 a resistor ratio and RF at 1.08 kohm, the input resistance of the schematic core spans 41 ohm (ff_cold) to 56 ohm (ss_hot), and the limit holds at all five corners of the sign-off run.

### 6.2 Clamp knee when hot
The design review's DR16 asks for the c1 clamp's knee (25 uA in the follower) at least 0.4 V below c1's settled bias at every corner, while the project's row hbt_vce_strong keeps every Vce at or below 1.5 V with a -20 dBm input. With the constant-gm bias the RC1 drop is PTAT, so c1 sits at 1.12 V when hot. T2 keeps its collector-emitter voltage below 1.5 V only while it carries about 1.8 mA, that is while c1 stays above about 0.94 V at 85 C, so a knee 0.4 V below 1.12 V lets T2 cut off. The attempts below were run on the schematic core in the macro with the wake bench at -20 dBm.

| Attempt | Change | Knee below c1, hot | hbt_vce_strong |
|---------|--------|--------------------|----------------|
| 1 | clamp base on cb, 0.17 to 0.21 V above c1 | 0.46 V | 1.76 V at ff_hot (the clamp, with c1 at 0.3 V) |
| 2 | RC1 in three units, gm1·RC1 18.5, RF 0.76 to 0.94 kohm | about 0.4 V (c1 at 1.41 V) | not run: S21 fell to 13.5 dB at ss_hot and the supply current rose by 1.5 mA |
| 3 | clamp tap about 0.42 V and 0.53 V above c1 at ff_hot | about 0.26 V and 0.15 V | 1.537 V and 1.493 V at ff_hot (T2) |

The tap stands 0.60 V above c1 at ff_hot (0.38 V when cold), where hbt_vce_strong reads 1.478 V at most on the extracted core. The knee margin is 0.43 to 0.45 V when cold, 0.26 V at tt and 0.08 to 0.12 V when hot, and the hot margin stands in signoff/pending.
