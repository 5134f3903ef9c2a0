* wake_vref_step: wake-up with VREF stepping from 1.1 V after PRE
*-------------------------------------------------------------------------------
* wake_vref_step.sp
* VREF steps up by 0.1 V at 800 ns
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* VREF sits 0.1 V low through the precharge and steps to its level in 10 ns at
* 800 ns, after the 500 ns timeout has ended PRE at the latest.
VDD    vdd      0  {vdd}
VREFS  vref     0  pwl(0 {vref-0.1} 800n {vref-0.1} 810n {vref})
VEN    en_drive 0  pwl(0 0 100n 0 101n {vdd} 2400n {vdd} 2401n 0)
REN    en_drive en 100
VS     source   0  sin(0 6.3246m 1g)
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/asleep.inc
.options method=gear reltol=1e-4

.control
save v(source) v(en) v(vdd) v(vref) i(vdd) v(rfout) v(xdut.vreg) v(xdut.pre)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

tran 20p 2800n 0 20p
write wake_stress.raw
.endc
.end
