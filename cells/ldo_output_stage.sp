*-------------------------------------------------------------------------------
* ldo_output_stage.sp
* Pass device, feedback divider, rail bank and pull-down
*-------------------------------------------------------------------------------
.subckt ldo_output_stage VDD33 GATE VREG FB ENA PRE VSS

*--- enable inverter ------------------------------------------------------------
* minimum inverter, drives one gate
XENP  ENB   ENA   VDD33 VDD33 sg13_hv_pmos w=1u   l=0.45u
* minimum inverter, drives one gate
XENN  ENB   ENA   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u

*--- pass device ----------------------------------------------------------------
* 8 mA at 1.0 V drop and ss_cold with the gate above 1 V
XPASS VREG  GATE  VDD33 VDD33 sg13_hv_pmos w=400u l=0.6u ng=20

*--- feedback divider -----------------------------------------------------------
* Ten equal 5.2 kohm units set FB = 0.6 VREG, about 38 uA.
* upper leg, unit 1 of 4
XRT1  VREG  RT1   VSS   rppd w=1u l=20u
* upper leg, unit 2 of 4
XRT2  RT1   RT2   VSS   rppd w=1u l=20u
* upper leg, unit 3 of 4
XRT3  RT2   RT3   VSS   rppd w=1u l=20u
* upper leg, unit 4 of 4
XRT4  RT3   FB    VSS   rppd w=1u l=20u
* lower leg, unit 1 of 6
XRL1  FB    RL1   VSS   rppd w=1u l=20u
* lower leg, unit 2 of 6
XRL2  RL1   RL2   VSS   rppd w=1u l=20u
* lower leg, unit 3 of 6
XRL3  RL2   RL3   VSS   rppd w=1u l=20u
* lower leg, unit 4 of 6
XRL4  RL3   RL4   VSS   rppd w=1u l=20u
* lower leg, unit 5 of 6
XRL5  RL4   RL5   VSS   rppd w=1u l=20u
* lower leg, unit 6 of 6
XRL6  RL5   RL6   VSS   rppd w=1u l=20u
* divider switch, wide so its drop moves VREG by a few mV only
XSWD  RL6   ENA   VSS   VSS   sg13_hv_nmos w=20u l=0.45u ng=2

*--- rail bank ------------------------------------------------------------------
* 146 pF in thirty-nine 50 um square units
XCB01  VREG  VSS  cap_cmim w=50u l=50u
XCB02  VREG  VSS  cap_cmim w=50u l=50u
XCB03  VREG  VSS  cap_cmim w=50u l=50u
XCB04  VREG  VSS  cap_cmim w=50u l=50u
XCB05  VREG  VSS  cap_cmim w=50u l=50u
XCB06  VREG  VSS  cap_cmim w=50u l=50u
XCB07  VREG  VSS  cap_cmim w=50u l=50u
XCB08  VREG  VSS  cap_cmim w=50u l=50u
XCB09  VREG  VSS  cap_cmim w=50u l=50u
XCB10  VREG  VSS  cap_cmim w=50u l=50u
XCB11  VREG  VSS  cap_cmim w=50u l=50u
XCB12  VREG  VSS  cap_cmim w=50u l=50u
XCB13  VREG  VSS  cap_cmim w=50u l=50u
XCB14  VREG  VSS  cap_cmim w=50u l=50u
XCB15  VREG  VSS  cap_cmim w=50u l=50u
XCB16  VREG  VSS  cap_cmim w=50u l=50u
XCB17  VREG  VSS  cap_cmim w=50u l=50u
XCB18  VREG  VSS  cap_cmim w=50u l=50u
XCB19  VREG  VSS  cap_cmim w=50u l=50u
XCB20  VREG  VSS  cap_cmim w=50u l=50u
XCB21  VREG  VSS  cap_cmim w=50u l=50u
XCB22  VREG  VSS  cap_cmim w=50u l=50u
XCB23  VREG  VSS  cap_cmim w=50u l=50u
XCB24  VREG  VSS  cap_cmim w=50u l=50u
XCB25  VREG  VSS  cap_cmim w=50u l=50u
XCB26  VREG  VSS  cap_cmim w=50u l=50u
XCB27  VREG  VSS  cap_cmim w=50u l=50u
XCB28  VREG  VSS  cap_cmim w=50u l=50u
XCB29  VREG  VSS  cap_cmim w=50u l=50u
XCB30  VREG  VSS  cap_cmim w=50u l=50u
XCB31  VREG  VSS  cap_cmim w=50u l=50u
XCB32  VREG  VSS  cap_cmim w=50u l=50u
XCB33  VREG  VSS  cap_cmim w=50u l=50u
XCB34  VREG  VSS  cap_cmim w=50u l=50u
XCB35  VREG  VSS  cap_cmim w=50u l=50u
XCB36  VREG  VSS  cap_cmim w=50u l=50u
XCB37  VREG  VSS  cap_cmim w=50u l=50u
XCB38  VREG  VSS  cap_cmim w=50u l=50u
XCB39  VREG  VSS  cap_cmim w=50u l=50u

