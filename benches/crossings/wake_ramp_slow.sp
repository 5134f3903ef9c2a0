* wake_ramp_slow: wake-up with EN toggled on a 10 us supply ramp
*-------------------------------------------------------------------------------
* wake_ramp_slow.sp
* Slow supply ramp, EN toggled during the precharge
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* EN comes from logic on the same rail, so while VDD33 ramps its high level
* follows the ramp. EN rises at 9.3 us, past the 2.64 V of VDD33 at which the
* soft start is released, falls in the precharge at 9.5 us and rises again at
* 9.7 us, all before the rail settles at 10 us.
VDD    vdd      0  pwl(0 0 10u {vdd})
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 9.3u 0 9.301u {0.9301*vdd} 9.5u {0.95*vdd} 9.501u 0
+                      9.7u 0 9.701u {0.9701*vdd} 10u {vdd} 11.4u {vdd} 11.401u 0)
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

* A 50 ps step limit (20 points a carrier cycle) keeps this 11.8 us run near
* 15 minutes. It reads the gain about 0.07 dB low, the same before and after
* settling.
tran 50p 11.8u 0 50p
write wake_stress.raw
.endc
.end
