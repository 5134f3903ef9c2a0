*-------------------------------------------------------------------------------
* lna_top.sp
* Macro top level, block wiring only
*-------------------------------------------------------------------------------
* Included by the benches and never listed as a cell, so that the leaf cells
* below it keep their own views.

.subckt lna_top VDD33 VREF EN RFIN RFOUT VSS

*--- control -------------------------------------------------------------------
XCTL  VDD33 EN FB VREF ENA PRE FAST VSS  power_control

*--- regulator -----------------------------------------------------------------
XEA   VDD33 FB VREF GATE ENA PRE VSS     ldo_error_amp
XOUT  VDD33 GATE VREG FB ENA PRE VSS     ldo_output_stage

*--- amplifier -----------------------------------------------------------------
XCORE VREG RFIN RFOUT FAST VSS           lna_core

*--- wire loads ----------------------------------------------------------------
* estimated routes between the blocks, about 0.2 fF/um on Metal2 and Metal3
XWGATE GATE VSS cparasitic c=20f
XWFB   FB   VSS cparasitic c=15f
XWFAST FAST VSS cparasitic c=40f
XWVREG VREG VSS cparasitic c=60f

.ends lna_top