*--- rail damper ----------------------------------------------------------------
* Above the loop's crossover the rail is only the bank, and the pair's current
* on it closes a loop through RC1 that lowered mu below 1 near 9 MHz. MDMP
* is a transconductor of about 0.24 mA whose gate follows VREG above 1.4 MHz,
* so the rail sees a few hundred ohm of real load from 2 to 30 MHz. It is held off while PRE
* ramps the rail and in power-down, since the coupled ramp would turn it fully
* on. A slower ramp with EN tied high still lifts its gate, and the current
* that it lets go as the ramp ends lifts the rail, so RDD caps it at about 1.5
* times the bias.
* The bias string is rppd, which holds MDMP within 0.20 to 0.28 mA over the
* corners.
* 3.75 pF, one unit taken from the bank
XCDC   VREG  dgate cap_cmim w=50u l=50u
* 116 kohm in five equal units sets 11 uA into the reference diode.
* reference leg, unit 1 of 5
XRDR1  VREG  dr1   VSS   rppd  w=1u l=90u
* reference leg, unit 2 of 5
XRDR2  dr1   dr2   VSS   rppd  w=1u l=90u
* reference leg, unit 3 of 5
XRDR3  dr2   dr3   VSS   rppd  w=1u l=90u
* reference leg, unit 4 of 5
XRDR4  dr3   dr4   VSS   rppd  w=1u l=90u
* reference leg, unit 5 of 5
XRDR5  dr4   dref  VSS   rppd  w=1u l=90u
* a twentieth of MDMP, same fingers
XMDR   dref  dref  VSS   VSS   sg13_hv_nmos w=20u l=0.5u ng=2
* 31 kohm, 1.4 MHz with XCDC
XRDB   dref  dgate VSS   rppd  w=1u l=120u
* 5.2 kohm, a divider unit: it drops 1.15 to 1.32 V at the bias, leaving MDMP
* 0.68 V or more, and 3 kohm let the rail reach 2.051 V on a 10 us ramp at
* ff_hot
XRDD   VREG  ddrain VSS   rppd  w=1u l=20u
* 1:20 to the reference
XMDMP  ddrain dgate VSS   VSS   sg13_hv_nmos w=400u l=0.5u ng=40
* small, it discharges XCDC only
XMDP   dgate PRE   VSS   VSS   sg13_hv_nmos w=2u l=0.45u
* small, it discharges XCDC only
XMDE   dgate ENB   VSS   VSS   sg13_hv_nmos w=2u l=0.45u

*--- power-down -----------------------------------------------------------------
* discharges the bank in about 0.2 us
XPD   VREG  ENB   VSS   VSS   sg13_hv_nmos w=10u l=0.45u

.ends ldo_output_stage
