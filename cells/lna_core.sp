*-------------------------------------------------------------------------------
* lna_core.sp
* Feedback pair with constant-gm replica bias and fast start
*-------------------------------------------------------------------------------

.subckt lna_core VREG RFIN RFOUT FAST VSS

*--- input coupling -------------------------------------------------------------
* 40 pF holds S11 at 0.3 GHz. One MIM device may hold at most 5,625 um2 and
* 8 pF, so it is five units of 7.97 pF, bottom plates on RFIN.
XCIN1  base   RFIN   cap_cmim  w=72.9u l=72.9u
XCIN2  base   RFIN   cap_cmim  w=72.9u l=72.9u
XCIN3  base   RFIN   cap_cmim  w=72.9u l=72.9u
XCIN4  base   RFIN   cap_cmim  w=72.9u l=72.9u
XCIN5  base   RFIN   cap_cmim  w=72.9u l=72.9u

*--- input stage ----------------------------------------------------------------
* Every npn13G2 instance draws its own 10 % area mismatch whatever its Nx, so
* T1 is split into four instances to average it against the replica.
* 0.62 mA each, 2.5 mA in Nx=20 for low base resistance
XQ1A1  e1c    base   VSS   VSS   npn13G2  Nx=5
XQ1A2  e1c    base   VSS   VSS   npn13G2  Nx=5
XQ1B1  e1c    base   VSS   VSS   npn13G2  Nx=5
XQ1B2  e1c    base   VSS   VSS   npn13G2  Nx=5
* cascode at Nx=4 keeps the collector node light
XQ1C   c1     cb     e1c   VSS   npn13G2  Nx=4
* 1 mA of Ic1 fed in at the cascode's emitter, where 0.4 pF of drain costs
* nothing, so RC1 drops 40 % less and c1 sits 0.2 to 0.35 V higher
XMPE   e1c    pg     VREG  VREG  sg13_hv_pmos  w=400u l=1u ng=40
* Catches the bleed when a strong input cuts T1 off, which would otherwise pull
* e1c up to VREG. Off by 0.2 V or more when settled.
XQCT   e1c    e1c    VSS   VSS   npn13G2  Nx=1
* two units of 560 ohm, a PTAT drop of 0.59 V at -40 C to 0.89 V at 85 C
XRC1A  VREG   c1     VSS   rppd  w=2u l=4.1u
XRC1B  VREG   c1     VSS   rppd  w=2u l=4.1u

*--- cascode and clamp bias -----------------------------------------------------
* Both taps drop a PTAT current across the type of RC1 from VREG, just as c1
* does, so they keep their step to c1 at every corner. 0.5 mA holds them
* against the base currents of a -8 dBm input. 520 ohm puts the clamp's knee
* 0.49 V or more below c1, and 860 ohm more keeps T1 at 0.56 V or more.
XRCBA  VREG   clb    VSS   rppd  w=2.5u l=5u
XRCBB  clb    cb     VSS   rppd  w=2.5u l=3.3u
* 3 pF each, split between the rails so the base follows a rail ramp at once
XCCBL  cb     VSS    cap_cmim  w=45u l=45u
XCCBH  VREG   cb     cap_cmim  w=45u l=45u
* 0.5 mA sink mirrored 1:2.5 from the PTAT cell, long channels for matching
XMNSD  nsd    nsd    VSS   VSS   sg13_hv_nmos  w=40u l=2u ng=8
XMNSS  cb     nsd    VSS   VSS   sg13_hv_nmos  w=100u l=2u ng=20

*--- c1 clamp -------------------------------------------------------------------
* A strong input drives T1 to peaks of tens of mA, and without a feed c1 falls
* to 0.4 V, leaving VREG across the cascode. The follower feeds c1 once it
* falls below clb by a Vbe. Nx=4 holds c1 above 0.54 V at -8 dBm.
XQCL   VREG   clb    c1    VSS   npn13G2  Nx=4
* 2 pF carries the clamp's base current through each cycle
XCCLB  clb    VSS    cap_cmim  w=36u l=36u

*--- second stage ---------------------------------------------------------------
* 2.6 mA at Nx=6, well below the high-injection knee
XQ2    c2     c1     ve2   VSS   npn13G2  Nx=6
* 124 ohm, coupled so that T2's current comes from the sink alone. 12.3 pF in
* two units is 0.3 dB of S21 at 0.3 GHz.
XRE    ve2    rer    VSS   rppd  w=4u l=1.65u
XCE1   rer    VSS    cap_cmim  w=64u l=64u
XCE2   rer    VSS    cap_cmim  w=64u l=64u

