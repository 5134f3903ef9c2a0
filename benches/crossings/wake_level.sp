* wake_level: wake-up and headroom with a 1 GHz tone of any level
*-------------------------------------------------------------------------------
* wake_level.sp
* Wake bench with the tone level as a parameter
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* pin_dbm is the available power from 50 ohm, set per run by --at pin_dbm=N
.param source_dbm   = {pin_dbm}
.param vs_amplitude = {2*sqrt(2*50*1e-3*pow(10, source_dbm/10))}
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 100n 0 101n {vdd} 1400n {vdd} 1401n 0)
REN    en_drive en 100
VS     source   0  sin(0 {vs_amplitude} 1g)
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/asleep.inc
.options method=gear reltol=1e-4

.control
save v(source) v(en) v(vdd) i(vdd) v(rfout) v(xdut.vreg)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

* The wake bench's step, and the end 220 ns after EN falls, when VREG is down
tran 25p 1620n 0 25p
write wake_level.raw
.endc
.end
