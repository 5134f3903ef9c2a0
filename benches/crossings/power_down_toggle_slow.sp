* power_down_toggle_slow: idle current after EN toggles on a 10 us ramp
*-------------------------------------------------------------------------------
* power_down_toggle_slow.sp
* Burst aborted twice during a slow supply ramp
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* EN follows the ramp while high. It rises at 7 us, falls at 7.2 us, rises at
* 7.4 us and falls for good at 7.55 us, below the 2.64 V of VDD33 at which the
* soft start is released, and before the rail settles at 10 us.
* The aborted burst at 14 us then repeats the standard bench.
VDD    vdd      0  pwl(0 0 10u {vdd})
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 7u 0 7.001u {0.7001*vdd} 7.2u {0.72*vdd} 7.201u 0
+                      7.4u 0 7.401u {0.7401*vdd} 7.55u {0.755*vdd} 7.551u 0
+                      14u 0 14.001u {vdd} 14.151u {vdd} 14.152u 0)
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

tran 1n 18.5u 0 5n
write power_down_stress.raw
.endc
.end