*--- T2 sink --------------------------------------------------------------------
* 2.6 mA in two Nx=1 halves, 1.3 mA each and 0.17 V across 130 ohm, which
* keeps their noise and their 8 fF at ve2 small
XQS1   ve2    sb     se1   VSS   npn13G2  Nx=1
XQS2   ve2    sb     se2   VSS   npn13G2  Nx=1
XRS1   se1    VSS    VSS   rppd  w=4u l=2u
XRS2   se2    VSS    VSS   rppd  w=4u l=2u
* The 0.2 mA reference comes from VREG through 4.6 kohm, not from the PTAT
* mirror, so that T2's current rises with the rail as it did on c1. Fed from
* the mirror it arrived only with the PTAT cell, the precharge ended with the
* core at half its current, and VREG then sagged to 1.5 V. Its 1.24 kohm is
* set for the 7:1 density step.
XRSREF VREG   sr     VSS   rppd  w=1u l=17.7u
XQSR   sr     sr     ser   VSS   npn13G2  Nx=1
XRSR   ser    VSS    VSS   rppd  w=1u l=4.75u
* 2 kohm and 4 pF filter the reference's noise below 20 MHz. Unfiltered it
* added 1 dB to the noise figure at 0.3 GHz.
XRSF   sr     sb     VSS   rppd  w=1u l=7.7u
XCSB   sb     VSS    cap_cmim  w=52u l=52u
* 186 ohm, 0.48 V drop at 2.6 mA
XRC2   VREG   c2     VSS   rppd  w=4u l=2.6u
* 22 pF in three units of 7.46 pF, bottom plates on RFOUT. More buys no gain
* at 0.3 GHz and costs MIM area.
XCOUT1 c2     RFOUT  cap_cmim  w=70.5u l=70.5u
XCOUT2 c2     RFOUT  cap_cmim  w=70.5u l=70.5u
XCOUT3 c2     RFOUT  cap_cmim  w=70.5u l=70.5u

*--- feedback -------------------------------------------------------------------
* 1.08 kohm puts the input between 41 ohm (ff_cold) and 56 ohm (ss_hot), which
* centres S11 on RF's own corner spread
XRF    ve2    fb     VSS   rppd  w=1u l=3.9u
* 4 pF, a short against RF down to 0.3 GHz, bottom plate on fb
XCF    base   fb     cap_cmim  w=52u l=52u
* The phantom zero sits across RF. Across RE it adds a loop pole instead.
* 3 fF, worth 12 degrees of margin for 0.6 dB of S11 at 3 GHz
XCPH   ve2    fb     cap_cmim  w=1.42u l=1.42u

*--- replica bias ---------------------------------------------------------------
* 0.5 mA from the PTAT mirror, 20 units
XMPO   repc   pg     VREG  VREG  sg13_hv_pmos  w=200u l=1u ng=20
* 1:5 to T1, four instances for matching
XQREP1 repc   repb   VSS   VSS   npn13G2  Nx=1
XQREP2 repc   repb   VSS   VSS   npn13G2  Nx=1
XQREP3 repc   repb   VSS   VSS   npn13G2  Nx=1
XQREP4 repc   repb   VSS   VSS   npn13G2  Nx=1
* 9.7 kohm, five times RB1 for the same base-current drop as T1
XRBREP repc   repb   VSS   rppd  w=1u l=37.5u
* 9.6 pF shunts the replica noise away from RB1, two units of 4.8 pF
XCREP1 repc   VSS    cap_cmim  w=56.6u l=56.6u
XCREP2 repc   VSS    cap_cmim  w=56.6u l=56.6u
* 2 kohm bias feed, 96 ns with Cin and CF
XRB1   repc   base   VSS   rppd  w=1u l=7.5u

