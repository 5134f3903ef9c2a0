*-------------------------------------------------------------------------------
* power_control.sp
* Enable buffer, precharge latch and rail comparator
*-------------------------------------------------------------------------------

.subckt power_control VDD33 EN FB VREF ENA PRE FAST VSS

*--- EN input Schmitt trigger ---------------------------------------------------
XMPS1  ps1    EN     VDD33  VDD33  sg13_hv_pmos w=2u   l=0.4u   $ pull-up stack
XMPS2  en_b   EN     ps1    VDD33  sg13_hv_pmos w=2u   l=0.4u   $ pull-up stack
XMPSF  ps1    en_b   VSS    VDD33  sg13_hv_pmos w=0.5u l=0.4u   $ hysteresis on EN falling
XMNS1  ns1    EN     VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ pull-down stack
XMNS2  en_b   EN     ns1    VSS    sg13_hv_nmos w=1u   l=0.45u  $ pull-down stack
XMNSF  ns1    en_b   VDD33  VSS    sg13_hv_nmos w=0.5u l=0.45u  $ hysteresis on EN rising

*--- ENA driver -----------------------------------------------------------------
XMPEN  ENA    en_b   VDD33  VDD33  sg13_hv_pmos w=6u   l=0.4u   $ drives pins plus 50 fF route
XMNEN  ENA    en_b   VSS    VSS    sg13_hv_nmos w=3u   l=0.45u  $ drives pins plus 50 fF route
* estimated wire load of the ENA route
XCENA  ENA    VSS    cparasitic c=50f

*--- comparator bias ------------------------------------------------------------
* The reference resistor is switched at its ground end and the mirror gate is
* pulled to VDD33 while disabled, so no path from VDD33 is left conducting.
XMPB   pbias  pbias  VDD33  VDD33  sg13_hv_pmos w=2u   l=2u     $ 4 uA reference diode
XRB    pbias  rbias  VSS    rppd   w=0.5u l=115u b=9            $ 600 kohm, 4 uA at 3.3 V
XMNBS  rbias  ENA    VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ bias switch
XMPBO  pbias  ENA    VDD33  VDD33  sg13_hv_pmos w=0.5u l=0.4u   $ mirror off while disabled

*--- FB comparator --------------------------------------------------------------
* The VREF side has twelve units against one on the FB side, so the pair
* balances with FB several percent below VREF. PRE then ends with the rail
* still low, because the core's fast-start feed leaves VREG when FAST falls and
* lifts it by about 0.14 V.
XMPT   tail   pbias  VDD33  VDD33  sg13_hv_pmos w=2u   l=2u     $ 4 uA tail, 1:1 mirror
XMPF   cmp_a  FB     tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit
XMPR1  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 1 of 12
XMPR2  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 2 of 12
XMPR3  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 3 of 12
XMPR4  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 4 of 12
XMPR5  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 5 of 12
XMPR6  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 6 of 12
XMPR7  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 7 of 12
XMPR8  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 8 of 12
XMPR9  cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 9 of 12
XMPR10 cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 10 of 12
XMPR11 cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 11 of 12
XMPR12 cmp_o  VREF   tail   VDD33  sg13_hv_pmos w=10u  l=1u     $ input unit 12 of 12
XMNLA  cmp_a  cmp_a  VSS    VSS    sg13_hv_nmos w=2u   l=2u     $ mirror load diode
XMNLB  cmp_o  cmp_a  VSS    VSS    sg13_hv_nmos w=2u   l=2u     $ mirror load output
XMNLO  cmp_o  en_b   VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ hold low while disabled

*--- comparator gain stage ------------------------------------------------------
XMPG   cmp_b  pbias  VDD33  VDD33  sg13_hv_pmos w=2u   l=2u     $ 4 uA load
XMNG   cmp_b  cmp_o  VSS    VSS    sg13_hv_nmos w=2u   l=2u     $ matches the mirror load
XMPGO  cmp_b  ENA    VDD33  VDD33  sg13_hv_pmos w=0.5u l=0.4u   $ not tripped while disabled

