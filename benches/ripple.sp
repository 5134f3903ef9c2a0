* ripple: supply rejection from VDD33 to RFOUT
*-------------------------------------------------------------------------------
* ripple.sp
* Ripple on VDD33 against ripple at RFOUT
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
VDD    vdd      0  dc {vdd} ac 1
VREFS  vref     0  {vref}
VEN    en_drive 0  {vdd}
REN    en_drive en 100
RS     rfin     0  50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/settled.inc

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

ac dec 20 1meg 100meg
wrdata ripple.txt v(rfout) v(vdd)
.endc
.end
