* power_down_vref_step: idle current with VREF stepping after a burst
*-------------------------------------------------------------------------------
* power_down_vref_step.sp
* VREF steps from 1.1 V after the aborted burst
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* The standard power-down bench, with VREF 0.1 V low through the burst and
* stepping to its level at 7 us, with EN low.
VDD    vdd      0  pwl(0 0 1u {vdd})
VREFS  vref     0  pwl(0 {vref-0.1} 7u {vref-0.1} 7.01u {vref})
VEN    en_drive 0  pwl(0 0 6u 0 6.001u {vdd} 6.151u {vdd} 6.152u 0)
REN    en_drive en 100
RS     rfin     0  50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.options method=gear reltol=1e-4

.control
save v(en) v(vdd) v(vref) i(vdd) v(xdut.vreg) v(xdut.pre)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

tran 1n 12u 0 5n
write power_down_stress.raw
.endc
.end
