* power_down: supply current with EN low, around an aborted burst
*-------------------------------------------------------------------------------
* power_down.sp
* Power-down current before and after a short burst
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* VDD33 ramps up with EN low, then a 150 ns EN pulse, then EN low
VDD    vdd      0  pwl(0 0 1u {vdd})
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 6u 0 6.001u {vdd} 6.151u {vdd} 6.152u 0)
REN    en_drive en 100
RS     rfin     0  50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.options method=gear reltol=1e-4

.control
save v(en) v(vdd) i(vdd)
tran 1n 12u 0 5n
write power_down.raw v(en) v(vdd) i(vdd)
.endc
.end
