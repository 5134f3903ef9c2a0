*-------------------------------------------------------------------------------
* ldo_error_amp.sp
* Regulator error amplifier with soft-start reference
*-------------------------------------------------------------------------------
.subckt ldo_error_amp VDD33 INP INN OUT ENA PRE VSS

*--- enable inverter ------------------------------------------------------------
* minimum inverter, drives gates only
XENP  ENB  ENA  VDD33 VDD33 sg13_hv_pmos w=1u   l=0.45u
* minimum inverter, drives gates only
XENN  ENB  ENA  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u

*--- bias reference -------------------------------------------------------------
* The reference current is (VDD33 - Vgs) / 240 kohm, about 10 uA at 3.3 V.
* Its switch sits below the resistor so the string floats to VDD33 when off.
* 48 kohm segment, five in series
XRB1  VDD33 RB1   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRB2  RB1   RB2   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRB3  RB2   RB3   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRB4  RB3   RB4   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRB5  RB4   RB5   VSS rppd w=0.5u l=94u
* wide switch, a few hundred mV of drop at most
XSWB  RB5   ENA   NBIAS VSS sg13_hv_nmos w=2u   l=0.45u
* 10 uA diode, long for matching
XNB   NBIAS NBIAS VSS   VSS sg13_hv_nmos w=4u   l=2u

*--- bias start kick ------------------------------------------------------------
* The ENA edge couples NBIAS most of the way to its level through 0.3 pF.
* The 10 uA reference alone took about 50 ns to lift the bias gates, and the
* rail could not move before it had.
XCK   ENA   NBIAS cap_cmim w=14u l=14u

*--- PRE boost ------------------------------------------------------------------
* PRE doubles the tail reference while the rail ramps, which doubles the
* first-stage gm and slew rate and leaves the output stage alone.
* one unit of the bias diode
XNBP  PB2   NBIAS VSS   VSS   sg13_hv_nmos w=4u l=2u
* PRE switch
XSWP  PBIAS PRE   PB2   VSS   sg13_hv_nmos w=2u l=0.45u

*--- tail and soft-start current ------------------------------------------------
* 10 uA into the PMOS reference
XNT   PBIAS NBIAS VSS   VSS   sg13_hv_nmos w=4u  l=2u
* PMOS reference, 10 uA (20 uA with PRE)
XPB   PBIAS PBIAS VDD33 VDD33 sg13_hv_pmos w=8u  l=2u
* tail, 10 uA (20 uA with PRE)
XPT   TAIL  PBIAS VDD33 VDD33 sg13_hv_pmos w=8u  l=2u
* soft-start charge current, 10 uA from its own diode
XNS   PS    NBIAS VSS   VSS   sg13_hv_nmos w=4u  l=2u
* soft-start PMOS reference
XPSD  PS    PS    VDD33 VDD33 sg13_hv_pmos w=8u  l=2u
* soft-start source, 10 uA
XPS   SS    PS    VDD33 VDD33 sg13_hv_pmos w=8u  l=2u

*--- soft-start reference -------------------------------------------------------
* The ramp on SS runs at about 5 mV/ns and the input pair follows the lower of
* SS and INN, so FB tracks the ramp and then hands over to VREF smoothly.
* 2.0 pF, 10 uA gives 5 mV/ns
XCSS  SS    VSS   cap_cmim w=36.5u l=36.5u
* holds the ramp at zero while ENA is low or the supply is short
XSSR  SS    SS_RESET VSS VSS   sg13_hv_nmos w=1u  l=0.45u

