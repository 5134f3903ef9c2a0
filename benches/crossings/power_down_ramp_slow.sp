* power_down_ramp_slow: idle current after a 10 us supply ramp
*-------------------------------------------------------------------------------
* power_down_ramp_slow.sp
* Slow supply ramp with EN low, then an aborted burst
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
VDD    vdd      0  pwl(0 0 10u {vdd})
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 14u 0 14.001u {vdd} 14.151u {vdd} 14.152u 0)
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
