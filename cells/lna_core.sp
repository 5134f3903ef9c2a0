*-------------------------------------------------------------------------------
* lna_core.sp
* Feedback pair with replica bias and fast start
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
* two units of 560 ohm, 0.7 V drop at 2.5 mA
XRC1A  VREG   c1     VSS   rppd  w=2u l=4.1u
XRC1B  VREG   c1     VSS   rppd  w=2u l=4.1u

*--- cascode bias ---------------------------------------------------------------
* 0.8 kohm and 2.9 kohm, 0.11 mA through the stack, tapped at clb for the clamp
XRCB1A VREG   clb    VSS   rppd  w=1u l=3u
XRCB1B clb    cb     VSS   rppd  w=1u l=11u
* diode tracks the Vbe of T1C
XQCB   cb     cb     cbl   VSS   npn13G2  Nx=1
* 7.5 kohm puts the cascode base near 1.6 V, so T1 keeps about 0.75 V
XRCB2  cbl    VSS    VSS   rppd  w=1u l=29u
* The decoupling is split between the rails in the ratio of the stack, so the
* cascode base follows a rail ramp at once and T1C stays below 1.2 V.
* 3 pF each
XCCBL  cb     VSS    cap_cmim  w=45u l=45u
XCCBH  VREG   cb     cap_cmim  w=45u l=45u

*--- c1 clamp -------------------------------------------------------------------
* A strong input drives T1 to peaks that saturate T1C and cut T2 off, so that
* T1C and T2 see nearly all of VREG once the swing turns. The follower feeds
* c1 once it falls about 1.1 V below clb, which keeps T1C out of saturation
* and T2 on. It is off by 0.6 V when settled.
XQCL   VREG   clb    c1    VSS   npn13G2  Nx=1

*--- second stage ---------------------------------------------------------------
* 3.5 mA at Nx=6, well below the high-injection knee
XQ2    c2     c1     ve2   VSS   npn13G2  Nx=6
* 124 ohm, 0.44 V at 3.5 mA
XRE    ve2    VSS    VSS   rppd  w=4u l=1.65u
* 186 ohm, 0.66 V drop at 3.5 mA
XRC2   VREG   c2     VSS   rppd  w=4u l=2.6u
* 22 pF in three units of 7.46 pF, bottom plates on RFOUT. More buys no gain
* at 0.3 GHz and costs MIM area.
XCOUT1 c2     RFOUT  cap_cmim  w=70.5u l=70.5u
XCOUT2 c2     RFOUT  cap_cmim  w=70.5u l=70.5u
XCOUT3 c2     RFOUT  cap_cmim  w=70.5u l=70.5u

*--- feedback -------------------------------------------------------------------
* 0.9 kohm puts the input near 41 ohm at tt and 55 ohm at ss_hot, which
* centres S11 over the corners once the bottom plates load the base
XRF    ve2    fb     VSS   rppd  w=1u l=3.2u
* 4 pF, a short against RF down to 0.3 GHz, bottom plate on fb
XCF    base   fb     cap_cmim  w=52u l=52u
* The phantom zero sits across RF. Across RE it adds a loop pole instead.
* 3 fF, worth 12 degrees of margin for 0.6 dB of S11 at 3 GHz
XCPH   ve2    fb     cap_cmim  w=1.42u l=1.42u

*--- replica bias ---------------------------------------------------------------
* four units of 9.3 kohm, 0.5 mA at the T1 current density
XRREFA VREG   repc   VSS   rppd  w=2u l=72u
XRREFB VREG   repc   VSS   rppd  w=2u l=72u
XRREFC VREG   repc   VSS   rppd  w=2u l=72u
XRREFD VREG   repc   VSS   rppd  w=2u l=72u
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

*--- precharge buffer -----------------------------------------------------------
* The buffer is a second replica with twice the current at the same density and
* no base resistor. It holds the base through a 26 ohm diode with no loop that
* could overshoot while the rail ramps.
* inverter for the feed switch, small as it drives one gate
XMINVN fast_n FAST   VSS   VSS   sg13_hv_nmos  w=1u l=0.5u
XMINVP fast_n FAST   VREG  VREG  sg13_hv_pmos  w=2u l=0.5u
* 75 mV drop at 1 mA leaves the held base 1 mV low
XMFEED feed   fast_n VREG  VREG  sg13_hv_pmos  w=120u l=0.5u ng=12
* 1.17 kohm, half of the replica reference
XRFAST feed   hold   VSS   rppd  w=16u l=72u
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