*--- supply hold ----------------------------------------------------------------
* With EN tied to a slowly rising VDD33 the loop sat in dropout and overshot VREG
* once it took control. SS is held at zero until 5/11 of VDD33 passes VREF
* (2.64 V), so the rail then starts as on a wake. The comparator has no positive
* feedback, which leaves one DC state at every supply.
* The divider is kept near 130 kohm because gmin stepping loads every node. A
* megohm divider then read a short supply and the macro lost its operating point.
* upper leg, unit 1 of 6, 12 kohm
XRV1  VDD33 RV1   VSS rppd w=0.5u l=11.5u b=1
* upper leg, unit 2 of 6
XRV2  RV1   RV2   VSS rppd w=0.5u l=11.5u b=1
* upper leg, unit 3 of 6
XRV3  RV2   RV3   VSS rppd w=0.5u l=11.5u b=1
* upper leg, unit 4 of 6
XRV4  RV3   RV4   VSS rppd w=0.5u l=11.5u b=1
* upper leg, unit 5 of 6
XRV5  RV4   RV5   VSS rppd w=0.5u l=11.5u b=1
* upper leg, unit 6 of 6
XRV6  RV5   SUPPLY_TAP VSS rppd w=0.5u l=11.5u b=1
* lower leg, unit 1 of 5
XRV7  SUPPLY_TAP RV7 VSS rppd w=0.5u l=11.5u b=1
* lower leg, unit 2 of 5
XRV8  RV7   RV8   VSS rppd w=0.5u l=11.5u b=1
* lower leg, unit 3 of 5
XRV9  RV8   RV9   VSS rppd w=0.5u l=11.5u b=1
* lower leg, unit 4 of 5
XRV10 RV9   RV10  VSS rppd w=0.5u l=11.5u b=1
* lower leg, unit 5 of 5
XRV11 RV10  RV11  VSS rppd w=0.5u l=11.5u b=1
* The switch sits below the divider, so the tap floats to VDD33 while off and
* falls from above on a wake, which never asserts the hold.
XSWV  RV11  ENA   VSS   VSS   sg13_hv_nmos w=4u  l=0.45u

*--- supply comparator ----------------------------------------------------------
* 2.5 uA tail, a quarter of the bias diode
XHT   HOLD_TAIL   NBIAS       VSS   VSS   sg13_hv_nmos w=1u  l=2u
* supply side, on the mirror diode
XHA   HOLD_MIRROR SUPPLY_TAP  HOLD_TAIL VSS sg13_hv_nmos w=4u  l=1u
* reference side, pulls SUPPLY_OK low while the supply is short
XHB   SUPPLY_OK   INN         HOLD_TAIL VSS sg13_hv_nmos w=4u  l=1u
* mirror diode
XHMD  HOLD_MIRROR HOLD_MIRROR VDD33 VDD33 sg13_hv_pmos w=2u  l=2u
* mirror output
XHMO  SUPPLY_OK   HOLD_MIRROR VDD33 VDD33 sg13_hv_pmos w=2u  l=2u
* SUPPLY_OK starts high, so a wake is never held while the comparator biases up
XOFK  SUPPLY_OK   ENA         VDD33 VDD33 sg13_hv_pmos w=0.5u l=0.45u

*--- soft-start reset -----------------------------------------------------------
* SS_RESET = not(ENA and SUPPLY_OK)
XRP1  SS_RESET ENA       VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u
XRP2  SS_RESET SUPPLY_OK VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u
XRN1  SS_RESET ENA       RN1   VSS   sg13_hv_nmos w=1u  l=0.45u
* long, so a low SUPPLY_OK near the pair's source still reads as low
XRN2  RN1      SUPPLY_OK VSS   VSS   sg13_hv_nmos w=1u  l=2u

*--- ramp feed-forward ----------------------------------------------------------
* While PRE is set and SS is below INN, 20 uA joins the INP side load and so
* reaches N1, walking the pass gate down at about the rate the ramp needs. The
* loop then follows the ramp with little lag. The steering pair is wide so the
* feed-forward dies within about 100 mV of SS above INN. PRE gates it because
* the pair cannot overrule it once the tail drops back to 10 uA.
* 10 uA unit, PRE only
XNF   PF2   NBIAS VSS   VSS   sg13_hv_nmos w=4u  l=2u
* PRE switch
XSWF  PF    PRE   PF2   VSS   sg13_hv_nmos w=2u  l=0.45u
* feed-forward PMOS reference
XPFD  PF    PF    VDD33 VDD33 sg13_hv_pmos w=8u  l=2u
* feed-forward tail, 20 uA
XPF   FT    PF    VDD33 VDD33 sg13_hv_pmos w=16u l=2u ng=2
* steers into the INP side while SS is low, weak inversion for a sharp handover
XFS   DA    SS    FT    VDD33 sg13_hv_pmos w=40u l=1u ng=4
* dumps the current once SS passes INN
XFR   VSS   INN   FT    VDD33 sg13_hv_pmos w=40u l=1u ng=4
* feed-forward off without PRE
XOFF  PF    PRE   VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u

