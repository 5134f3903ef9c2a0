* wake_vref_low: wake-up with VREF still low at the EN edge
*-------------------------------------------------------------------------------
* wake_vref_low.sp
* VREF rises 200 ns after EN
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* VREF is at 0 V when EN rises at 100 ns and ramps to its level from 300 to
* 400 ns, after PRE has ended.
VDD    vdd      0  {vdd}
VREFS  vref     0  pwl(0 0 300n 0 400n {vref})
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
