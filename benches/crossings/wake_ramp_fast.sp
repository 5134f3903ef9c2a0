* wake_ramp_fast: wake-up with EN toggled on a 100 ns supply ramp
*-------------------------------------------------------------------------------
* wake_ramp_fast.sp
* Fast supply ramp, EN toggled during the precharge
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* EN comes from logic on the same rail, so while VDD33 ramps its high level
* follows the ramp. EN rises at 60 ns, falls in the precharge at 200 ns and
* rises again at 300 ns.
VDD    vdd      0  pwl(0 0 100n {vdd})
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 60n 0 61n {0.61*vdd} 100n {vdd} 200n {vdd} 201n 0
+                      300n 0 301n {vdd} 1600n {vdd} 1601n 0)
REN    en_drive en 100
VS     source   0  sin(0 6.3246m 1g)
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.options method=gear reltol=1e-4

.control
save v(source) v(en) v(vdd) v(vref) i(vdd) v(rfout) v(xdut.vreg) v(xdut.pre)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

tran 20p 2000n 0 20p
write wake_stress.raw
.endc
.end