*--- input pair -----------------------------------------------------------------
* The bodies sit on TAIL so the pair keeps headroom at 3.0 V.
* 5 uA per side at low overdrive, so SS hands over within 0.3 V of INN
XIP   DA    INP   TAIL  TAIL  sg13_hv_pmos w=16u l=2u
* reference side, VREF
XIN   DB    INN   TAIL  TAIL  sg13_hv_pmos w=16u l=2u
* reference side, soft-start
XIS   DB    SS    TAIL  TAIL  sg13_hv_pmos w=16u l=2u

*--- first-stage loads ----------------------------------------------------------
* diode load, INP side
XLA   DA    DA    VSS   VSS   sg13_hv_nmos w=4u  l=2u
* diode load, reference side
XLB   DB    DB    VSS   VSS   sg13_hv_nmos w=4u  l=2u
* mirror of INP side into the PMOS fold
XMA   PM    DA    VSS   VSS   sg13_hv_nmos w=4u  l=2u
* PMOS fold diode
XPMD  PM    PM    VDD33 VDD33 sg13_hv_pmos w=8u  l=2u
* sources INP side current into N1
XPMO  N1    PM    VDD33 VDD33 sg13_hv_pmos w=8u  l=2u
* sinks reference side current from N1
XMB   N1    DB    VSS   VSS   sg13_hv_nmos w=4u  l=2u

*--- output sink bias filter ---------------------------------------------------
* NBIAS moves with VDD33 through the bias resistor, and any ripple in the sink
* current shows up as pass gate-source ripple. The sink gate is filtered at about
* 330 kHz, and PRE bypasses the filter so the sink is ready early on wake-up.
* 480 kohm in ten segments matching the bias string
XRF1  NBIAS RF1   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF2  RF1   RF2   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF3  RF2   RF3   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF4  RF3   RF4   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF5  RF4   RF5   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF6  RF5   RF6   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF7  RF6   RF7   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF8  RF7   RF8   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF9  RF8   RF9   VSS rppd w=0.5u l=94u
* 48 kohm segment
XRF10 RF9   NB3   VSS rppd w=0.5u l=94u
* 1.0 pF, small so PRE can charge it from the bias diode in about 100 ns
XCF   NB3   VSS   cap_cmim w=25.8u l=25.8u
* filter bypass while PRE is set
XSWR  NBIAS PRE   NB3   VSS   sg13_hv_nmos w=1u  l=0.45u

*--- output stage ---------------------------------------------------------------
* The output device is a PMOS from VDD33, so above the loop bandwidth the Miller
* capacitor makes it a diode and OUT follows VDD33.
* one tenth of the pass device at equal L, so the pass device starts near 1 mA
XP2   OUT   N1    VDD33 VDD33 sg13_hv_pmos w=40u l=0.6u ng=4
* 100 uA sink
XN3   OUT   NB3   VSS   VSS   sg13_hv_nmos w=40u l=2u ng=4

*--- Miller compensation --------------------------------------------------------
* zero near the VREG pole
XRZ   N1    CZ    VSS   rppd w=0.5u l=10u
* 9.6 pF in four 2.4 pF units
XCM1  CZ    OUT   cap_cmim w=40u l=40u
* 2.4 pF unit
XCM2  CZ    OUT   cap_cmim w=40u l=40u
* 2.4 pF unit
XCM3  CZ    OUT   cap_cmim w=40u l=40u
* 2.4 pF unit
XCM4  CZ    OUT   cap_cmim w=40u l=40u

*--- power-down -----------------------------------------------------------------
* holds the pass gate at VDD33
XOFO  OUT   ENA   VDD33 VDD33 sg13_hv_pmos w=4u  l=0.45u
* turns the output device off
XOFN  N1    ENA   VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u
* PMOS references off
XOFB  PBIAS ENA   VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u
* fold diode off
XOFM  PM    ENA   VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u
* soft-start reference off
XOFS  PS    ENA   VDD33 VDD33 sg13_hv_pmos w=1u  l=0.45u
* NMOS references off
XOFG  NBIAS ENB   VSS   VSS   sg13_hv_nmos w=1u  l=0.45u
* output sink off without waiting for the filter
XOF3  NB3   ENB   VSS   VSS   sg13_hv_nmos w=1u  l=0.45u

.ends ldo_error_amp