*--- constant-gm bias -----------------------------------------------------------
* Delta-Vbe over a resistor of RC1's type, so gm1*RC1 is the ratio
* 100*ln(16)*RC1/RPTAT = 27.7 at every corner and temperature. QA runs at four
* times the current of QB in a quarter of its area.
* 25 uA per 10 um finger of the PMOS mirror, l=1u for output resistance
XMPB   pg     pg     VREG  VREG  sg13_hv_pmos  w=10u l=1u ng=1
XMPA   na     pg     VREG  VREG  sg13_hv_pmos  w=40u l=1u ng=4
XMPS   nsd    pg     VREG  VREG  sg13_hv_pmos  w=80u l=1u ng=8
* Every npn13G2 instance draws its own area mismatch, so QA is two instances
* and QB eight, in one common-centroid group
XQA1   na     na     VSS   VSS   npn13G2  Nx=1
XQA2   na     na     VSS   VSS   npn13G2  Nx=1
XQB1   pg     na     ne    VSS   npn13G2  Nx=1
XQB2   pg     na     ne    VSS   npn13G2  Nx=1
XQB3   pg     na     ne    VSS   npn13G2  Nx=1
XQB4   pg     na     ne    VSS   npn13G2  Nx=1
XQB5   pg     na     ne    VSS   npn13G2  Nx=1
XQB6   pg     na     ne    VSS   npn13G2  Nx=1
XQB7   pg     na     ne    VSS   npn13G2  Nx=1
XQB8   pg     na     ne    VSS   npn13G2  Nx=1
* RPTAT is five RC1 units in series, 2.8 kohm for 72 mV
XRP1   ne     np1    VSS   rppd  w=2u l=4.1u
XRP2   np1    np2    VSS   rppd  w=2u l=4.1u
XRP3   np2    np3    VSS   rppd  w=2u l=4.1u
XRP4   np3    np4    VSS   rppd  w=2u l=4.1u
XRP5   np4    VSS    VSS   rppd  w=2u l=4.1u
* The cell also rests at zero current. Until one mirror unit outruns the 2 uA
* sink on ok, su stays high and MSU pulls pg down. The start-up is all
* MOS so that no HBT sees the rail while the cell is off.
XMPK   ok     pg     VREG  VREG  sg13_hv_pmos  w=10u l=1u ng=1
XMNK   ok     VREG   VSS   VSS   sg13_hv_nmos  w=0.5u l=20u
XMSUP  su     ok     VREG  VREG  sg13_hv_pmos  w=1u l=0.5u
XMSUN  su     ok     VSS   VSS   sg13_hv_nmos  w=1u l=0.5u
* pg carries some 6 pF of mirror gates, so the pull-down is 4 um wide
XMSU   pg     su     VSS   VSS   sg13_hv_nmos  w=4u l=1u

*--- wake-up start -------------------------------------------------------------
* The start-up above runs from VREG itself, so on a fast rail ramp it acts
* only near 1.7 V, while pg follows the rail and QB holds it. FAST is at VDD33
* from the first instant of a wake-up, so this pull-down holds pg low from
* there until the flag on ok rises, and the cell starts as VREG passes about
* 0.9 V.
* A few uA from FAST into sf, and only while ok is up during the precharge
XMSFL  FAST   FAST   sf    VSS   sg13_hv_nmos  w=0.5u l=20u
XMSFN  sf     ok     VSS   VSS   sg13_hv_nmos  w=1u l=0.5u
* same size as MSU, with some 1.8 V of gate drive from FAST
XMSF   pg     sf     VSS   VSS   sg13_hv_nmos  w=4u l=1u

*--- precharge buffer -----------------------------------------------------------
* The buffer is a second replica with twice the current at the same density and
* no base resistor. It holds the base through a 26 ohm diode with no loop that
* could overshoot while the rail ramps.
* Inverter for the feed switch. Its pull-up is a 1 uA source into 1 pF, so
* the feed's 1 mA leaves the rail over some 300 ns once FAST falls rather than
* at once, and VREG does not step over its range.
XMINVN fast_n FAST   VSS   VSS   sg13_hv_nmos  w=1u l=0.5u
XMINVP fast_n FAST   VREG  VREG  sg13_hv_pmos  w=0.5u l=20u
XCFN   fast_n VSS    cap_cmim  w=26u l=26u
* 1 mA from the PTAT mirror, 40 units, so the held base follows the replica
* over temperature
XMPF   feed   pg     VREG  VREG  sg13_hv_pmos  w=400u l=1u ng=40
* 75 mV drop at 1 mA
XMFEED hold   fast_n feed  VREG  sg13_hv_pmos  w=120u l=0.5u ng=12
* 1 mA in eight instances, 125 uA each as in the replica
XQFST1 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST2 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST3 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST4 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST5 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST6 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST7 hold   hold   VSS   VSS   npn13G2  Nx=1
XQFST8 hold   hold   VSS   VSS   npn13G2  Nx=1
* RB1 bypass, kept narrow because its gate charge kicks the base at each FAST edge
XMBYP  hold   FAST   base  VSS   sg13_hv_nmos  w=20u l=0.5u ng=4

.ends lna_core
