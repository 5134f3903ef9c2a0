.. -----------------------------------------------------------------------------
.. design_review.rst
.. Review findings on the macro's plan and their cover
.. -----------------------------------------------------------------------------

=============
Design review
=============

1 Scope
=======

The plan was reviewed before design by reviewers who had only the requirements and the plan. They worked concrete cases by hand and with small numerical solves, without circuit simulation. A second review of the plan gave four more cases (R1 to R4). The first cut on transistors was then reviewed with short simulations on a copy, which gave DR9 to DR15. A review of the drawn core and the model, with short runs on a copy, gave DR16 to DR23. A review of the gain-settings plan, by hand calculation, gave DR24 to DR28, a review of the constant-gm design, with short runs on a copy, gave DR29 to DR33, and a review of T2's own bias gave DR34 to DR41. DR35 to DR41 are not yet worked or listed (signoff/pending, review_t2_bias). Every other finding is listed below with its fix and the run that covers it, or, where it is not yet worked, with the open item that stands for it. Findings not yet worked have the state "open". States are those of the sign-off run named in the README.

2 Findings
==========

The table below lists every finding, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - DR1
     - T1's base-collector capacitance, multiplied by 1 + A1 at the input, takes S11 at 3 GHz to -9 to -10 dB at ss_cold once extraction is added.
     - serious
     - Common-base cascode T1C on T1. The input capacitance is budgeted for layout.
     - Row s11 at the five corners on the extracted core, -11.73 dB at worst (ss_hot) and -12.27 dB at ff_cold, now a locked corner (DR17).
   * - DR2
     - A -30 dBm tone drives T1 past 1.5 V at ss_cold and compresses the measured gain.
     - serious
     - Cascode holds T1 near 0.7 V. The wake tone is -40 dBm.
     - Row hbt_vce (wake bench, every corner) and the project's row hbt_vce_strong at -20 dBm. The large-signal steps set the largest input at -9 dBm at ss_cold and -15 dBm at ff_cold before the constant-gm bias. On it the crossing run gave the steps only at ff_cold up to -24 dBm (1.368 V), so no largest input is stated (README, section 5).
   * - DR3
     - The replica cannot charge Cin and CF in time, so Ic1 arrives after 1.5 us and Vce1 peaks at 1.61 V.
     - serious
     - While FAST is high, RB1 is bypassed and a second replica at 1 mA holds the base. PRE ends only after FB trips and a 20 ns delay.
     - Rows wake_up and hbt_vce at every corner. The 100 ns and 10 us rail ramps with EN toggled were run on the macro at ss_cold (doc/crossings.md).
   * - DR4
     - A bias that leads the rail overstresses T2 on wake-up and on power-down.
     - serious
     - The replica's PTAT cell runs from VREG and starts only once VREG passes about 1.3 V, FAST holds the base on the replica in power-down too, and the cascode base is decoupled to both rails so that it follows a rail ramp.
     - Row hbt_vce, whose wake bench includes EN falling, at every corner. The runs with EN toggled before the rail settles and with VREF stepping after PRE are in doc/crossings.md.
   * - DR5
     - PRE never ends if EN falls during the precharge, and the precharge keeps drawing current.
     - serious
     - PRE is ENA and not done, where done is set by the delayed FB trip or the timeout and cleared by ENA low. PRE cannot outlive ENA.
     - Row power_down_current at ff_hot, whose bench applies a 150 ns EN pulse.
   * - DR6
     - The gain budget disagreed with the headroom and power tables.
     - minor
     - One set of values (RC1 282 ohm, RE 124 ohm, RC2 186 ohm, RF 1.1 kohm) gives about 17 dB at tt.
     - Row s21 at every corner, and the model's stretch row iip3: -6.19 dBm at tt and -17.54 dBm at ff_hot, with the two-tone record of README, section 5.
   * - DR7
     - Above 2 MHz the VREG pole costs too much phase, and below 1.5 MHz the loop settles too slowly.
     - minor
     - The loop is compensated for a crossover inside the window with a 300 ohm load. In the macro it crosses at 0.54 to 1.64 MHz over the corners, mostly below the window, because the amplifier's bias current follows VDD33 less its threshold. The wake-up row still holds with 402 ns to spare at ss_hot. A supply-independent bias for the amplifier is the next step.
     - Rows regulator_stability (89.63 degrees or more) and wake_up (597.5 ns or less) at every corner. The crossover window stands in signoff/pending.
   * - DR8
     - The pair's loop gain crosses unity more than once, and a search that takes the first crossing reports the harmless one.
     - minor
     - lna_pm_deg is the smallest margin over every crossing in both source cases, 180 where there is none.
     - tests/test_measure.py (loops with two crossings in either order, none, and a loop still above unity at the end of the sweep).
   * - R1
     - The phantom-zero capacitor across RE adds a loop pole. At 280 fF it takes the source-open margin to 37 degrees at ss_cold.
     - serious
     - The capacitor (3 fF) sits across RF, where it adds about 12 degrees. Larger values cost S11 (24 fF gives -10.5 dB at 3 GHz).
     - Row lna_stability at every corner, and the placement sweep kept in section 3.
   * - R2
     - The bias buffer's offset sets Ic1 while FAST is high, and no row looks at it with mismatch during wake-up.
     - serious
     - The buffer is a scaled replica without a loop, split into eight instances. Its offset is -1.6 to +2.9 mV over 20 fixed-seed samples at ss_cold (about 3 mV at three sigma).
     - Project row hbt_vce_wake_mismatch (wake bench, 10 fixed-seed mismatch samples at ss_cold): 1.23 V at most.
   * - R3
     - Nothing set the pass gate during PRE, so the rail either collapsed or overshot at the hand-over.
     - serious
     - The error amplifier owns GATE at every moment. The rail ramps through the pass device as the loop follows a soft-start reference, with a feed-forward during PRE, so there is no hand-over step.
     - Rows wake_up and regulator_startup at every corner.
   * - R4
     - No row holds the RF figures with the extracted core.
     - serious
     - Once drawn, lna_core gets its layout key in the macro's own configuration, so every bench there simulates the extracted core inside lna_top and every row holds at every corner with the same limits.
     - Every bench of the macro's configuration simulates the extracted core, and the core's own configuration holds core_s21 on it.

   * - DR9
     - Cin (40 pF), Cout (30 pF) and the replica's bypass (9.6 pF) are each one MIM device, beyond MIM.g (5,625 um2) and the PCell's 8 pF.
     - serious
     - Repeated units within both limits: Cin five of 7.97 pF, Cout three of 7.46 pF, the bypass two of 4.8 pF.
     - DRC of the drawn core (signoff run of the core's configuration, zero errors).
   * - DR10
     - The MIM bottom plates on the base and on RFOUT take S11 at ss_hot to -10.7 dB and two of 20 mismatch samples past -10 dB.
     - serious
     - Bottom plates of Cin on RFIN, of CF on fb and of Cout on RFOUT. RF from 1.1 to 0.9 kohm and CF from 8 to 4 pF, chosen in runs that carried the estimated plate loads, until extraction replaced them.
     - Rows s11 and s11_mismatch on the extracted core. S11 at fast and cold missed the limit until the constant-gm bias of DR17 (doc/failures.md, section 6.1).
   * - DR11
     - The stability bench cuts the loop at an instance name that the extracted netlist does not have, and inner nets are probed by name.
     - serious
     - The cut is found by model and nets (the one cap_cmim on base and fb) and fails otherwise. Every net of the core is labelled in the top cell.
     - Row lna_stability on the extracted core, tests/test_post.py (renamed device, two candidates, none) and tests/test_labels.py (every net named by a bench is labelled).
   * - DR12
     - A -20 dBm input takes T1C to 1.57 V at ss_cold.
     - serious
     - A follower from a tap (clb) feeds c1 once it falls a Vbe below the tap. Since DR16 the tap and the cascode base drop a PTAT current from VREG, and the tap sits 0.38 to 0.60 V above c1.
     - Project row hbt_vce_strong (wake bench at -20 dBm, every corner), and the large-signal record in doc/crossings.md.
   * - DR13
     - The macro holds about 173,600 um2 of MIM, nearly the kit's recommended total for a chip.
     - minor
     - The core's MIM fell from 62,000 to 54,600 um2 (CF and Cout smaller). Cin cannot shrink without losing S11 at 0.3 GHz. The regulator's bank is unchanged.
     - Area figures in the datasheet.
   * - DR14
     - With EN tied to VDD33 through a slow supply ramp, VREG overshoots to 2.17 V.
     - minor
     - The soft start is held at zero until 5/11 of VDD33 passes VREF (2.64 V), by a comparator with no static feedback, so the rail starts only with headroom and the macro keeps one DC state.
     - Project row regulator_power_up (power_up bench, ff_hot at 3.0 and 3.6 V).
   * - DR15
     - VREF arriving after EN skips the fast start and VREG follows VREF up.
     - minor
     - None in the circuit. The datasheet states that VREF must be present before EN rises.
     - Datasheet, section 2. The late-VREF stress run of the crossing configuration wakes in 991.5 ns at ss_cold, run alone with signoff sim on the circuits of commit 985889b.
   * - DR16
     - Settled, the c1 clamp sat at a Vbe of 0.58 to 0.66 V, so at 85 C it conducted and clipped c1 0.1 to 0.2 V below its bias, which set the compression and the IIP3 when hot.
     - serious
     - The clamp tap (clb) and the cascode base drop a PTAT current across RC1's resistor type, so they track c1 over temperature and corner. Three attempts with T2 on c1 could not lower the knee when hot (doc/failures.md, section 6.2). With T2 on its own sink and 1 mA fed into the cascode's emitter, c1 sits 0.2 to 0.35 V higher and the knee was set 0.45 V or more below c1 at every corner.
     - Row clamp_knee of the core's configuration, every corner on the extracted core: 0.449 V at worst (ff_hot), 0.692 V at best (ss_cold), in the clean-clone CI run of commit c0c6ef9. Project rows hbt_vce_strong, hbt_vce_m24dbm and hbt_vce_m8dbm.
   * - DR17
     - The replica set Ic1 as a voltage over a resistor, so gm1·RC1 went as (2 - Vbe)/T, and S11 of the macro read -9.32 dB at fast and cold.
     - serious
     - A constant-gm PTAT cell (delta-Vbe of QA and QB over five RC1 units) feeds the replica, so gm1·RC1 is a resistor ratio. It has an all-MOS start-up. RF went from 0.9 to 1.08 kohm to centre the match on RF's own corner. Fast and cold is a locked corner.
     - Row s11 at the five corners on the extracted core, -12.27 dB at ff_cold and -11.73 dB at worst (ss_hot). Project row bias_startup (wake bench, every corner, no nodeset on the cell): 0.24 % at worst. The rail-ramp runs of the crossing configuration hold the same limit, run alone at ss_cold with signoff sim: 0.24 % in both.
   * - DR18
     - mu of the macro fell to -0.63 at 8.9 MHz at fast and cold, because above the regulator's crossover the rail is only its bank and the pair's signal current on it closed a loop through RC1.
     - serious
     - A rail damper in the regulator's output stage, a 0.3 mA transconductor whose gate follows VREG above 1.5 MHz, puts about 250 ohm of real load on the rail from 2 to 30 MHz. Its coupling capacitor is one unit taken from the bank, so the MIM total is unchanged.
     - Project row stability_wide (sparam bench, 1 MHz to 30 GHz, every corner): 1.00015 at worst, at 1 MHz (ff_hot), where mu tends to 1 as the coupling capacitors open.
   * - DR19
     - The cubic was fitted in a 15 to 30 ns window on the pair alone, and the two-tone run used one spacing at two corners.
     - serious
     - Single tones on the whole macro are read after 1.5 us, over five time constants of T1's base (a step there falls to 1/e^5 in 1.03 us at tt and 1.2 us at ss_cold), and fitted to a cubic in a record of their own, since they cost 35 to 45 minutes a corner (doc/failures.md, section 5.6). The model's own cubic comes from the pair's short tone runs, with the bias held. The two-tone record is a configuration of its own at 1 and 10 MHz spacing and the five corners.
     - The settled single-tone record (make settled_tone, benches/linearity/settled) and the two-tone record (make two_tone, benches/linearity/results), both at the five corners (README, section 5). Row iip3 (stretch) from the model bench at every corner.
   * - DR23
     - The crossing runs were a runner and parser of the project's own around signoff sim.
     - minor
     - benches/crossings/crossings.toml includes the macro's sign-off configuration, adds the four crossing corners, the stress benches and the large-signal steps as rows, and is judged by signoff run. Its table is doc/crossings.md.
     - make crossings, run whole on the constant-gm design (doc/crossings.md): the core-alone configuration passed, and the macro configuration's misses and unmeasured rows stand in signoff/pending.
   * - DR20
     - The ripple row sees mostly Cout's high-pass into 50 ohm. The regulator alone rejects only 14 to 15.5 dB at 85 C, so VDD33 ripple modulates the gain through VREG.
     - serious
     - open. A bias for the error amplifier that does not follow VDD33, and a sideband row of a 1 GHz tone.
     - signoff/pending, regulator_budget (the regulator's own rejection, 16.4 dB at ss_hot on its block bench).
   * - DR21
     - The model's two-port is the pair's own S-parameter table, so its agreement row cannot fail.
     - serious
     - open. The two-port written as the asymptotic-gain equations from device parameters, held against the macro in every gain setting.
     - Row model_agreement, which today compares the table with the macro (0.002 dB).
   * - DR22
     - With both RF ports off the chip through bond wires, the chip's ground inductance can make the pair potentially unstable.
     - minor
     - open. A package bench of the project's own and the ground inductance stated in the datasheet.
     - None yet.
   * - DR24
     - RE's DC value cannot rise to the 310 and 970 ohm that the lower gain settings need while it carries T2's current.
     - serious
     - T2's DC current comes from an HBT sink at ve2, and RE is AC-coupled (one branch, the high setting). The bank is open.
     - The high setting's rows. The bank: signoff/pending, gain_settings.
   * - DR25
     - Capacitance on ve2 lifts the low setting's gain at 3 GHz (any C there adds A1·jωC to A1/RE).
     - serious
     - ve2 budgeted at 40 fF. The HBT sink adds about 8 fF and its drawn wiring about 4 fF (13.6 fF extracted on ve2 against 9.7 fF before). The switches are open.
     - The bank's S21 window and mu rows: signoff/pending, gain_settings.
   * - DR26
     - The largest input is set by the high setting, and a receiver steps the gain down under a strong signal.
     - serious
     - Every Vce at or below 1.5 V up to -8 dBm in the high setting, with T2 on its sink and a clamp of Nx=4 on c1. No clamp on ve2, since none can keep T2 conducting once c1 falls below ve2 plus a Vbe (signoff/pending, t2_cutoff). The other settings are open.
     - Project rows hbt_vce_m24dbm and hbt_vce_m8dbm (wake_levels, ff_hot, ss_hot, ff_cold): in the clean-clone CI run of commit c0c6ef9 the -20 dBm row read 1.337 to 1.490 V at the five corners and the -24 dBm row 1.337 to 1.490 V at ff_hot, ss_hot and ff_cold; the -8 dBm runs stop at QB on the extracted core (signoff/pending, lna:spec:hbt_vce_m8dbm). The level sweep (make level_sweep, doc/level_sweep.md). The other settings: signoff/pending, gain_settings.
   * - DR27
     - A switch at fb or on the base spoils S11 and kicks the base with its gate charge.
     - serious
     - open. RF trimmed only at its ve2 end, at most 0.3 pC per gate edge, settling read out to 500 ns.
     - signoff/pending, gain_settings.
   * - DR28
     - Switch gates on VDD33 carry its ripple into the gain.
     - minor
     - open. Gates from a node filtered from VDD33.
     - signoff/pending, gain_settings.
   * - DR29
     - The largest Vce peaks near -24 dBm (1.498 V at ff_hot), where T2 is cut off for part of each cycle, not at the -20 dBm of the row.
     - serious
     - T2's own sink and AC-coupled RE bound T2's Vce while it is cut off, rows at -24 and -8 dBm through wake-up when hot and fast-cold, and a level sweep from -30 to -8 dBm. T2 still cuts off for part of each cycle (signoff/pending, t2_cutoff).
     - Project rows hbt_vce_m24dbm and hbt_vce_m8dbm: in the clean-clone CI run of commit 2678057 the -20 dBm row read 1.209 to 1.297 V at the five corners, the -24 dBm row 1.239 V (ss_hot), 1.266 V (ff_hot) and 1.211 V (ff_cold), and the -8 dBm row 1.457, 1.417 and 1.386 V, every run through on the merged extraction. The level sweep (make level_sweep, doc/level_sweep.md, started 2026-12-26 23:03 UTC on commit a634c8b, before the PTAT cell's start from FAST) ended SIGNOFF PASS: every level from -30 to -8 dBm at or below 1.489 V at ff_hot, ss_hot and ff_cold, so the largest input is -8 dBm.
   * - DR30
     - When hot, T2's bias is what VREG - Ic1·RC1 leaves at c1, so T1-to-replica mismatch moves it steeply. The wake bench's largest Vce passed 1.5 V in 3 of 10 mismatch samples at ss_hot on the core's schematic.
     - serious
     - T2's current from a sink at ve2 whose reference is fed from VREG through a resistor (fed from the PTAT mirror, it made the wake-up sag, doc/failures.md, section 1.16), so Ic1's error moves only c1, and the mismatch rows at ss_hot and ff_hot.
     - Project rows s21_mismatch_hot, s11_mismatch_hot and hbt_vce_mismatch_hot (20 samples, ss_hot and ff_hot) and hbt_vce_wake_mismatch_hot (10 samples, ss_hot, wake_mismatch bench), on the extracted core: in the clean-clone CI run of commit 2678057, S21 of 15.12 dB or more, S11 of -10.53 dB or less (ss_hot), a settled Vce of 0.987 V or less (ff_hot), and a wake Vce of 1.055 to 1.147 V at ss_hot. On the core's schematic (record make schematic_mismatch, commit 6c23ec2, before the PTAT cell's start from FAST, doc/schematic_mismatch.md) the ten wake samples at ss_hot read 1.230 to 1.259 V; one S-parameter sample at ff_hot found no operating point there, so the schematic's S-parameter rows have no figure (signoff/pending, schematic_mismatch_record).
   * - DR31
     - The rail damper's resistors are rhigh, which the specification does not allow.
     - serious
     - rppd strings: five 23 kohm units for the reference and one 31 kohm unit for the gate filter, which moved the damper's bias to 0.237 to 0.317 mA over the corners (0.192 to 0.399 mA with rhigh). With rppd the power-up row read 2.0507 V at ff_hot and 3.6 V in the clean-clone CI run of commit 82db9a1, so the damper's drain resistor went from 3 to 5.2 kohm, one divider unit (doc/failures.md, section 2.12), and the bias is now 0.20 to 0.28 mA.
     - tests/test_kit_devices.py (every resistor in cells/ rppd or rsil, every capacitor cap_cmim). Project row stability_wide at every corner: 1.0003 at worst (ff_cold, at 1 MHz) in the clean-clone CI run of commit c0c6ef9, and the same with 5.2 kohm (signoff sim of the sparam bench, 2026-12-26). Project row regulator_power_up: 2.0397 V (3.6 V) and 2.0334 V (3.0 V) at ff_hot with 5.2 kohm (signoff sim of the power_up bench, 2026-12-26).
   * - DR32
     - VREG peaks at 2.057 to 2.098 V in every ordinary wake-up as the precharge ends.
     - serious
     - T2's current now rises with the rail during the precharge, so PRE ends with the core near its full current, and the fast-start feed's step no longer carries the rail over. A fading feed was tried and made the rail sag instead (doc/failures.md, section 1.16). A row holds VREG's peak through wake-up.
     - Project row vreg_wake_peak (wake bench, every corner): 2.005 V (ss_hot) to 2.017 V (ss_cold) in the clean-clone CI run of commit 2678057 (2.006 to 2.015 V on 8c3cd35).
   * - DR33
     - The output is not matched: S22 is -4.0 to -4.8 dB in band, the output being RC2 with T2's collector.
     - minor
     - open. S22 and the output impedance stated in the datasheet and the Touchstone views.
     - None yet.
   * - DR34
     - QB reached 1.506 V in wake-up under mismatch at ff_cold.
     - serious
     - A pull-down on pg held from FAST until the cell runs (doc/failures.md, section 1.18).
     - Crossing row hbt_vce_passives_cold, and ten wake_mismatch samples at ff_cold (README, section 3).

3 Phantom-zero placement
========================

The sweep below was run on the core's block bench with Tian's method, source at 50 ohm and open. It gives the smallest margin in degrees over every unity crossing. The 50 ohm case is set by the crossing near 0.6 MHz, which the capacitor does not touch.

.. list-table::
   :header-rows: 1

   * - Placement
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - none
     - 109.6 / 64.1
     - 106.9 / 61.1
     - 113.9 / 67.7
     - 111.6 / 66.2
   * - 280 fF across RE
     - 109.6 / 43.0
     - 106.9 / 37.1
     - 113.9 / 49.4
     - 111.6 / 47.2
   * - 3 fF across RF
     - 109.6 / 74.6
     - 106.9 / 73.1
     - 113.9 / 76.9
     - 111.6 / 75.7
   * - 24 fF across RF
     - 109.6 / 94.9
     - 106.9 / 90.8
     - 113.9 / 96.2
     - 111.6 / 95.3
