* power_up: supply ramp with EN tied to VDD33
*-------------------------------------------------------------------------------
* power_up.sp
* Rail and HBT stress through a slow supply ramp
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* EN is wired to the supply through its 100 ohm, so the macro is enabled all
* the way up the 10 us ramp.
VDD    vdd      0  pwl(0 0 10u {vdd})
VREFS  vref     0  {vref}
REN    vdd      en 100
RS     rfin     0  50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.options method=gear reltol=1e-4

.control
* every HBT terminal of the core; the post script fails on any it misses
save v(en) v(vdd) i(vdd) v(xdut.vreg)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

* A 5 ns step limit stalled in the HBT self-heating as the regulator started.
tran 1n 14u 0 1n
write power_up.raw
.endc
.end
