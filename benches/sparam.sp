* sparam: operating point and two-port S-parameters of the macro
*-------------------------------------------------------------------------------
* sparam.sp
* Operating point and S-parameters, 1 MHz to 30 GHz
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* 50 ohm ports, pad capacitance and the EN driver are the bench's
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
VEN    en_drive 0  {vdd}
REN    en_drive en 100
VP1    rfin     0  dc 0 ac 1 portnum 1 z0 50
CPADI  rfin     0  100f
VP2    rfout    0  dc 0 ac 1 portnum 2 z0 50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/settled.inc

.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
option numdgt=10

op
write op.raw
sp dec 40 1meg 30g
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