*--- trip delay -----------------------------------------------------------------
XMPT1  trip   cmp_b  VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ minimum inverter
XMNT1  trip   cmp_b  VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ minimum inverter
XRD    trip   dly    VSS    rppd   w=0.5u l=23u  b=4            $ 60 kohm, 30 ns with 0.5 pF
XCD    dly    VSS    cap_cmim w=18.3u l=18.3u                    $ 0.5 pF
XMNDR  dly    en_b   VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ fast clear while disabled
XMPT2  dly_b  dly    VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ minimum inverter
XMNT2  dly_b  dly    VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ minimum inverter
XMPT3  trip_d dly_b  VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ minimum inverter
XMNT3  trip_d dly_b  VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ minimum inverter

*--- timeout --------------------------------------------------------------------
* Charged from ENA so the timer draws nothing while disabled.
XRT    ENA    tmr    VSS    rppd   w=0.5u l=37.3u b=9           $ 194 kohm, 780 ns with 4 pF
XCT    tmr    VSS    cap_cmim w=51.6u l=51.6u                    $ 4 pF, 500 ns to mid-rail
XMNTR  tmr    en_b   VSS    VSS    sg13_hv_nmos w=2u   l=0.45u  $ fast clear while disabled
XMPM1  tmo_b  tmr    VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ minimum inverter
XMNM1  tmo_b  tmr    VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ minimum inverter
XMPM2  tmo    tmo_b  VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ minimum inverter
XMNM2  tmo    tmo_b  VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ minimum inverter

*--- done latch -----------------------------------------------------------------
* done_b = not(ENA and (trip_d or tmo or done)). ENA low holds the latch clear,
* which leaves PRE no state of its own, and PRE comes up low with VDD33.
XMNL1  done_b ENA    nl1    VSS    sg13_hv_nmos w=1u   l=0.45u  $ clear stack
XMNL2  nl1    trip_d VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ set by comparator
XMNL3  nl1    tmo    VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ set by timeout
XMNL4  nl1    done   VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ hold
XMPL1  done_b ENA    VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ clear
XMPL2  done_b trip_d pl2    VDD33  sg13_hv_pmos w=2u   l=0.4u   $ series pull-up
XMPL3  pl2    tmo    pl3    VDD33  sg13_hv_pmos w=2u   l=0.4u   $ series pull-up
XMPL4  pl3    done   VDD33  VDD33  sg13_hv_pmos w=2u   l=0.4u   $ series pull-up
XMPL5  done   done_b VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ minimum inverter
XMNL5  done   done_b VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u  $ minimum inverter

*--- PRE driver -----------------------------------------------------------------
XMPP1  pre_b  ENA    VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ nand
XMPP2  pre_b  done_b VDD33  VDD33  sg13_hv_pmos w=1u   l=0.4u   $ nand
XMNP1  pre_b  ENA    np1    VSS    sg13_hv_nmos w=1u   l=0.45u  $ nand
XMNP2  np1    done_b VSS    VSS    sg13_hv_nmos w=1u   l=0.45u  $ nand
XMPPO  PRE    pre_b  VDD33  VDD33  sg13_hv_pmos w=6u   l=0.4u   $ drives pins plus 50 fF route
XMNPO  PRE    pre_b  VSS    VSS    sg13_hv_nmos w=3u   l=0.45u  $ drives pins plus 50 fF route
* estimated wire load of the PRE route
XCPRE  PRE    VSS    cparasitic c=50f

*--- FAST driver ----------------------------------------------------------------
* FAST = PRE or not ENA, which reduces to not(ENA and done).
XMPF1  FAST   ENA    VDD33  VDD33  sg13_hv_pmos w=6u   l=0.4u   $ drives pins plus 50 fF route
XMPF2  FAST   done   VDD33  VDD33  sg13_hv_pmos w=6u   l=0.4u   $ drives pins plus 50 fF route
XMNF1  FAST   ENA    nf1    VSS    sg13_hv_nmos w=6u   l=0.45u  $ stacked pull-down
XMNF2  nf1    done   VSS    VSS    sg13_hv_nmos w=6u   l=0.45u  $ stacked pull-down
* estimated wire load of the FAST route
XCFST  FAST   VSS    cparasitic c=50f

.ends power_control
